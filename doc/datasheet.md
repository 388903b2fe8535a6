# Haclamp analog I/O pad cell

Haclamp is a 3.3 V analog I/O pad cell for IHP SG13G2. It is meant for analog pins such as sensor inputs and clock references, where a series ESD resistor would cost noise and bandwidth. Two small diodes steer pad charge onto the rails, and an RC-triggered, gate-driven sg13_hv NMOS between VDD and VSS_CLAMP takes the current. The clamp holds VDD at 3.4 V or less while 1 A enters the rail for 100 ns. The only element between the pad and your core is a CMOS transmission gate with about 0.3 to 0.8 kohm of on-resistance. A self-test input forces the clamp on for one bounded window, and a status output reports the clamp gate on the core supply.

## Block diagram

```
 VDD ──┬───────────┬──────────────────────────────────┬──────────┐
       │           │                                  │          │ D
  dpantenna      rppd            driver               │        clamp ─── S ── VSS_CLAMP
       │           │ RC    stage 1   stage 2  stage 3            │ G
 PAD ──┤           ├─────► INV ────► NOR2 ──► INV ──── GATE ─────┘
       │         cmim                 ▲                 │
  dantenna         │              one-shot              └──► level_down ──► GATE_N
       │           │                  ▲
 VSS ──┴───────────┴──── FORCE_HV ◄── level_up ◄── FORCE
 PAD ── transmission gate (NMOS gate at VDD, PMOS gate at VSS) ── CORE
```

A fast edge on VDD finds the detector node RC still near VSS. Stage 1 then drives high, stage 2 low and stage 3 lifts GATE to VDD, and the clamp conducts until RC charges past the trip point of stage 1, after about 0.7 us. A power-on ramp or a supply step leaves RC within a few tens of millivolts of VDD, so the clamp stays off.

## Ports

| Port | Level | Direction | Function |
|---|---|---|---|
| PAD | 0 to VDD | inout | Bond pad, 70 x 70 um on TopMetal1 and TopMetal2 |
| CORE | 0 to VDD | inout | Pad signal to your analog core, through the transmission gate |
| VDD | 3.0 to 3.6 V | supply | Pad supply, the protected rail, on TopMetal2 at both cell edges |
| VSS | 0 V | supply | Ground, substrate and guard rings, on Metal3 |
| VSS_CLAMP | 0 V | supply | Clamp source return, on TopMetal1 at both cell edges. Tie it to VSS at the pad ring. |
| VDDC | 1.08 to 1.32 V | supply | Core logic supply |
| FORCE | VDDC logic | input | 1 forces the clamp on for one bounded window |
| GATE_N | VDDC logic | output | 1 while the clamp gate is low (clamp off) |

## Operating conditions

| Parameter | Minimum | Typical | Maximum |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDC | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 25 C | 125 C |
| Pad and CORE signal | 0 V | | VDD |

The sign-off corners are typical (tt, 3.3 V, 25 C, VDDC 1.2 V), slow (ss, 3.0 V, 125 C, VDDC 1.08 V, wcs passives), fast (ff, 3.6 V, -40 C, VDDC 1.32 V, bcs passives) and slow_cold (ss, 3.0 V, -40 C, VDDC 1.08 V, wcs passives).

## Characteristics

Every figure below is from the extracted whole cell of the base variant, in `signoff run signoff/haclamp_cell.toml`, over the four corners, unless its row says otherwise. Minimum and maximum are over the corners, or over the 10 fixed-seed mismatch samples at typical where the row says so. The clamp bus resistance counted from the drawing (0.059 ohm for VDD and 0.037 ohm for the return at 27 C) is in every figure. The wide variant's figures are in Variants.

