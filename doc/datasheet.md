# Haclamp analog I/O pad cell

Haclamp is a 3.3 V analog I/O pad cell for IHP SG13G2. It is meant for analog pins such as sensor inputs and clock references, where a series ESD resistor would cost noise and bandwidth. Pad diodes steer pad charge onto the rails (the kit's antenna diodes in the base and wide variants, its ESD diodes in the esd variant), and an RC-triggered, gate-driven sg13_hv NMOS between VDD and VSS_CLAMP takes the current. The clamp holds VDD at 3.4 V or less while 1 A enters the unpowered rail for 100 ns. A pulse on the powered rail with the clamp idle fails that limit and is not rated (see ESD ratings and coverage). The only element between the pad and your core is a CMOS transmission gate with about 0.3 to 0.8 kohm of on-resistance. A self-test input forces the clamp on for one bounded window, and a status output reports the clamp gate on the core supply.

## Block diagram

```
 VDD ──┬──────────┬────────────────────────────────────────────┬──────────┐
       │          │                                            │          │ D
  dpantenna     rppd                   driver                  │        clamp ── S ── VSS_CLAMP
       │          │ RC                                         │          │ G
 PAD ──┤          ├────► stage 1 ─┬─► INV ──► stage 3 PMOS ────┤          │
       │        cmim        ▲     └─► NOR2 ─► stage 3 NMOS ────┼── GATE ──┤
  dantenna        │         │          ▲  └─► bounded pull-up ─┘          └──► level_down ──► GATE_N
       │          │         └─ one-shot┘
 VSS ──┴──────────┴──── FORCE_HV ◄── level_up ◄── FORCE
 PAD ── transmission gate (NMOS gate at VDD, PMOS gate at VSS) ── CORE
```

A fast edge on VDD finds the detector node RC still near VSS. Stage 1 then drives high, stage 2 low and stage 3 lifts GATE to VDD, and the clamp conducts until RC charges past the trip point of stage 1, after about 0.7 us. A 100 us power-on ramp or a supply step leaves RC within a few tens of millivolts of VDD, so the clamp stays off. During a self-test force the stage 3 NMOS lets go and a bounded pull-up holds GATE near 1.2 to 1.5 V, and stage 1 trips once VDD rises about 1 V above RC, so an ESD pulse that arrives during a force still drives GATE to VDD.

## Ports

The cell is 158 x 180 um on the kit's I/O site sg13g2_ioSite. Its outer edge is y = 0, where the stock flow places the bond pad.

| Port | Pin | Level | Direction | Function | Edge and layers |
|---|---|---|---|---|---|
| PAD | pad | 0 to VDD | inout | Bond pad connection; the flow's bondpad_70x70 lies outboard | outer edge, x 5 to 75 um, Metal2 to TopMetal2 |
| CORE | core | 0 to VDD | inout | Pad signal to your analog core, through the transmission gate | inner edge, x 152 to 153 um, Metal2 and Metal3 |
| VDD | iovdd | 3.0 to 3.6 V | supply | Pad supply, the protected rail | both sides, the kit's iovdd rails |
| VSS | iovss | 0 V | supply | Ground, substrate and guard rings | both sides, the kit's outer and inner iovss rails |
| VSS_CLAMP | iovss_clamp | 0 V | supply | Clamp source return | both sides, the kit's second iovss rail (34.5 to 60 um) |
| VDDC | vdd | 1.08 to 1.32 V | supply | Core logic supply | both sides, the kit's core vdd rail |
| VSSC | vss | 0 V | supply | Core logic ground, for the level shifters' core side | both sides, the kit's core vss rail |
| FORCE | force | VDDC logic | input | 1 forces the clamp on for one bounded window | inner edge, x 113.15 to 114.15 um, Metal2 and Metal3 |
| GATE_N | gate_n | VDDC logic | output | 1 while the clamp gate is low (clamp off) | inner edge, x 48.13 to 49.13 um, Metal2 and Metal3 |

This guide names each port by its function, as the schematics and testbenches do. The drawn labels, the LEF and the Verilog view carry the pin names, which are the kit's pad-cell names, because the stock flow joins pad-cell pins by name: its ring script joins iovdd, iovss, vdd and vss to the ring's nets, and its power script joins any pin named VDD or VSS to the 1.2 V core nets. The clamp return's pin name iovss_clamp matches none of the flow's patterns. In Verilog, force is a keyword, so the view writes that pin as the escaped identifier `\force `.

## Operating conditions

| Parameter | Minimum | Typical | Maximum |
|---|---|---|---|
| VDD | 3.0 V | 3.3 V | 3.6 V |
| VDDC | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 25 C | 125 C |
| Pad and CORE signal | 0 V | | VDD |

The sign-off corners are typical (tt, 3.3 V, 25 C, VDDC 1.2 V), slow (ss, 3.0 V, 125 C, VDDC 1.08 V, wcs passives), fast (ff, 3.6 V, -40 C, VDDC 1.32 V, bcs passives) and slow_cold (ss, 3.0 V, -40 C, VDDC 1.08 V, wcs passives).

## Characteristics

Every figure below is from the extracted whole cell of the base variant, in `signoff run signoff/haclamp_cell.toml`, over the four corners, unless its row says otherwise. Minimum and maximum are over the corners, or over the 10 fixed-seed mismatch samples at typical where the row says so. The clamp bus resistance counted from the drawing (0.019 ohm for VDD and 0.014 ohm for the return at 27 C) is in every figure, the pad path's (0.165 ohm) in the pad figures, and the bond pad's 98.8 fF in the pad capacitance. The figures come from the last `.ci/run` of 25 December 2026 on a clean clone. The wide and esd variants' figures are in Variants, and the esd variant's pad figures in brackets.

| Row | Condition | Minimum | Typical | Maximum | Limit |
|---|---|---|---|---|---|
| Peak VDD (vdd_peak) | 1 A, 100 ns into VDD from 55 V through 50 ohm, 5 ns edges, cell unpowered | 2.65 V | 2.93 V | 3.32 V | at most 5.0 V |
| Clamp gate above threshold (gate_hold) | over the 100 ns flat top | 1.67 V | 1.99 V | 2.51 V | at least 0 V |
| The same, mismatch (gate_hold_mismatch) | 10 samples at typical | 1.99 V | | 1.99 V | at least 0 V |
| Plateau current (pulse_current) | same pulse | 1.03 A | 1.04 A | 1.05 A | at least 1.0 A |
| Peak pad voltage at 1.00 A (pad_peak) | 140 V and 300 V through 50 ohm and the counted pad path into PAD, VDD floating (PS), interpolated to 1.00 A | 111 V | 111 V | 119 V | at most 7.0 V, not met (esd: 5.79 V, met) |
| The same out of PAD, VSS grounded, VDD floating (pad_peak_ns) | -140 V and -300 V, magnitude | 152 V | 159 V | 166 V | at most 7.0 V, not met (esd: 2.11 V, met) |
| The same into PAD, VDD grounded, VSS floating (pad_peak_pd) | 140 V and 300 V | 110 V | 110 V | 117 V | at most 7.0 V, not met (esd: 2.59 V, met) |
| The same out of PAD, VDD grounded, VSS floating (pad_peak_nd) | -140 V and -300 V, clamp returning through the counted bus and a 0.15 ohm ring return, magnitude | 151 V | 158 V | 165 V | at most 7.0 V, not met (esd: 5.55 V, met) |
| Pad current at 300 V (pad_current) | same pulse | 1.82 A | 1.90 A | 1.90 A | at least 1.0 A |
| Ramp current above leakage (ramp_off) | 0 to 3.6 V in 100 us, FORCE at 0, from both power-up states of the shifter | 0.115 uA | 0.133 uA | 0.232 uA | at most 10 uA |
| The same, mismatch (ramp_off_mismatch) | 10 samples at typical | 0.121 uA | | 0.134 uA | at most 10 uA |
| Step current above leakage (step_off) | 300 mV step from 3.3 V in 1 ns, 10 ns mean | 37.5 uA | 37.6 uA | 37.7 uA | at most 100 uA |
| The same, mismatch (step_off_mismatch) | 10 samples at typical | 37.6 uA | | 37.6 uA | at most 100 uA |
| Clamp gate peak during the step (step_gate_peak) | same step | 3.90 mV | 5.24 mV | 7.53 mV | at most 0.1 V |
| The same, mismatch (step_gate_peak_mismatch) | 10 samples at typical | 5.22 mV | | 5.27 mV | at most 0.1 V |
| Pad capacitance (pad_cap) | largest over 0 to 3.3 V bias, VDD 3.3 V, 1 MHz, bond pad included | 0.638 pF | 0.657 pF | 0.685 pF | at most 0.8 pF |
| Pad capacitance at the corner supply (pad_cap_supply) | same, VDD at 3.0, 3.3 or 3.6 V | 0.617 pF | 0.657 pF | 0.783 pF | at most 0.8 pF |
| Standby current (standby) | VDD plus VDDC, clamp idle, typical only | | 0.00014 uA | | at most 1 uA |
| Standby current at 125 C (standby_hot) | same, all corners at 125 C | 0.017 uA | | 0.22 uA | at most 10 uA (stretch) |
| VDD current with the core off (core_off_current) | worst of four power sequences, VDDC at 0 V, 1 kohm on PAD and CORE | 0.0003 uA | 0.0004 uA | 0.021 uA | at most 1 uA at typical, 10 uA at every corner |
| Forced clamp current (force_current) | VDD fed at 3.3 V through 10 ohm, 60 ns after FORCE | 114 mA | 128 mA | 141 mA | at least 100 mA |
| Forced clamp current, stiff feed (force_current_stiff) | VDD fed at the corner supply through 1 ohm, largest over the window | 189 mA | 279 mA | 385 mA | at most 500 mA |
| Force window (force_window) | FORCE held high, 10 ohm feed, GATE at half its forced level | 209 ns | 273 ns | 358 ns | 150 to 400 ns |
| Force window, stiff feed (force_window_stiff) | same, 1 ohm feed | 210 ns | 268 ns | 351 ns | 150 to 400 ns |
| Clamp gate after a force (force_release) | highest GATE from 20 ns after the window to 1 us, either feed | 0.04 mV | 0.08 mV | 0.15 mV | at most 0.2 V |
| FORCE to GATE_N falling (status_delay) | 10 ohm feed | 4.35 ns | 6.19 ns | 10.2 ns | at most 60 ns |
| Peak VDD in a force (force_pulse_peak) | 1 A, 100 ns on the powered rail 50 ns after FORCE rises, corner supply through a sourcing 1 ohm feed | 4.56 V | 4.73 V | 4.85 V | at most 5.0 V |
| Clamp gate above threshold in a force (force_pulse_gate_hold) | same pulse, over its flat top | 2.07 V | 2.34 V | 2.61 V | at least 0 V |
| VDD ripple in a force (force_pulse_ripple) | same pulse, peak to peak over its flat top | 0.002 mV | 0.016 mV | 0.047 mV | at most 0.5 V |
| Clamp off after a lost core supply (force_loss_off) | VDDC lost 40 ns into the window | 214 ns | 279 ns | 369 ns | at most 400 ns |
| VDD current after a lost core supply (force_loss_current) | 9 to 10 us after FORCE rose, 1 kohm on PAD and CORE | 0.011 uA | 0.015 uA | 0.28 uA | at most 1 uA at typical, 10 uA at every corner |
| Substrate tie distance (latchup_tie_distance) | farthest point of any N+ area, drawn layout | | 12.1 um | | at most 20 um |
| Wide-line spacing violations (wide_line_spacing) | Metal1 to Metal5 and TopMetal2, drawn layout | | 0 | | 0 |
| Guard-ring spacing (guard_ring_spacing, guard_ring_variant) | every N+ area on PAD to the nearest n-well, drawn layout | | 6.0 um | | at least 5 um in the base and esd variants, 12 um in the wide (esd: 2.88 um inside the kit's diodevss_4kv, not met) |
| Self-test co-simulated (selftest_pass) | rtl/selftest.sv in d_cosim against the cell, `signoff/haclamp.toml` | 1 | 1 | 1 | at least 1 |
| Self-test bench failures (logic_bench) | Icarus, RTL against the pad model | | 0 | | 0 |
| Unknown outputs after reset (logic_reset) | Icarus, RTL | | 0 | | 0 |
| Model against transistors (model_agreement) | peak VDD on the 1 A pulse, `clamp_model` in `signoff/haclamp.toml` | 0.24% | 1.10% | 1.10% | at most 10% |
| Model against transistors on HBM (model_hbm_agreement) | peak VDD on a 1 A HBM step with a 2 ns rise, same bench | 1.30% | 1.85% | 4.76% | at most 10% |
| Flow violations (flow_violations) | controller through the stock OpenROAD flow, `make flow` | | 0 | | 0 |
| Setup slack (flow_setup_slack) | 20 ns clock, slow and fast corners, 5% derate | 14.38 ns | | 15.21 ns | at least 0 ns |
| Hold slack (flow_hold_slack) | same | 0.127 ns | | 0.369 ns | at least 0 ns |

The step figure is the displacement current of the wiring between the clamp's drain and source buses, averaged over 10 ns. Its raw peak is 388 to 394 uA during the 1 ns edge, and the clamp gate rises by at most 7.5 mV, so the channel stays off. The model figures come from model/clamp.va, a Verilog-A model whose parameters the bench extracts from the extracted detector, driver and clamp blocks at each corner.

## Variants

The cell comes in three variants, drawn by the same script from the same cells, all 158 x 180 um. base and wide carry the kit's antenna diodes (dantenna N+ and dpantenna P+) and differ only in the spacing from each N+ area on PAD (the N+ pad diode and the transmission gate's NMOS drain) to the nearest n-well. esd carries three of the kit's diodevdd_4kv from PAD to VDD and three diodevss_4kv from VSS to PAD, drawn from the kit's esd PCell, and the transmission gate at base's ring spacing.

| Variant | Use it for |
|---|---|
| base | The lowest pad capacitance, on pins whose ESD protection the pad rows need not cover; the pad reaches over 100 V at 1 A on the kit's antenna models |
| wide | As base, on pins that will see ND-mode stress often: the doubled spacing lowers the gain of the parasitic lateral npn between an N+ area on PAD (emitter), the p-well and the n-well ring (collector, at VDD), which no kit model or extraction holds, so this benefit is not simulated |
| esd | Every pin that must hold the pad at 7.0 V or less at 1 A in all four stress modes; its pad capacitance at the slow corner supply is 0.853 pF, over the 0.8 pF row |

| Figure | Base | Wide | Esd |
|---|---|---|---|
| Ring spacing, drawn (guard_ring_spacing) | 6.0 um | 12.0 um | 2.88 um, inside the kit's diodevss_4kv (not met) |
| Floor of the variant, held by guard_ring_variant | 5.0 um | 12.0 um | 5.0 um |
| Peak VDD, worst corner (vdd_peak) | 3.32 V (slow) | 3.32 V (slow) | 3.32 V (slow) |
| Peak pad voltage at 1.00 A, PS (pad_peak) | 119 V (slow) | 119 V (slow) | 5.79 V (slow) |
| The same, NS (pad_peak_ns) | 166 V (fast) | 166 V (fast) | 2.11 V (slow_cold) |
| The same, PD (pad_peak_pd) | 117 V (slow) | 117 V (slow) | 2.59 V (slow) |
| The same, ND (pad_peak_nd) | 165 V (fast) | 165 V (fast) | 5.55 V (slow) |
| Pad capacitance, worst corner (pad_cap) | 0.685 pF (slow) | 0.698 pF (slow) | 0.769 pF (slow) |
| Pad capacitance at the corner supply (pad_cap_supply) | 0.783 pF (slow) | 0.796 pF (slow) | 0.853 pF (slow, not met) |
| Step current above leakage (step_off) | 37.7 uA (slow) | 38.5 uA (slow) | 39.2 uA (slow) |
| VDD current with the core off (core_off_current_corners) | 0.021 uA (slow) | 0.021 uA (slow) | 0.056 uA (slow) |
| Forced clamp current, lowest (force_current) | 114 mA (slow) | 114 mA (slow) | 114 mA (slow) |
| Forced clamp current, stiff feed, highest (force_current_stiff) | 385 mA (fast) | 385 mA (fast) | 385 mA (fast) |
| Peak VDD in a force, worst corner (force_pulse_peak) | 4.85 V (fast) | 4.85 V (fast) | 4.85 V (fast) |
| Largest current density on the pad paths (pad_path_current_density) | 9.39e8 A/cm2 (not met) | 9.39e8 A/cm2 (not met) | 1.36e7 A/cm2 |
| Largest current per cut, share of the rule (pad_path_cut_current) | 35.3 (not met) | 35.3 (not met) | 0.855 |

The figures come from the three whole-cell runs of `signoff run signoff/haclamp_cell.toml` (with `-D variant=wide`, and `-D variant=esd -D extracted=build/gds/esd/haclamp_extracted.spice`) in the last `.ci/run` of 25 December 2026, each on its own extracted whole cell. On base and wide the transmission gate's drain junctions take about two thirds of the pad current beside the antenna diodes, and its drain wiring then exceeds the project's current density rule; on esd it takes about 1%.

## ESD ratings and coverage

The table lists every pin pair and stress, with what was run and where its figure comes from, for each variant. Wherever nothing was run, or the run misses its row, the pin is not rated. No test silicon exists, so none of these figures is a measured rating. Each pad mode runs two amplitudes through 50 ohm for 100 ns with 5 ns edges and the counted pad path in series (140 and 300 V on base and wide, 50 and 62 V on esd), and interpolates to 1.00 A delivered. The HBM figures are one 2 kV step from 100 pF through 1.5 kohm with a 2 ns rise, printed beside each mode's row. Every run is on the extracted whole cell at all four corners, and each figure is the worst over them, with the corner of the pad figure.

| Pins | Stress | What was run | Base and wide | Esd | Rating |
|---|---|---|---|---|---|
| VDD to VSS | positive, 100 ns | `vdd_pulse`: 1 A for 100 ns from 55 V through 50 ohm, 5 ns edges, cell unpowered | peak VDD 3.32 V at 1.03 A, slow | 3.32 V, slow | every variant: 1 A for 100 ns with VDD at or below 5.0 V |
| VDD to VSS | positive, 100 ns, powered, during a force | `force_pulse`: the same pulse on VDD at the corner supply, 50 ns after FORCE rises | peak VDD 4.85 V, fast | 4.85 V, fast | every variant: 1 A for 100 ns with VDD at or below 5.0 V |
| VDD to VSS | positive, 100 ns, powered, clamp idle | the `force_pulse` deck with its FORCE stimulus held at 0 V, by hand, base | peak VDD 6.76 V, near 6.3 V over the flat top, typical (schematic) | not run | not rated |
| VDD to VSS | negative (1 A out of VDD, VSS grounded) | `vdd_reverse`, by hand (no row): 1 A for 100 ns through 50 ohm | reverse VDD peak 2.30 V, slow_cold | 0.89 V, slow_cold | not rated (no row) |
| VDD to VSS | HBM | `clamp_model`: one 1 A step with a 2 ns rise on the transistors; the HBM sweep on the clamp model, below | peak VDD 6.06 V at 1 A, slow (extracted leaves) | not run | not rated |
| PAD to VSS | positive, VDD floating (PS) | `pad_pulse` | 119 V at 1.00 A, slow; gate oxide 118 V | 5.79 V, slow; gate oxide 5.53 V, CORE 4.78 V | esd: 1 A for 100 ns at or below 7.0 V; base and wide: not rated |
| PAD to VSS | PS, 2 kV HBM | `pad_pulse`'s HBM step | pad 141 V, CORE 108 V | pad 7.60 V, CORE 5.53 V (slow) | not rated (figure only) |
| PAD to VSS | negative, VDD floating (NS) | `pad_ns` | 166 V at 1.00 A, fast | 2.11 V, slow_cold; gate oxide 2.05 V, CORE 1.86 V | esd: 1 A for 100 ns at or below 7.0 V; base and wide: not rated |
| PAD to VSS | NS, 2 kV HBM | `pad_ns`'s HBM step | pad 189 V, CORE 115 V | pad 2.42 V, CORE 2.12 V (fast) | not rated (figure only) |
| PAD to VDD | positive, VDD grounded, VSS floating (PD) | `pad_pd` | 117 V at 1.00 A, slow | 2.59 V, slow; gate oxide 2.42 V, CORE 1.41 V | esd: 1 A for 100 ns at or below 7.0 V; base and wide: not rated |
| PAD to VDD | PD, 2 kV HBM | `pad_pd`'s HBM step | pad 139 V, CORE 106 V | pad 3.10 V (slow), CORE 1.57 V (fast) | not rated (figure only) |
| PAD to VDD | negative, VDD grounded, VSS floating (ND) | `pad_nd`, the clamp returning through its counted bus and a stated 0.15 ohm ring return | 165 V at 1.00 A, fast | 5.55 V, slow; gate oxide 5.42 V, CORE 1.92 V | esd: 1 A for 100 ns at or below 7.0 V; base and wide: not rated. The parasitic npn that the ring spacing limits is in no model |
| PAD to VDD | ND, 2 kV HBM | `pad_nd`'s HBM step | pad 188 V, CORE 112 V | pad 7.60 V (slow), CORE 2.17 V (fast) | not rated (figure only) |
| CORE | any | nothing | | | not rated |
| FORCE, GATE_N, VDDC | any | nothing | | | not rated |
| Any pin | CDM | nothing | | | not rated |
| Any pin | latch-up | no injection run; layout/check_rules.py measures LU.b on the drawing | farthest N+ point 12.1 um from a substrate tie, against 20 um | the same | not rated |

The `vdd_reverse` figures come from hand runs of `signoff sim signoff/haclamp_cell.toml vdd_reverse --corner CORNER --samples 0` with each variant's options, on the extracted whole cells of the same drawing as that CI run, at all four corners. The bench has no row, so signoff does not run it. The reverse current flows through the clamp's body diode and, on esd, the ESD diodes' collector junctions.

### HBM on the clamp model

The clamp model carries an HBM sweep (100 pF through 1.5 kohm and a series inductance into VDD, steps of 0.1 A to 2 A), from `make hbm` into model/hbm_results.md. It runs at both ends of the standard's 2 to 10 ns rise time (1.49 uH and 8.90 uH) and records the worse of the two, which is the 2 ns rise at every step. These figures are the model's, never a rating of the cell. Each peak is set by the edge: VDD peaks about 0.2 ns into the discharge, while the clamp gate is still rising, so the rail capacitance and the driver's first pull decide it and the clamp's static voltage decides little.

The model is held within 10% of the transistors on the 1 A pulse (at most 1.10%) and on one 1 A HBM step with a 2 ns rise (at most 4.76%), both in `clamp_model` at every corner. On that step the transistors reach 4.85 V at fast, 5.37 V at typical and 6.06 V at slow (extracted leaves), so the cell is not rated for HBM. On the model, peak VDD passes 5.0 V from the 0.5 A step (771 V charge) at slow and from the 0.8 A step (1233 V) at typical, and reaches 6.56 V at 2 A (3082 V) at slow.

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

On the esd variant the pad rows are met in all four modes. The kit's ESD diodes are fitted for forward current: a diodevdd_4kv has about 4.1 ohm and 61 fF at zero bias, a diodevss_4kv about 2.9 ohm and 66 fF. With three of each, 1 A holds the pad at 5.79 V into PAD (PS) and 5.55 V out of it (ND) at slow, where the clamp, its buses and the ring return add to the diode drop, and at 2.11 V (NS) and 2.59 V (PD) where a diode alone carries the current to a grounded rail. The transmission gate then takes about 1% of the pad current, and its oxide sees at most 5.53 V. The diode block holds its own rows alone (esd_vdd_drop 2.32 V and esd_vss_drop 1.94 V at 1 A at slow, `signoff/blocks.toml`). Magic cannot extract the kit's ESD diodes, so the esd cell's netlist is the project's own: Magic's extraction of its wiring and the ESD diodes that the kit's LVS deck finds, on their nets (README, Layout).

On base and wide the pad rows are not met. With the kit's dantenna and dpantenna models, each part of an antenna diode has a fixed product of series resistance and capacitance, 58 to 205 ps, whatever its size. Within the 0.8 pF pad capacitance row the P+ diode has at most about 0.7 pF, so its series resistance is at least about 80 ohm even if it were all perimeter, and 1 A needs far more than 7 V. The kit also fits both models for reverse bias and leaves out the forward bipolar action, so silicon will do better than these figures, but no figure here shows by how much.

The N+ diode is 30 x 8 um and the P+ diode ten stripes of 0.78 x 32 um, each 0.23 pF at zero bias and 27 C. With the bond pad's 99 fF at the pad, the N+ diode was cut below its 0.35 pF budget so that the pad capacitance stays within 0.8 pF with VDD at 3.0 V, where a 3.3 V signal forward-biases the P+ diode by 0.3 V. The kit's antenna diode models scale their series resistance with area only, so stripes serve the layout, not the pad figures. Four earlier diode geometries within the capacitance row were run, and doc/failures.md records them and this one with their pad voltage at 1 A.

On the extracted whole cell of base the pad reaches 111 to 119 V at 1 A in PS, the core side 82 to 89 V, and the transmission gate's oxide sees nearly the whole pad voltage. The gate's drain junctions carry about two thirds of the pad current beside the antenna diodes (0.69 in PS and PD, 0.61 in NS and ND, from `pad_split` on the extracted leaves at 2 A), because PSP makes each of the gate's 15 extracted finger instances linear above its own current limit. Treat these pad figures as those of the models, not of the silicon.

Each N+ area on PAD sits in a closed P+ ring at VSS inside a closed n-well ring at VDD: on base and wide the N+ diode and the transmission gate's NMOS drain, 6.0 um away on base and esd and 12.0 um on wide, and on esd also the diodevss_4kv's N+ emitters, 2.88 um from the n-well ring that the kit's PCell draws. The gate's PMOS sits in its own n-well ring. The drawing script refuses a spacing below the variant's floor. Every conductor and cut from the pad to the rails is sized for 2 A (see the README's Layout section), and on base and wide the transmission gate's drain wiring, at its model share of the current, is not.

