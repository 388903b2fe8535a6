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

Every figure below is from the extracted whole cell, in `signoff run signoff/haclamp_cell.toml`, over the four corners, unless its row says otherwise. Minimum and maximum are over the corners, or over the 10 fixed-seed mismatch samples at typical where the row says so. The clamp bus resistance counted from the drawing (0.059 ohm for VDD and 0.037 ohm for the return at 27 C) is in every figure.

| Row | Condition | Minimum | Typical | Maximum | Limit |
|---|---|---|---|---|---|
| Peak VDD (vdd_peak) | 1 A, 100 ns into VDD from 55 V through 50 ohm, 5 ns edges | 2.76 V | 3.03 V | 3.38 V | at most 5.0 V |
| Clamp gate above threshold (gate_hold) | over the 100 ns flat top | 1.70 V | 2.03 V | 2.56 V | at least 0 V |
| The same, mismatch (gate_hold_mismatch) | 10 samples at typical | 2.03 V | | 2.03 V | at least 0 V |
| Plateau current (pulse_current) | same pulse | 1.03 A | 1.05 A | 1.05 A | at least 1.0 A |
| Peak pad voltage (pad_peak) | 250 V through 50 ohm into PAD, VDD floating | 164 V | 164 V | 168 V | at most 7.0 V, not met |
| Pad current (pad_current) | same pulse | 1.65 A | 1.72 A | 1.72 A | at least 1.0 A |
| Ramp current above leakage (ramp_off) | 0 to 3.6 V in 100 us, both shifter states | 0.053 uA | 0.053 uA | 0.076 uA | at most 10 uA |
| The same, mismatch (ramp_off_mismatch) | 10 samples at typical | 0.053 uA | | 0.053 uA | at most 10 uA |
| Step current above leakage (step_off) | 300 mV step from 3.3 V in 1 ns | 37.0 uA | 37.2 uA | 37.4 uA | at most 100 uA |
| The same, mismatch (step_off_mismatch) | 10 samples at typical | 37.2 uA | | 37.2 uA | at most 100 uA |
| Pad capacitance (pad_cap) | largest over 0 to 3.3 V bias, VDD 3.3 V, 1 MHz | 0.633 pF | 0.661 pF | 0.700 pF | at most 0.8 pF |
| Standby current (standby) | VDD plus VDDC, clamp idle, typical only | | 0.00013 uA | | at most 1 uA |
| Standby current at 125 C (standby_hot) | same, all corners at 125 C | 0.017 uA | | 0.22 uA | at most 10 uA (stretch) |
| Forced clamp current (force_current) | VDD fed at 3.3 V through 10 ohm, 60 ns after FORCE | 179 mA | 193 mA | 205 mA | at least 100 mA |
| Force window (force_window) | FORCE held high, same feed | 205 ns | 248 ns | 331 ns | 150 to 400 ns |
| FORCE to GATE_N falling (status_delay) | same feed | 2.4 ns | 3.7 ns | 6.6 ns | at most 60 ns |
| Clamp off after a lost core supply (force_loss_off) | VDDC lost 40 ns into the window | 207 ns | 251 ns | 336 ns | at most 400 ns |
| Substrate tie distance (latchup_tie_distance) | farthest point of any N+ area, drawn layout | | 12.1 um | | at most 20 um |
| Wide-line spacing violations (wide_line_spacing) | Metal1 to Metal5 and TopMetal2, drawn layout | | 0 | | 0 |
| Guard-ring spacing (guard_ring_spacing) | N+ diode to n-well ring, drawn layout | | 6.0 um | | at least 5 um |
| Self-test co-simulated (selftest_pass) | rtl/selftest.sv in d_cosim against the cell, `signoff/haclamp.toml` | 1 | 1 | 1 | at least 1 |
| Self-test bench failures (logic_bench) | Icarus, RTL against the pad model | | 0 | | 0 |
| Unknown outputs after reset (logic_reset) | Icarus, RTL | | 0 | | 0 |
| Model against transistors (model_agreement) | peak VDD on the 1 A pulse, `clamp_model` in `signoff/haclamp.toml` | 0.09% | 2.97% | 3.96% | at most 10% |
| Flow violations (flow_violations) | controller through the stock OpenROAD flow, `make flow` | | 0 | | 0 |
| Setup slack (flow_setup_slack) | 20 ns clock, slow and fast corners, 5% derate | 14.38 ns | | 15.21 ns | at least 0 ns |
| Hold slack (flow_hold_slack) | same | 0.127 ns | | 0.369 ns | at least 0 ns |