| Row | Condition | Minimum | Typical | Maximum | Limit |
|---|---|---|---|---|---|
| Peak VDD (vdd_peak) | 1 A, 100 ns into VDD from 55 V through 50 ohm, 5 ns edges | 2.76 V | 3.03 V | 3.38 V | at most 5.0 V |
| Clamp gate above threshold (gate_hold) | over the 100 ns flat top | 1.70 V | 2.03 V | 2.56 V | at least 0 V |
| The same, mismatch (gate_hold_mismatch) | 10 samples at typical | 2.02 V | | 2.03 V | at least 0 V |
| Plateau current (pulse_current) | same pulse | 1.03 A | 1.05 A | 1.05 A | at least 1.0 A |
| Peak pad voltage at 1.00 A (pad_peak) | 140 V and 300 V through 50 ohm into PAD, VDD floating, interpolated to 1.00 A | 106 V | 106 V | 114 V | at most 7.0 V, not met |
| Pad current at 300 V (pad_current) | same pulse | 1.89 A | 1.96 A | 1.96 A | at least 1.0 A |
| Ramp current above leakage (ramp_off) | 0 to 3.6 V in 100 us, both shifter states | 0.058 uA | 0.058 uA | 0.075 uA | at most 10 uA |
| The same, mismatch (ramp_off_mismatch) | 10 samples at typical | 0.053 uA | | 0.065 uA | at most 10 uA |
| Step current above leakage (step_off) | 300 mV step from 3.3 V in 1 ns, 10 ns mean | 36.8 uA | 36.9 uA | 37.1 uA | at most 100 uA |
| The same, mismatch (step_off_mismatch) | 10 samples at typical | 36.9 uA | | 37.0 uA | at most 100 uA |
| Clamp gate peak during the step (step_gate_peak) | same step | 3.9 mV | 5.0 mV | 7.1 mV | at most 0.1 V |
| The same, mismatch (step_gate_peak_mismatch) | 10 samples at typical | 5.0 mV | | 5.1 mV | at most 0.1 V |
| Pad capacitance (pad_cap) | largest over 0 to 3.3 V bias, VDD 3.3 V, 1 MHz | 0.562 pF | 0.586 pF | 0.621 pF | at most 0.8 pF |
| Pad capacitance at the corner supply (pad_cap_supply) | same, VDD at 3.0, 3.3 or 3.6 V | 0.560 pF | 0.586 pF | 0.687 pF | at most 0.8 pF |
| Standby current (standby) | VDD plus VDDC, clamp idle, typical only | | 0.00012 uA | | at most 1 uA |
| Standby current at 125 C (standby_hot) | same, all corners at 125 C | 0.017 uA | | 0.22 uA | at most 10 uA (stretch) |
| VDD current with the core off (core_off_current) | worst of four power sequences, VDDC at 0 V | 0.0002 uA | 0.0003 uA | 0.020 uA | at most 1 uA at typical, 10 uA at every corner |
| Forced clamp current (force_current) | VDD fed at 3.3 V through 10 ohm, 60 ns after FORCE | 179 mA | 193 mA | 205 mA | at least 100 mA |
| Force window (force_window) | FORCE held high, same feed | 206 ns | 249 ns | 332 ns | 150 to 400 ns |
| FORCE to GATE_N falling (status_delay) | same feed | 2.6 ns | 3.9 ns | 7.1 ns | at most 60 ns |
| Clamp off after a lost core supply (force_loss_off) | VDDC lost 40 ns into the window | 210 ns | 255 ns | 343 ns | at most 400 ns |
| VDD current after a lost core supply (force_loss_current) | 4 to 5 us after FORCE rose | 0.019 uA | 0.029 uA | 0.22 uA | at most 1 uA at typical, 10 uA at every corner |
| Substrate tie distance (latchup_tie_distance) | farthest point of any N+ area, drawn layout | | 12.1 um | | at most 20 um |
| Wide-line spacing violations (wide_line_spacing) | Metal1 to Metal5 and TopMetal2, drawn layout | | 0 | | 0 |
| Guard-ring spacing (guard_ring_spacing, guard_ring_variant) | N+ diode to n-well ring, drawn layout | | 6.0 um | | at least 5 um in the base variant, 12 um in the wide |
| Self-test co-simulated (selftest_pass) | rtl/selftest.sv in d_cosim against the cell, `signoff/haclamp.toml` | 1 | 1 | 1 | at least 1 |
| Self-test bench failures (logic_bench) | Icarus, RTL against the pad model | | 0 | | 0 |
| Unknown outputs after reset (logic_reset) | Icarus, RTL | | 0 | | 0 |
| Model against transistors (model_agreement) | peak VDD on the 1 A pulse, `clamp_model` in `signoff/haclamp.toml` | 0.13% | 2.76% | 3.67% | at most 10% |
| Flow violations (flow_violations) | controller through the stock OpenROAD flow, `make flow` | | 0 | | 0 |
| Setup slack (flow_setup_slack) | 20 ns clock, slow and fast corners, 5% derate | 14.38 ns | | 15.21 ns | at least 0 ns |
| Hold slack (flow_hold_slack) | same | 0.127 ns | | 0.369 ns | at least 0 ns |