## Self-test

The self-test controller rtl/selftest.sv runs on the core clock at 50 MHz. A rising edge on start raises FORCE for 4 cycles (80 ns). Two cycles after FORCE falls, the controller compares GATE_N through its two-flop synchroniser, which then holds the value sampled at the end of the force window, and expects 0. It then waits 1 us and expects GATE_N at 1 on 8 consecutive samples. If the release is late, it keeps watching up to 4 us after FORCE falls.

| Result | Meaning |
|---|---|
| pass | GATE_N fell within the force window and rose again within 1 us of the release |
| stuck_off | GATE_N was still 1 at the end of the force window |
| slow_release | GATE_N rose later than 1 us, but within 4 us |
| stuck_on | GATE_N did not rise within 4 us |

The analog one-shot ends any force 150 to 400 ns after FORCE_HV rises, or earlier if FORCE falls, so a stopped clock or a lost core supply cannot hold the clamp on. During the force the clamp gate sits at a bounded level from a replica of one clamp finger, not at VDD, so the current the self-test draws stays within the same bounds whatever feeds the pad supply.

| Pad supply | Clamp current | Clamp gate | Window | VDD |
|---|---|---|---|---|
| 3.3 V through 10 ohm | 114 to 141 mA | 1.12 to 1.29 V | 209 to 358 ns | sags by 1.14 to 1.41 V |
| Corner supply through 1 ohm | 189 to 385 mA | 1.41 to 1.48 V | 210 to 351 ns | sags by at most 0.39 V |