The step figure is the displacement current of the 1.23 pF of wiring between the clamp's drain and source buses, averaged over 10 ns, and the clamp channel stays off (0.46 uA on the schematic). The model figures come from model/clamp.va, a Verilog-A model whose parameters the bench extracts from the extracted detector, driver and clamp blocks at each corner.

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

Three diode geometries within the capacitance row were run on the schematic at 200 V and 300 V source amplitude, and the pad voltage at 1 A was interpolated between the two runs.

| Attempt | N+ diode | P+ diode | Pad at 1 A, typical | Pad at 1 A, slow | Pad capacitance, slow |
|---|---|---|---|---|---|
| 1, square | 19 x 19 um | 20 x 20 um | 186 V | 189 V | 0.684 pF |
| 2, striped | 19 x 19 um | ten stripes of 0.78 x 46 um | 174 V | 178 V | 0.680 pF |
| 3, split | 10 x 10 um | 24 x 24 um | 187 V | 189 V | 0.700 pF |

The cell uses the striped P+ diode. On the extracted whole cell, the pad rises to 164 to 168 V with 1.65 to 1.72 A, the core side reaches 121 to 136 V, and the transmission gate's PMOS oxide sees up to 168 V. In the model the transmission gate's drain junctions carry about 60% of the pad current on the extracted cell, because PSP makes each of its 15 finger instances linear above its own current limit. Treat the pad figures as those of the models, not of the silicon.

The N+ diode sits in a P+ ring at VSS inside an N+/n-well ring at VDD, 6.0 um from the diode. The parasitic npn between the diode and the n-well ring carries current in ND-mode stress (pad negative, VDD grounded), which extraction cannot show. The drawing script refuses a spacing below 5.0 um, and a second pad variant with a wider spacing is planned.

## HBM on the clamp model

The clamp model carries an HBM sweep (100 pF through 1.5 kohm and 7.5 uH into VDD, 0.15 to 3 kV), from `make hbm` into model/hbm_results.md. The figures are the model's alone, and the model was checked against the transistors on the 1 A, 100 ns pulse only. Peak VDD stays at or below 5.0 V up to 1.37 A delivered (2.25 kV) at every corner, and reaches 5.32 V at the slow corner at 3 kV (1.83 A delivered), while the fast corner stays at 4.28 V.

![HBM sweep on the model](hbm.png)

## Self-test

The self-test controller rtl/selftest.sv runs on the core clock at 50 MHz. A rising edge on start raises FORCE for 4 cycles (80 ns). Two cycles after FORCE falls, the controller compares GATE_N through its two-flop synchroniser, which then holds the value sampled at the end of the force window, and expects 0. It then waits 1 us and expects GATE_N at 1 on 8 consecutive samples. If the release is late, it keeps watching up to 4 us after FORCE falls.

| Result | Meaning |
|---|---|
| pass | GATE_N fell within the force window and rose again within 1 us of the release |
| stuck_off | GATE_N was still 1 at the end of the force window |
| slow_release | GATE_N rose later than 1 us, but within 4 us |
| stuck_on | GATE_N did not rise within 4 us |

The analog one-shot ends any force 205 to 331 ns after FORCE rises, so a stopped clock or a lost core supply cannot hold the clamp on. While FORCE is active, VDD sags by 1.8 to 2.1 V behind a 10 ohm feed, so run the self-test at power-up while your analog front end is idle.

## Integration

Place the cell in the pad ring with VDD on TopMetal2 and VSS_CLAMP on TopMetal1 running through both cell edges. Tie VSS_CLAMP to VSS at the pad ring, and keep the resistance of that tie and of the VDD rail to the supply pins small beside the cell's own 0.1 ohm, because peak VDD rises by 1 V per ohm at 1 A. Connect CORE to your analog input with the shortest route you can, since every fF of CORE wiring adds to the pad's load through the transmission gate. Drive FORCE from core logic on VDDC and read GATE_N into core logic on VDDC. Hold FORCE low when you do not run the self-test.

## Plots

The plots are drawn by `python3 doc/plots.py` from a whole-cell sign-off run, and the layout by `python3 layout/picture.py build/gds/haclamp.gds doc/layout.png --cell haclamp`.

![1 A pulse into VDD](vdd_pulse.png)

![Pad capacitance against bias](pad_cap.png)

![Whole cell layout](layout.png)