The step figure is the displacement current of the 1.23 pF of wiring between the clamp's drain and source buses, averaged over 10 ns. Its raw peak is 405 to 414 uA during the 1 ns edge, and the clamp gate rises by at most 7.1 mV, so the channel stays off. The model figures come from model/clamp.va, a Verilog-A model whose parameters the bench extracts from the extracted detector, driver and clamp blocks at each corner.

## Variants

The cell comes in two variants, drawn by the same script from the same cells. They differ only in the spacing from the N+ pad diode to its n-well guard ring, which is the base of the parasitic lateral npn between the diode (emitter, at PAD) and the ring (collector, at VDD). In ND-mode stress (PAD negative, VDD grounded) that npn can carry the pad current into the ring. The wide variant doubles the spacing, which lowers the npn's gain. No kit model or extraction holds the npn, so this benefit is not simulated, and both variants show the same figures within the rounding of every bench. Choose the wide variant for pins that will see ND-mode stress often, since it costs no area here.

| Figure | Base | Wide |
|---|---|---|
| Ring spacing, drawn (guard_ring_spacing) | 6.0 um | 12.0 um |
| Floor of the variant, held by guard_ring_variant | 5.0 um | 12.0 um |
| Cell size | 189.1 x 285.3 um | 189.1 x 285.3 um |
| Peak VDD, worst corner (vdd_peak) | 3.38 V (slow) | 3.38 V (slow) |
| Pad capacitance, worst corner (pad_cap) | 0.621 pF (slow) | 0.623 pF (slow) |
| Pad capacitance at the corner supply (pad_cap_supply) | 0.687 pF (slow) | 0.689 pF (slow) |
| Peak pad voltage at 1.00 A (pad_peak) | 114 V (slow) | 114 V (slow) |
| Step current above leakage (step_off) | 37.1 uA (slow) | 37.1 uA (slow) |
| VDD current with the core off (core_off_current) | 0.020 uA (slow) | 0.020 uA (slow) |
| Forced clamp current, lowest (force_current) | 179 mA (slow) | 179 mA (slow) |

The figures come from `signoff run signoff/haclamp_cell.toml` and `signoff run signoff/haclamp_cell.toml -D variant=wide`, each on its own extracted whole cell. The wider guard ring adds about 2 fF at PAD.

## ESD ratings and coverage

The table lists every pin pair and stress, with what was run and where its figure comes from. Wherever nothing was run, or the run misses its row, the pin is not rated. No test silicon exists, so none of these figures is a measured rating.