The figures are from `force_on` on the extracted whole cell over the four corners (base variant). Run the self-test at power-up while your analog front end is idle, because VDD sags during the window.

## Integration

The cell is a pad cell for the stock OpenROAD flow's pad ring on ihp-sg13g2 (FLOW_HOME/platforms/ihp-sg13g2, ring script pad.tcl). `make ring` is a worked example: flow/ring.sv is a chip top with the self-test controller, two Haclamp cells and a ring of the kit's pad cells, and flow/ring.mk is its flow configuration. It runs the stock synthesis and floorplan stages, which place the ring, and checks the placed database. Copy both files as the start of your own chip.

### Flow setup

| Variable | Value in the example | Reason |
|---|---|---|
| FOOTPRINT_TCL | $(PLATFORM_DIR)/pad.tcl | The platform's ring script places the pads, corners, fillers and bond pads |
| IO_SOUTH_PINS, IO_EAST_PINS, IO_NORTH_PINS, IO_WEST_PINS | The pad instance names of each side, the Haclamp cells among them | The ring script places every listed instance in that row |
| LOAD_ADDITIONAL_FILES | 0 | The platform would otherwise append its I/O files after yours |
| ADDITIONAL_LEFS | The platform's sg13g2_io.lef and bondpad_70x70.lef, then build/gds/VARIANT/haclamp.lef | The kit's I/O LEF defines the site sg13g2_ioSite that the cell's LEF names |
| ADDITIONAL_GDS | The platform's sg13g2_io.gds and bondpad_70x70.gds, then build/gds/VARIANT/haclamp.gds | For the final GDS merge |
| ADDITIONAL_SLOW_LIBS, ADDITIONAL_FAST_LIBS, ADDITIONAL_TYP_LIBS | The platform's sg13g2_io Liberty files | The files the platform would add itself |
| VERILOG_FILES | Your chip top and RTL, and build/gds/VARIANT/haclamp.v | The Verilog view gives synthesis the cell's ports |
| SYNTH_BLACKBOXES | haclamp | Synthesis keeps the ports and drops the view's body |