| Pins | Stress | What was run | Figure | Source | Rating |
|---|---|---|---|---|---|
| VDD to VSS | positive, 100 ns | `vdd_pulse`: 1 A for 100 ns from 55 V through 50 ohm, 5 ns edges, cell unpowered | peak VDD 3.38 V at 1.03 A, slow | extracted whole cell | 1 A for 100 ns with VDD at or below 5.0 V |
| VDD to VSS | negative (VSS positive) | nothing | | | not rated |
| VDD to VSS | HBM | HBM sweep on the clamp model, below | see below | model | not rated |
| PAD to VSS | positive, VDD floating (PS) | `pad_pulse`: 140 V and 300 V through 50 ohm for 100 ns | peak pad voltage 114 V at 1.00 A, slow | extracted whole cell | not rated, the 7.0 V row is out of reach with the kit's diode models |
| PAD to VSS | negative (NS) | nothing | | | not rated |
| PAD to VDD | positive, VDD grounded (PD) | nothing | | | not rated |
| PAD to VDD | negative, VDD grounded (ND) | nothing, and the parasitic npn that the ring spacing limits is in no model | | | not rated |
| CORE | any | nothing | | | not rated |
| FORCE, GATE_N, VDDC | any | nothing | | | not rated |
| Any pin | CDM | nothing | | | not rated |
| Any pin | latch-up | no injection run; layout/check_rules.py measures LU.b on the drawing | farthest N+ point 12.1 um from a substrate tie, against 20 um | drawn layout | not rated |

### HBM on the clamp model

The clamp model carries an HBM sweep (100 pF through 1.5 kohm and 7.5 uH into VDD, 0.15 to 3 kV), from `make hbm` into model/hbm_results.md. These figures are the model's alone. The model was held against the transistors on the 1 A, 100 ns pulse only, and each HBM peak is set by the first nanosecond of the edge, while the clamp gate is still rising. The 7.5 uH inductance gives one rise time, 8.6 ns, near the gentle end of the standard's 2 to 10 ns, and a faster rise gives higher peaks. On the model, peak VDD stays at or below 5.0 V up to 1.37 A delivered (2.25 kV) at every corner, and reaches 5.32 V at the slow corner at 3 kV (1.83 A delivered), while the fast corner stays at 4.28 V. These figures were recorded before the level shifter's keepers and the seven-stripe P+ diode, which move the model's peaks by at most 0.03 V in the clamp_model bench's own four steps.

![HBM sweep on the model](hbm.png)

## Transmission gate

The transmission gate is the only series element in the signal path. Its on-resistance was swept in `pad_cap` on the extracted whole cell with VDD at 3.3 V and CORE 10 mV below PAD.

| Pad level | Typical | Slow | Fast | Slow_cold |
|---|---|---|---|---|
| 0 V | 296 ohm | 435 ohm | 218 ohm | 248 ohm |
| 0.6 V | 351 ohm | 536 ohm | 252 ohm | 287 ohm |
| 1.2 V | 470 ohm | 752 ohm | 320 ohm | 380 ohm |
| 1.65 V | 462 ohm | 717 ohm | 309 ohm | 432 ohm |
| 2.4 V | 459 ohm | 651 ohm | 339 ohm | 494 ohm |
| 3.0 V | 328 ohm | 503 ohm | 233 ohm | 382 ohm |
| 3.29 V | 291 ohm | 465 ohm | 203 ohm | 355 ohm |
| Largest over 0 to 3.3 V | 486 ohm | 779 ohm | 345 ohm | 548 ohm |

Its noise at CORE, with PAD at 1.65 V behind 50 ohm and CORE loaded by 1 pF, is 2.9 nV/rtHz at 1 MHz at typical, 4.5 nV/rtHz at slow, 2.1 nV/rtHz at fast and 2.8 nV/rtHz at slow_cold (`tgate_noise`, extracted whole cell). This is an estimate from ngspice's .noise analysis at the operating point, because ngspice has no periodic noise analysis. Plan your front end's noise budget on the largest on-resistance, because the gate's resistance peaks near 1.2 V.

## Pad protection