With the platform's default, LOAD_ADDITIONAL_FILES at 1, the flow reads your ADDITIONAL_LEFS first and the kit's I/O LEF after them, so the cell's LEF draws ODB-0186 (macro haclamp references unknown site sg13g2_ioSite). Listing the kit's files yourself, ahead of the cell's, avoids it. `make ring` fails if the warning returns.

The Verilog view carries the kit's pin names, with force as the escaped identifier `\force` because force is a Verilog keyword. Its body joins pad and core for simulation only. The cell has no Liberty view, so OpenROAD warns ORD-2011 and times no path through the cell. FORCE and GATE_N are therefore untimed at the cell, and the self-test controller already treats gate_n as asynchronous. The kit's supply pads have no signal pins, so mark their instances `(* keep *)` in your chip top, or synthesis drops them.

### Bond pad

The ring script places bondpad_70x70 only on instances whose names match sg13g2_IOPad* (place_bondpad -bond bondpad_70x70 sg13g2_IOPad* -offset {5.0 -70.0}). Name every Haclamp instance with that prefix, as the example does (sg13g2_IOPad_analog_a, sg13g2_IOPad_analog_b). The bond pad then lies outboard of the cell's outer edge over x 5 to 75 um, on the pad net. A Haclamp with any other name gets no bond pad, the I/O placer later puts a die-edge pin on its pad net, and global routing stops with RSZ-0074. If you must keep other names, call the same place_bondpad for those instances from POST_FLOORPLAN_TCL, which runs after the ring script.