The pad row is not met. With the kit's dantenna and dpantenna models, each part of an antenna diode has a fixed product of series resistance and capacitance, 58 to 205 ps, whatever its size. Within the 0.8 pF pad capacitance row the P+ diode has at most about 0.7 pF, so its series resistance is at least about 80 ohm even if it were all perimeter, and 1 A needs far more than 7 V. The kit also fits both models for reverse bias and leaves out the forward bipolar action, so silicon will do better than these figures, but no figure here shows by how much.

The N+ diode is 19 x 19 um, and the P+ diode is seven stripes of 0.78 x 46 um (0.23 pF at zero bias and 27 C). The P+ diode was cut from ten stripes so that the pad capacitance stays within 0.8 pF with VDD at 3.0 V, where a 3.3 V signal forward-biases it by 0.3 V. Four diode geometries within the capacitance row were run, and doc/failures.md records them with their pad voltage at 1 A.

The pad bench feeds 140 V and 300 V through 50 ohm and reads the pad voltage where the delivered current is 1.00 A, interpolated linearly between the two runs. On the extracted whole cell the pad then reaches 106 to 114 V, the core side 79 to 85 V, and the transmission gate's PMOS oxide sees the whole pad voltage. On the extracted leaves (`pad_split`) the transmission gate's drain junctions carry about two thirds of the pad current, because PSP makes each of the gate's 15 extracted finger instances linear above its own current limit. Treat the pad figures as those of the models, not of the silicon.

The N+ diode sits in a P+ ring at VSS inside an N+/n-well ring at VDD, 6.0 um from the diode in the base variant and 12.0 um in the wide one. The drawing script refuses a spacing below the variant's floor.

## Self-test

The self-test controller rtl/selftest.sv runs on the core clock at 50 MHz. A rising edge on start raises FORCE for 4 cycles (80 ns). Two cycles after FORCE falls, the controller compares GATE_N through its two-flop synchroniser, which then holds the value sampled at the end of the force window, and expects 0. It then waits 1 us and expects GATE_N at 1 on 8 consecutive samples. If the release is late, it keeps watching up to 4 us after FORCE falls.

| Result | Meaning |
|---|---|
| pass | GATE_N fell within the force window and rose again within 1 us of the release |
| stuck_off | GATE_N was still 1 at the end of the force window |
| slow_release | GATE_N rose later than 1 us, but within 4 us |
| stuck_on | GATE_N did not rise within 4 us |

The analog one-shot ends any force 206 to 332 ns after FORCE rises, so a stopped clock or a lost core supply cannot hold the clamp on. While FORCE is active, VDD sags by 1.8 to 2.1 V behind a 10 ohm feed, so run the self-test at power-up while your analog front end is idle.

## Integration

Place the cell in the pad ring with VDD on TopMetal2 and VSS_CLAMP on TopMetal1 running through both cell edges. Tie VSS_CLAMP to VSS at the pad ring, and keep the resistance of that tie and of the VDD rail to the supply pins small beside the cell's own 0.1 ohm, because peak VDD rises by 1 V per ohm at 1 A. Connect CORE to your analog input with the shortest route you can, since every fF of CORE wiring adds to the pad's load through the transmission gate. Drive FORCE from core logic on VDDC and read GATE_N into core logic on VDDC. Hold FORCE low when you do not run the self-test. While FORCE is held high after its window, two weak keepers in the level shifter draw 1 to 3 uA from VDD.

You may power VDD while VDDC is off, in either order. With VDDC at 0 V the level shifter's keepers pull FORCE_HV low, also when VDDC falls while FORCE is high, and VDD then draws at most 0.020 uA at the slow corner and 0.0003 uA at typical over the four power sequences of `core_off` (extracted whole cell).

## Plots

The plots are drawn by `python3 doc/plots.py` from the base variant's whole-cell sign-off run, and the layout by `python3 layout/picture.py build/gds/base/haclamp.gds doc/layout.png --cell haclamp`.

![1 A pulse into VDD](vdd_pulse.png)

![Pad capacitance against bias](pad_cap.png)

![Whole cell layout](layout.png)