### Supply rails

| Cell pin | Ring net | Joined by |
|---|---|---|
| iovdd | IOVDD | The ring script's global connection ^iovdd$ |
| iovss | IOVSS | The ring script's global connection ^iovss$ |
| iovss_clamp | IOVSS | Abutment only |
| vdd | VDD | The ring script's global connection ^vdd$ |
| vss | VSS | The ring script's global connection ^vss$ |

No connection pattern of the platform matches iovss_clamp. The ring script's connect_by_abutment puts it on IOVSS, because its rail touches the neighbour's iovss pin, which the kit's LEF draws as one pin over both wide iovss rails. The neighbour can be a filler, a pad or a corner. You add nothing for it, but do not give iovss_clamp a net of its own in your netlist or your connection rules.

The cell's side strips carry the kit's five FEOL guard bands at the kit's heights (n-well bands at 5.38 to 61.62, 147.73 to 149.27 and 166.23 to 167.77 um, P+ bands at 64.82 to 140.35 and 156.67 to 157.33 um), each tied to the rail the kit ties it to, so the ring's guard bands run on through the cell. The narrow P+ band at 157 um is left open in the cell, as in the kit's fillers, and takes the core vss from the next kit pad cell. The abutment rows in `signoff/blocks.toml` hold each band one net across every joint, beside a filler and beside sg13g2_IOPadAnalog. Beside any kit pad cell that ties vss to its P+ band, as the analog pad does, vss and iovss meet through the substrate, and a chip-level LVS will report them as one net there.

The flow's database only records iovss_clamp on IOVSS. In metal the second wide iovss rail (y 34.5 to 60 um) runs around the whole ring through every kit cell and corner, and meets the outer iovss rail only inside sg13g2_IOPadIn, sg13g2_IOPadIOVss and sg13g2_IOPadVss, through their Metal1 to Metal3. The fillers, the corner, sg13g2_IOPadIOVdd, sg13g2_IOPadVdd and the output, tristate, bidirectional and analog pads leave the gap open. In the example ring the rails meet in six cells (three sg13g2_IOPadIn, two sg13g2_IOPadIOVss and one sg13g2_IOPadVss), and `make ring` fails on a ring with none. A chip-level LVS (not run here) will find VSS_CLAMP and VSS as one net when the ring holds such a cell, and as two nets, which it reports against your netlist, when it does not. The clamp current returns along the second rail to the nearest such cell, so place one close to each Haclamp, best the sg13g2_IOPadIOVss that brings in the ring's ground. Keep the ring's resistance from the cell to the supply pads small beside the cell's own 0.03 ohm of clamp buses, because peak VDD rises by 1 V per ohm at 1 A.

### Example ring

The example's die is 1200 x 1200 um, and the ring takes 320 um from each edge (70 um seal ring offset, the 70 um bond pad and the 180 um cell).

| Side | Orientation | Pads, in row order |
|---|---|---|
| South | R0 | sg13g2_IOPad_analog_a (Haclamp, FORCE from the controller, GATE_N back to it), sg13g2_IOPadIn for clk, rst_n and start, sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss |
| East | R90 | sg13g2_IOPad_analog_b (Haclamp, FORCE tied low), sg13g2_IOPadIOVdd, sg13g2_IOPadIOVss, sg13g2_IOPadVdd |
| North | MX | sg13g2_IOPadOut4mA for busy, done and pass |
| West | MXR90 | sg13g2_IOPadOut4mA for stuck_off, stuck_on and slow_release, sg13g2_IOPadVss |

### Core side

Connect CORE to your analog input with the shortest route you can, since every fF of CORE wiring adds to the pad's load through the transmission gate. Drive FORCE from core logic on VDDC and VSSC and read GATE_N into core logic on the same supplies. Hold FORCE low when you do not run the self-test. A FORCE at 1 while VDD ramps up makes one force window during the ramp. While FORCE is held high after its window, two weak keepers in the level shifter draw current from VDD: 1.03 uA at slow, 1.85 uA at typical, 1.70 uA at slow_cold and 3.10 uA at fast (`standby`, force_high_vdd_current_ua, extracted leaves). A force draws 114 to 141 mA for its window behind a 10 ohm feed, where VDD sags by up to 1.41 V, and at most 385 mA from a stiff supply (force_on, extracted whole cell). The current starts and stops as a step at the window's ends, so budget your pad supply's decoupling for a step of that size and run the self-test while the front end is idle. An ESD pulse that arrives during a force trips the clamp fully on and latches it until the force pulse ends. From a stiff supply the clamp then draws more than the bound for the rest of the window, 0.59 A at slow in a hand run of the `force_pulse` deck extended to 550 ns (schematic).

You may power VDD while VDDC is off, in either order. With VDDC at 0 V the level shifter's keepers pull FORCE_HV low, also when VDDC falls while FORCE is high, and VDD then draws at most 0.020 uA at the slow corner and 0.0004 uA at typical over the four power sequences of `core_off` (extracted whole cell).

## Plots

The plots are drawn by `python3 doc/plots.py` from the base variant's whole-cell sign-off run, and the layout by `python3 layout/picture.py build/gds/base/haclamp.gds doc/layout.png --cell haclamp`.

![1 A pulse into VDD](vdd_pulse.png)

![Pad capacitance against bias](pad_cap.png)

![Whole cell layout](layout.png)
