# Haclamp

Haclamp is a 3.3 V analog I/O pad cell for IHP SG13G2. It protects analog pins, such as sensor inputs and clock references, where a series ESD resistor would cost noise and bandwidth. Two small diodes steer pad charge onto the rails, and an RC-triggered, gate-driven sg13_hv NMOS between VDD and VSS takes the current, holding VDD at or below 5.0 V while 1 A enters the unpowered rail for 100 ns. The only element between the pad and the core is a CMOS transmission gate. Every device is the kit's sg13_hv MOS, rppd, cap_cmim, dantenna or dpantenna, and in the esd variant the kit's ESD diodes diodevdd_4kv and diodevss_4kv take the antenna diodes' place. The cell is 158 x 180 um on the kit's I/O site and drops into the stock flow's pad ring beside the kit's own pad cells, with the flow's bond pad outboard (see Layout).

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

## Results

The binding figures come from the whole-cell configuration, run once for each variant (`signoff run signoff/haclamp_cell.toml` for base, `-D variant=wide`, and `-D variant=esd -D extracted=build/gds/esd/haclamp_extracted.spice`). Each run extracts that variant's whole drawn cell (layout/draw.py) and runs every bench on it at the four corners (typical, slow, fast, slow_cold), with 10 fixed-seed mismatch samples where a row asks for them. The column of extracted leaves comes from `signoff run signoff/haclamp.toml`, which wires the extracted leaf blocks of the base variant with the hand-written top cell, without the top wiring. The pad benches add the bond pad's capacitance in every configuration, and every run includes the clamp bus and pad path resistances counted from the drawing (tb/bus_resistance_VARIANT.spice). Worst is the worst corner's figure, at the corner named. The figures come from the last `.ci/run` of 25 December 2026 on a clean clone. The last line of each whole-cell and models run is SIGNOFF OPEN, and blocks ends SIGNOFF PASS. That run took 29.7 minutes and 154 CPU minutes on 8 cores. Every open item is listed in `signoff/pending`.

| Row | Figure | Limit | Extracted leaves, worst | Base whole cell, worst | Wide whole cell, worst | Esd whole cell, worst | At | Status |
|---|---|---|---|---|---|---|---|---|
| vdd_peak | Peak VDD, 1 A for 100 ns into VDD | at most 5.0 V | 3.32 V | 3.32 V | 3.32 V | 3.32 V | slow | met |
| vdd_peak_typical | Peak VDD at the typical corner alone | at most 5.0 V | 2.91 V | 2.93 V | 2.93 V | 2.95 V | typical | met |
| gate_hold | Lowest GATE above the clamp threshold over the pulse | at least 0 V | 1.67 V | 1.67 V | 1.67 V | 1.67 V | fast | met |
| gate_hold_mismatch | The same over 10 mismatch samples | at least 0 V | 1.99 V | 1.99 V | 1.99 V | 1.99 V | typical | met |
| vdd_peak_stretch | Peak VDD (stretch) | at most 4.5 V | 3.32 V | 3.32 V | 3.32 V | 3.32 V | slow | met |
| pad_peak | Peak pad voltage at 1.00 A into PAD, VDD floating (PS) | at most 7.0 V | 119 V | 119 V | 119 V | 5.79 V | slow | met on esd; missed on the antenna variants, out of reach (pending) |
| pad_peak_ns | Peak pad voltage at 1.00 A out of PAD, VSS grounded, VDD floating (NS) | at most 7.0 V | | 166 V | 166 V | 2.11 V | fast (esd: slow_cold) | met on esd; missed on base and wide (pending) |
| pad_peak_pd | Peak pad voltage at 1.00 A into PAD, VDD grounded, VSS floating (PD) | at most 7.0 V | | 117 V | 117 V | 2.59 V | slow | met on esd; missed on base and wide (pending) |
| pad_peak_nd | Peak pad voltage at 1.00 A out of PAD, VDD grounded, VSS floating (ND) | at most 7.0 V | | 165 V | 165 V | 5.55 V | fast (esd: slow) | met on esd; missed on base and wide (pending) |
| ramp_off | Clamp current above leakage, 100 us ramp to 3.6 V | at most 10 uA | 0.223 uA | 0.232 uA | 0.233 uA | 0.234 uA | slow_cold | met |
| ramp_off_mismatch | The same over 10 mismatch samples | at most 10 uA | 0.131 uA | 0.134 uA | 0.136 uA | 0.136 uA | typical | met |
| step_off | Clamp current above leakage, 300 mV step in 1 ns | at most 100 uA | 36.5 uA | 37.7 uA | 38.5 uA | 39.2 uA | slow | met |
| step_off_mismatch | The same over 10 mismatch samples | at most 100 uA | 36.3 uA | 37.6 uA | 38.4 uA | 39.0 uA | typical | met |
| step_gate_peak | Clamp gate's peak during the step | at most 0.1 V | 7.3 mV | 7.5 mV | 7.5 mV | 7.5 mV | slow | met |
| step_gate_peak_mismatch | The same over 10 mismatch samples | at most 0.1 V | 5.0 mV | 5.3 mV | 5.3 mV | 5.3 mV | typical | met |
| pad_cap | Largest pad capacitance, bias 0 to 3.3 V, VDD 3.3 V, bond pad included | at most 0.8 pF | 0.579 pF | 0.685 pF | 0.698 pF | 0.769 pF | slow | met |
| pad_cap_supply | The same with VDD at the corner's supply | at most 0.8 pF | 0.677 pF | 0.783 pF | 0.796 pF | 0.853 pF | slow | met on base and wide; missed on esd (pending) |
| standby | VDD plus VDDC current, clamp idle | at most 1 uA | 0.00014 uA | 0.00014 uA | 0.00014 uA | 0.00013 uA | typical | met |
| standby_hot | The same at 125 C (stretch) | at most 10 uA | 0.22 uA | 0.22 uA | 0.22 uA | 0.26 uA | fast, 125 C | met |
| core_off_current | VDD current with VDDC at 0 V, worst of four power sequences | at most 1 uA | 0.0004 uA | 0.0004 uA | 0.0004 uA | 0.0004 uA | typical | met |
| core_off_current_corners | The same at every corner | at most 10 uA | 0.020 uA | 0.021 uA | 0.021 uA | 0.056 uA | slow | met |
| force_current | Forced clamp current, VDD fed at 3.3 V through 10 ohm | at least 100 mA | 114 mA | 114 mA | 114 mA | 114 mA | slow | met |
| force_window | Clamp window of the force one-shot, FORCE held high, 10 ohm feed | 150 to 400 ns | 204 to 352 ns | 209 to 358 ns | 209 to 358 ns | 209 to 358 ns | fast, slow | met |
| status_delay | FORCE rising to GATE_N falling | at most 60 ns | 9.5 ns | 10.2 ns | 10.2 ns | 10.2 ns | slow | met |
| force_current_stiff | Largest forced clamp current, VDD fed at the corner supply through 1 ohm | at most 500 mA | 385 mA | 385 mA | 385 mA | 385 mA | fast | met |
| force_window_stiff | Clamp window of the force one-shot, 1 ohm feed | 150 to 400 ns | 206 to 347 ns | 210 to 351 ns | 210 to 351 ns | 210 to 351 ns | fast, slow | met |
| force_release | Highest GATE from 20 ns after a force window to the run's end, either feed | at most 0.2 V | 0.15 mV | 0.15 mV | 0.15 mV | 0.15 mV | slow | met |
| force_pulse_peak | Peak VDD, 1 A for 100 ns on the powered rail 50 ns into a force | at most 5.0 V | 4.83 V | 4.85 V | 4.85 V | 4.85 V | fast | met |
| force_pulse_gate_hold | Lowest GATE above the clamp threshold over that pulse | at least 0 V | 2.07 V | 2.07 V | 2.07 V | 2.07 V | slow_cold | met |
| force_pulse_ripple | Peak-to-peak VDD over that pulse's flat top | at most 0.5 V | 0.05 mV | 0.05 mV | 0.05 mV | 0.05 mV | fast | met |
| force_loss_off | FORCE rising to the clamp off for good, with VDDC lost 40 ns into the window | at most 400 ns | 364 ns | 369 ns | 369 ns | 369 ns | slow | met |
| force_loss_current | VDD current 9 to 10 us after FORCE rose, VDDC lost | at most 1 uA | 0.014 uA | 0.015 uA | 0.015 uA | 0.008 uA | typical | met |
| force_loss_current_corners | The same at every corner | at most 10 uA | 0.13 uA | 0.28 uA | 0.28 uA | 0.31 uA | slow | met |
| pulse_current | Plateau current of the VDD pulse | at least 1.0 A | 1.03 A | 1.03 A | 1.03 A | 1.03 A | slow | met |
| pad_current | Flat-top current of the pad pulse at its higher amplitude (300 V on base and wide, 62 V on esd) | at least 1.0 A | 1.82 A | 1.82 A | 1.82 A | 1.12 A | slow | met |
| bus_drop | Drop across both clamp buses against the counted resistance times the plateau current | at most 2% | 0.21% | 0.21% | 0.20% | 0.21% | slow | met |
| latchup_tie_distance | Farthest point of any N+ area outside a well from a substrate tie | at most 20 um | | 12.1 um | 12.1 um | 12.1 um | layout | met |
| wide_line_spacing | Wide-line spacing violations, Metal1 to Metal5 and TopMetal2 | 0 | | 0 | 0 | 0 | layout | met |
| guard_ring_spacing | Drawn spacing from every N+ area on PAD to the nearest n-well | at least 5 um | | 6.0 um | 12.0 um | 2.88 um | layout | met on base and wide; missed on esd, inside the kit's diodevss_4kv (pending) |
| guard_ring_variant | The same less the variant's floor (5 um base and esd, 12 um wide) | at least 0 um | | 1.0 um | 0.0 um | -2.12 um | layout | met on base and wide; missed on esd (pending) |
| pad_rings_closed | N+ areas on PAD without a closed P+ ring and a closed n-well ring | 0 | | 0 | 0 | 0 | layout | met |
| pad_path_current_density | Largest current density in the pad paths and clamp buses, each path at the current of the stress that loads it most | at most 1.5e7 A/cm2 | | 9.39e8 | 9.39e8 | 1.36e7 | layout | met on esd; missed on base and wide in the transmission gate's drain wiring (pending) |
| pad_path_cut_current | Largest current per cut on those paths, as a share of the cut rule | at most 1.0 | | 35.3 | 35.3 | 0.855 | layout | met on esd; missed on base and wide (pending) |
| pad_diode_share | Share of the pad current in the pad diodes | at least 0.95 | 0.31 | | | | typical | missed (pending) |
| logic_bench | Failed checks of the self-test bench around the pad model (Icarus, RTL) | at most 0 | 0 | | | | RTL | met |
| logic_reset | Outputs unknown after reset (Icarus, RTL) | at most 0 | 0 | | | | RTL | met |
| selftest_pass | Self-test co-simulated in d_cosim with the cell | at least 1 | 1 | | | | all corners | met |
| flow_violations | Routing, DRC and antenna violations of the controller in the stock flow (`make flow`) | 0 | 0 | | | | slow and fast | met |
| flow_setup_slack | Worst setup slack with a 5% derate | at least 0 ns | 14.4 ns | | | | slow | met |
| flow_hold_slack | Worst hold slack with a 5% derate | at least 0 ns | 0.127 ns | | | | fast | met |
| model_agreement | Clamp model against the transistors on peak VDD, 1 A pulse | at most 10% | 1.10% | | | | typical | met (see Clamp model) |
| model_hbm_agreement | The same on a 1 A HBM step with a 2 ns rise | at most 10% | 4.76% | | | | slow | met (see Clamp model) |
| model_rc | Detector RC read by the model's extractor | 0.8 to 1.25 us | 0.81 to 1.24 us | | | | fast, slow | met |

The user's guide with every figure at minimum, typical and maximum is doc/datasheet.md. The rows pulse_current, pad_current, bus_drop, pad_cap_supply, pad_peak_ns, pad_peak_pd, pad_peak_nd, step_gate_peak and its mismatch row, core_off_current and its corner row, force_window, status_delay, the three stiff-feed and release rows of force_on, the three force_pulse rows, force_loss_off, force_loss_current and its corner row, ramp_off_mismatch, the seven layout rows, pad_diode_share, model_rc and model_hbm_agreement are the project's own, added beside the locked rows. pad_diode_share runs in `signoff/haclamp.toml` only, where the leaf blocks are cells of their own, with the pad diodes' two PAD plates declared joined as the whole cell joins them. The extracted transmission gate is finger instances, each with its own PSP junction limit, so it carries about two thirds of the pad current beside the kit's antenna diodes.

The step row reads 38 uA on the extracted cell. The clamp's wiring between its drain and source buses takes displacement current from the 300 mV, 1 ns edge, 388 to 394 uA for about 1 ns (clamp_excess_peak_ua, base), which leaves through VSS_CLAMP and averages to 38 uA over the 10 ns window. The clamp gate rises by at most 7.5 mV, so the channel stays off.

The whole-cell runs also print these figures (base variant, extracted, all four corners, from the same runs):

| Figure | Typical | Slow | Fast | Slow_cold |
|---|---|---|---|---|
| Plateau current of the VDD pulse (pulse_current_a) | 1.04 A | 1.03 A | 1.05 A | 1.04 A |
| Drop across both clamp buses (bus_drop_v) | 0.034 V | 0.045 V | 0.026 V | 0.026 V |
| Pad capacitance at 0 V and 3.3 V bias, VDD 3.3 V (cap_0v_pf, cap_3v3_pf) | 0.637, 0.657 pF | 0.660, 0.685 pF | 0.620, 0.638 pF | 0.620, 0.638 pF |
| The same with VDD at the corner's supply (cap_supply_0v_pf, cap_supply_3v3_pf) | 0.637, 0.657 pF | 0.664, 0.783 pF | 0.617, 0.617 pF | 0.623, 0.673 pF |
| The same on esd (cap_supply_0v_pf, cap_supply_3v3_pf) | 0.730, 0.746 pF | 0.755, 0.853 pF | 0.712, 0.712 pF | 0.717, 0.760 pF |
| Largest transmission gate on-resistance, 0 to 3.3 V (tgate_ron_max_ohm) | 486 ohm | 779 ohm | 345 ohm | 548 ohm |
| Core peak at 1.00 A into the pad (core_peak_v), base and esd | 88 V, 4.50 V | 82 V, 4.78 V | 89 V, 4.29 V | 84 V, 4.48 V |
| Largest gate-oxide voltage of the transmission gate at 1.00 A (oxide_peak_v), base and esd | 111 V, 5.05 V | 118 V, 5.53 V | 112 V, 4.73 V | 118 V, 5.13 V |
| Raw peak of the step's clamp excess (clamp_excess_peak_ua) | 391 uA | 394 uA | 388 uA | 389 uA |
| VDD sag of the forced clamp, 10 ohm feed (vdd_sag_v) | 1.28 V | 1.14 V | 1.41 V | 1.23 V |
| Forced clamp gate, 10 ohm feed (gate_sample_v) | 1.20 V | 1.29 V | 1.12 V | 1.24 V |
| Forced clamp gate, 1 ohm feed at the corner supply (stiff_gate_v) | 1.48 V | 1.48 V | 1.46 V | 1.41 V |

The pad capacitance of the whole cell includes the bond pad's 98.8 fF (tb/bondpad.spice) and 110 fF of pad-path wiring to VSS, VDD and CORE in the extracted netlist (base); the wide variant's larger rings and gate add 13 fF, leaving 4 fF to the row at slow. The kit's guard bands in the side strips added about 5 fF in every variant. On esd the three diodevdd_4kv, forward-biased by 0.3 V at slow with a 3.3 V pad on a 3.0 V supply, and the six ESD PCells' own metal take pad_cap_supply to 0.853 pF, which stands in `signoff/pending` after two recorded attempts.

The pad rows are met on the esd variant and out of reach on the antenna variants. Each part of a kit antenna diode has a fixed product of series resistance and capacitance (58 to 205 ps), so a P+ diode within its capacitance share has at least about 80 ohm even if it were all perimeter. The kit's ESD diodes are fitted for forward current (about 4.1 ohm for a diodevdd_4kv), and three of each hold the pad at 5.79 V at 1 A in PS and 5.55 V in ND, the worst modes, at slow. Each pad bench feeds two amplitudes through 50 ohm and the counted pad path (140 and 300 V on base and wide, 50 and 62 V on esd, so that they bracket 1 A), with the bond pad's capacitance at the pad, and interpolates the pad voltage linearly in delivered current to 1.00 A. On base and wide the pad reaches 111 to 166 V over the four modes, and the transmission gate's oxide sees nearly the whole pad voltage. Four diode geometries within the capacitance row were tried on base, and `doc/failures.md` records them and the present one (ten 0.78 x 32 um P+ stripes and a 30 x 8 um N+ diode, each 0.23 pF) with their figures at 1 A.

The locked pad_peak rows name three record files under out_of_reach (doc/attempts/pad_peak_square.md, pad_peak_striped.md and pad_peak_split.md), each with its geometry, its pad voltage at 1 A and its pad capacitance. signoff prints the row as unmet and recorded as out of reach on base and wide, and it stays in `signoff/pending` with its best figure.

The crossings outside CI (`make crossings`) run every bench at slow and cold, fast and hot at 3.0 V with a 0.4 V release step, and ss against bcs and ff against wcs passives, on the extracted leaves. Their figures and misses are in `crossings/results.md`. They were last run on the present driver and miss only pad_peak and pad_diode_share, as the corners do. force_release reads at most 0.14 mV (fast_hot) and force_pulse_peak at most 4.90 V (fast_wcs: ff, 3.6 V, 125 C, wcs passives) there.

## Running

The project needs the sign-off command `signoff`, ngspice, Icarus Verilog (iverilog and vvp), OpenVAF, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, KLayout's Python module and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To set up and run the main testbench, the 1 A pulse into VDD at the typical corner, run:

```
pip install -r requirements.txt
make
```

To pass the tests, which are the unit tests, the layout build, the whole sign-off run on every configuration in signoff/ and the pad ring example, run:

```
make check
```

`make check` also runs `make ring`, which places two Haclamp cells in the stock flow's pad ring (see Sign-off runs and examples at the end, and the datasheet's Integration section).

## Layout

| View | File, or the target that builds it | Made by | Checked by |
|---|---|---|---|
| Schematic | cells/haclamp.spice, with cells/pads_VARIANT.spice and the leaf cells | written by hand | LVS of every variant in `signoff/haclamp_cell.toml` |
| Layout | build/gds/VARIANT/haclamp.gds, `make layout` | layout/draw.py from the kit's PCells | the kit's DRC and LVS in signoff, and layout/check_rules.py (`layout_rules`) |
| Abstract | build/gds/VARIANT/haclamp.lef, `make layout` | layout/lef.py from the drawn pins and rail stubs | signoff's LEF check (size, site, pins on their own nets, all metal covered), and `make ring` |
| Verilog | build/gds/VARIANT/haclamp.v, `make layout` | layout/lef.py from the LEF's pin table | tests/test_verilog_view.py (Icarus with the self-test controller, and Yosys as a black box), and the synthesis in `make ring` |
| Extracted netlist | build/signoff/haclamp_cell-VARIANT/netlists/haclamp.spice; on esd build/gds/esd/haclamp_extracted.spice, `make layout` | signoff's Magic extraction; on esd layout/extract_own.py | signoff's pex and LVS checks, then every bench of the whole-cell runs |
| Abutment rows | build/gds/base/abut_row.gds and abut_row_pad.gds, `make layout` | layout/row.py from the kit's GDS | the kit's DRC and LVS in `signoff/blocks.toml` |
| Clamp model | model/clamp.va | written by hand, parameters extracted per corner | model_agreement and model_hbm_agreement |

No Liberty view is made, so a timing tool sees the cell's FORCE and GATE_N as untimed pins.

![Whole cell](doc/layout.png)

`make layout` runs layout/draw.py once for each variant. It draws each leaf block from the kit's PCells into build/gds/VARIANT/BLOCK.gds and assembles the whole cell haclamp into build/gds/VARIANT/haclamp.gds, with VARIANT base, wide or esd. For each variant it also writes the cell's LEF (haclamp.lef), the stress paths for the rule script (pad_path.json), two short abutment rows with the kit's cells (abut_row.gds and abut_row_pad.gds), and the counted metal resistances into tb/bus_resistance_VARIANT.spice (generated, committed with its generator). Magic has no extraction device for the kit's ESD diodes, so for the esd variant `make layout` also writes the cell's own extracted netlist, build/gds/esd/haclamp_extracted.spice, and one for the ESD diode block, with layout/extract_own.py. It clears the diffusions, implants, wells and contacts under each ESD device's recognition layer in a copy of the GDS, has signoff extract the wiring of that copy against the schematic without its ESD diodes, and adds the ESD diodes that the kit's KLayout LVS deck finds in the whole GDS, on the nets it reports. signoff checks that this netlist matches the schematic and holds at least half of Magic's capacitance. The inner layers are cleared because Magic has no device there and would read the device's own junctions as wiring beside the kit's diode models; the PCells' metal stays in the extraction. The picture comes from `python3 layout/picture.py build/gds/base/haclamp.gds doc/layout.png --cell haclamp`.

### Pad-ring site

The cell sits on the kit's I/O site sg13g2_ioSite, 180 um high and 158 um wide in every variant, beside the kit's 80 um pad cells in the stock flow's pad ring. The clamp array (two rows of 15 unit fingers, 151 um wide) sets the width; the 80 um of one kit pad would need the clamp folded into more rows with slotted plates and the inner blocks restacked, which was not done. The cell draws no bond pad of its own. The flow places bondpad_70x70 outboard of the outer edge, 5 um in from the cell's left side, over the PAD pin.

layout/rails.py reads every rail rectangle of the kit's filler sg13g2_Filler200 from the kit's LEF, layer by layer, and runs it across the cell on its own layers, so that the two core rails change places between Metal3 and Metal4 as the kit's do. Inside the cell each rail leaves out its metal wherever another net's metal lies within its clearance (1 um on Metal3 to Metal5, 2 um on TopMetal1, 5 um on TopMetal2), keeps the kit's rectangles whole for 2 um at each side edge, drops any piece that no longer reaches an edge through its own layers, and joins its layers with cut arrays at the edges and every 20 um.

| Kit rail | Height (um) | Haclamp net | Counted across the cell (ohm, 27 C) |
|---|---|---|---|
| iovss | 7 to 32.5 | VSS | 0.072 base, 0.073 wide, 0.070 esd (rail_vss) |
| iovss | 34.5 to 60 | VSS_CLAMP | 0.062 base and wide, 0.070 esd (rail_vss_clamp) |
| iovdd | 66 to 91.5 and 93.5 to 119 | VDD | 0.034 (rail_vdd) |
| iovss | 126 to 134 | VSS | 0.25 (rail_vss_inner) |
| vss, vdd | 140 to 158 and 160 to 178, swapped between Metal3 and Metal4 | VSSC, VDDC | 0.12 each (rail_vssc, rail_vddc) |

From the outer edge inwards, the cell holds the pad strip, the P+ diode, the N+ diode and the transmission gate under the outer VSS rail; the clamp under the VSS_CLAMP and lower VDD rails, its sources on the VSS_CLAMP rail's TopMetal1 and its drains on a TopMetal2 plate that is the lower VDD rail; and the detector, driver and both level shifters under the upper VDD rail, the inner VSS rail and the core rails.

| Pin | Edge | Layers | Position (um) |
|---|---|---|---|
| pad (PAD) | outer (y = 0) | Metal2 to TopMetal2 | x 5 to 75, as the kit's pad cells |
| core (CORE) | inner (y = 180) | Metal2, Metal3 | x 152 to 153 |
| force (FORCE) | inner | Metal2, Metal3 | x 113.15 to 114.15 |
| gate_n (GATE_N) | inner | Metal2, Metal3 | x 48.13 to 49.13 |
| iovdd, iovss, iovss_clamp, vdd, vss (VDD, VSS, VSS_CLAMP, VDDC, VSSC) | both sides | the kit's rail layers | as the kit's rails, above |

The kit's pad cells and fillers also run FEOL guard bands across the ring, with their NWell and pSD reaching up to 0.62 um past each cell edge. layout/bands.py draws the same bands in both side strips of the cell, 1.5 um deep, at the heights the kit's pad cells draw at their edges, and ties each one through Metal2 and Via2 into the rail stub of its net beside it, as the kit's pad cells do. The NWell and pSD stop at the cell edge, where the neighbours' overhang meets them, and the ties keep 0.24 um inside it, so the cell passes the kit's DRC alone and beside the kit's cells. The drawing stops with an error if a band does not reach its own rail through the drawn metal, or reaches another net's.

| Band | Height (um) | Layers | Net | Tie in the cell |
|---|---|---|---|---|
| n-well | 5.38 to 61.62 | NWell, N+ tie 6 to 61, Metal1 | VDD (iovdd) | Metal2 up into the iovdd rail at 66 um |
| P+ | 64.82 to 140.35 | pSD, P+ tie 65 to 140.17 under the Substrate marker, Metal1 | VSS (iovss) | Metal2 into the inner iovss rail at 126 um |
| n-well | 147.73 to 149.27 | NWell, N+ tie 148.35 to 148.65, Metal1 | VDD (iovdd) | Metal2 down into the iovdd rail at 119 um |
| P+ | 156.67 to 157.33 | pSD, P+ tie 156.85 to 157.15 under the Substrate marker, Metal1 | open in the cell, the core vss from a neighbouring pad cell | none |
| n-well | 166.23 to 167.77 | NWell, N+ tie 166.85 to 167.15, Metal1 | VDDC (vdd) | Metal2 into the vdd rail |

The kit ties the first n-well band to iovdd in sg13g2_IOPadIOVdd and names it iovdd in the netlist of sg13g2_IOPadAnalog, whose guard ring it is, although that cell leaves it open in metal. The kit's fillers leave every band open in metal. The band at 157 um is the one band the cell leaves open, as the fillers do. The kit's pad cells tie it to the core ground, so in a ring its Metal1 takes vss from the next pad cell. Signoff's extraction takes every P+ tie in the substrate as a substrate contact, so a tie to VSSC in the cell would join VSSC to VSS.

Two abutment rows in signoff/blocks.toml check the joints, both drawn by layout/row.py from the kit's GDS and matched against cells/abut_row.spice.

| Row | Cells, left to right | LVS finds |
|---|---|---|
| abut_row | a kit filler, Haclamp, a filler, Haclamp mirrored, a filler | iovdd, iovss, vdd and vss as four distinct nets, each one net across every joint, and VSS_CLAMP as one net of its own |
| abut_row_pad | a filler, Haclamp, sg13g2_IOPadAnalog, Haclamp, a filler | the same with vss and iovss as one net, and VSS_CLAMP as one net of its own |

Both rows pass the kit's DRC. Every band is one net across every joint, each but the band at 157 um on the rail the table above gives, and no well of the kit's fillers is left floating in either row, as wells were before the cell carried the bands. In abut_row_pad each side of the cell meets both a filler and the analog pad. The analog pad ties the core ground to its P+ band at 157 um, in the substrate that the iovss ties of every cell hold, so vss and iovss are one net in that row. The row's schematic states that tap as a ptap1 from vss to iovss, as the kit's CDL of the pad does, and abut_row holds the four supplies apart. The analog pad does not join the two wide iovss rails, and neither do the kit's fillers, its supply pads (sg13g2_IOPadVdd, sg13g2_IOPadIOVdd), its output pads or its corner. Of the kit's pad cells only sg13g2_IOPadIOVss, sg13g2_IOPadVss and sg13g2_IOPadIn join them, so in a ring VSS_CLAMP meets iovss in metal only at one of those.

### Pad path at 2 A

Every conductor and cut array from the pad strip through each diode and the transmission gate to its rail, and both clamp buses at the cell edges, is sized for 2 A, the top of the HBM sweep. The metal rule is at most 1.5e7 A/cm2 by the kit's metal thicknesses (the kit's parasitic ITF), half the fusing density of an aluminium line under a 100 ns pulse (Short-Time Failure of Metal Interconnect Caused by Current Pulses, IEEE Electron Device Letters, 1993). The cut rule, stated in layout/check_rules.py, applies the same density to each cut's drawn area from the same ITF (about 3.8 mA a contact, 5.4 mA a Via1 to Via4, 26 mA a TopVia1 and 122 mA a TopVia2), which is conservative for tungsten plugs. layout/top.py records each path's conductors and cut arrays with the current the drawing gives them, and layout/check_rules.py measures the drawn widths and counts the drawn cuts from the GDS.

Each path records the current of the stress that loads it most, not a nominal 2 A where the circuit gives it less, and says which. Where a ring or strap hands its current to a rail, the rail's section and every cut array between its layers up to the cell edge belong to the path, each with the share of the current that a finite-difference solve of the drawn rail gives its window (layout/rails.py).

| Path | Route | Stress and current | Counted resistance at 27 C, base, wide, esd |
|---|---|---|---|
| pad_vdd | pad strip, the P+ diode's plate (on esd the three diodevdd_4kv), its tie ring's cuts up to TopMetal1, a TopMetal2 strap into the clamp's plate | PS and PD, 2 A | 0.165, 0.165, 0.196 ohm (rpad_vdd) |
| pad_vss | pad strip, the N+ diode's plate (on esd the three diodevss_4kv), its P+ ring's cuts into the VSS rail's sections and windows up to both edges | NS and ND, 2 A | 0.078, 0.085, 0.080 ohm (rpad_vss) |
| pad_tgate | the gate's pad strap, its drain bars and contacts, its n-well ring's cuts, a TopMetal1 strap under the VSS rail's TopMetal2, then TopMetal2 into the clamp's plate | PS and PD, 0.69 of 2 A on base and wide, about 1% on esd | 0.68, 0.80, 0.73 ohm (rpad_tgate) |
| pad_tgate_vss | the gate's drain bars and contacts, its P+ ring's cuts into the VSS rail up to both edges | NS and ND, 0.61 of 2 A on base and wide, 0.2% on esd | 0.18, 0.22, 0.22 ohm (rpad_tgate_vss) |
| clamp_vdd, clamp_return | the clamp buses to both side edges | the clamp's whole 2 A | 0.019 and 0.014 ohm (rbus_vdd, rbus_return), 0.014 on wide |

With VDD floating, the pad current from the P+ diode reaches the clamp inside net VDD and crosses no port, so pad_pulse puts rpad_vdd in series with its 50 ohm source and reads the pad voltage upstream of it. The shares of the transmission gate come from `pad_split`'s circuit run at 2 A in each mode (extracted leaves, typical, base) and from the esd whole cell's pad benches. On esd the largest current density is 1.36e7 A/cm2, in the Metal2 fingers of a diodevss_4kv at a third of 2 A, and the largest current per cut 0.855 of the rule, on the Via1 of each ESD PCell's PAD fingers (pad_path_current_density and pad_path_cut_current, met). On base and wide the diode and rail sections are within both rules (1.36e7 A/cm2 and 0.80 of the cut rule at most), but the transmission gate's drain junctions, which the kit's MOS model gives no series resistance, take 1.38 A in PS and 1.22 A in NS beside the antenna diodes, and its 0.3 um drain bars and three-contact rows then run at 9.39e8 A/cm2 and 35 times the cut rule. Those two rows stand in `signoff/pending` for base and wide. All figures come from `layout_rules` in the whole-cell runs, on the drawn layout.

### Rings and variants

Every N+ area on PAD, the N+ diode and the transmission gate's NMOS drain, sits in a closed P+ ring at VSS inside a closed n-well ring at VDD, and the transmission gate's PMOS sits in its own closed n-well ring. The parasitic lateral npn between an N+ area on PAD (emitter), the p-well (base, at VSS) and the n-well ring (collector, at VDD) carries ND-mode current, which no kit model and no extraction holds. The kit's rules allow the ring as close as about 2.2 um, so the spacing is a parameter that layout/pad_diodes.py and layout/tgate.py take from one table (layout/rings.py, whose ring helpers all three pad blocks use), with a floor of its own. base and wide differ only in that spacing. esd draws the kit's ESD diodes from its esd PCell in place of the antenna diodes (layout/pad_diodes_esd.py) and keeps base's spacing at the transmission gate.

| Variant | Pad diodes | Ring spacing | Floor | Cell size | Use it for |
|---|---|---|---|---|---|
| base | dantenna N+ and dpantenna P+ | 6.0 um | 5.0 um | 158 x 180 um | The least pad capacitance (0.783 pF at slow at the corner supply), where the pad rows need not hold |
| wide | as base | 12.0 um | 12.0 um | 158 x 180 um | As base, on pins that see ND-mode stress often, for a weaker parasitic npn that no model shows |
| esd | three diodevdd_4kv and three diodevss_4kv | 6.0 um at the transmission gate, 2.88 um inside the kit's diodevss_4kv | 5.0 um | 158 x 180 um | Every pin that must hold the 7.0 V pad rows in all four modes; its pad capacitance at the slow corner supply is 0.853 pF, over the row |

The wide variant doubles the gap, which lowers the gain of the parasitic npn (about as the inverse square of its base width while transport across the p-well limits it). That benefit is not simulated, because no kit model or extraction holds the npn. The wider rings cost width in the outer band, which every variant fits. The kit's diodevss_4kv draws its own n-well ring 2.88 um from its N+ emitters at PAD and has no spacing parameter, so guard_ring_spacing reads 2.88 um on esd and stands in `signoff/pending` for that variant: the kit rates its device as it draws it. layout/check_rules.py finds every N+ area connected to PAD from the drawing, measures its distance to the nearest n-well against the floor of the variant it is told, and checks that it lies in a closed P+ ring with contacts on every side and in a closed n-well ring with ties on every side, so a ring with a side missing fails. It also measures LU.b at the farthest point of every N+ area, the wide-line spacing rules, and the pad path at 2 A. The kit's area-scaled antenna diode models do not reward perimeter, so stripes serve the N+ diode only in layout, not in the pad figures.

## Clamp model

model/clamp.va is a Verilog-A model of the whole rail clamp for OpenVAF, built into build/model/clamp.osdi by `make model`. It has three terminals, VDD, VSS and VSS_CLAMP, because the clamp current and the gate charge return through VSS_CLAMP as they do in the cell, so the model sits behind the same return bus resistance as the transistors. The detector, the driver and the rail capacitance return to VSS. It models the clamp for ESD only, with the force path left out. Its equations follow the circuit:

- The detector is a resistor from VDD charging a capacitor, the node RC.
- Stage 1 trips when RC passes a fixed share of VDD. A delay node follows stage 1 through a unit RC, and stage 3 pulls GATE to VDD through the driver resistance once that node passes a turn-on voltage. On a fast edge only the clamp's gate-drain capacitance lifts GATE until the delay runs out. GATE is pulled to VSS as soon as stage 1 trips.
- GATE carries the clamp's gate-drain capacitance and a gate capacitance that steps from its off value to its inversion value at the inversion voltage.
- The clamp current comes from a 14-point table of drain current against drain voltage with the gate at the drain, from 0.1 mA to 2 A, interpolated piecewise linearly in log current with rounded corners. With the gate below the drain the device is in saturation, so the table is read at the gate voltage, raised by a DIBL share of the drain voltage above it and by a drain shift that impact ionisation adds above about 3 V. The current carries a factor tanh(VDS/2Vt), so it is zero at zero drain voltage.
- The rail capacitance is that of every block on the rail but the detector, part of it direct and part behind a resistance, because much of it is the driver's own nodes, which its stages charge through their devices.

The clamp_model bench (model/clamp_model.py, a command bench in signoff/haclamp.toml that lists the seven leaves) takes every parameter from runs of the extracted leaf blocks at the corner in hand. model/extract.py holds the extraction, and tests/test_extract.py and tests/test_hbm.py its tests.

| Block run | Parameters |
|---|---|
| Detector, supply step through 1 ohm | r_det from the charging current, c_det from the time constant |
| Driver, RC swept at the corner supply, then finely across GATE's fall from 90% to 10% | trip_fraction, trip_width |
| Driver loaded by the clamp with its drain on the supply, RC at VSS, supply edges of 0.35 and 1.4 ns | tau_delay, r_drive and v_turn_on, fitted with the model's own gate equations until GATE reaches 1.5 V |
| Clamp with the gate at the drain, 0.3 to 0.95 V by voltage and 20 mA to 2 A by current | v01 to v14 at i01 to i14 |
| Clamp with the drain on the supply, gate swept; drain swept from 3 to 7 V at the gate voltage for 0.1 A | dibl; the drain shift x1 to x9 |
| Clamp gate ramp with the drain on the supply, and drain ramp with the gate at VSS | c_gate_off, c_gate_on, v_inversion, net of the clamp's own gate-drain part |
| Every block on the rail but the detector, supply edges of 0.1, 0.5 and 2 ns with RC and GATE held at VSS | c_rail, c_rail_slow, r_rail_slow; c_gd from the current into GATE |

The same bench then runs the transistor cell (the extracted leaves wired by cells/haclamp.spice) and the model on two stimuli and prints the error on peak VDD of each as a magnitude: the 1 A, 100 ns pulse of tb/vdd_pulse.sp, and a 1 A HBM step with a 2 ns rise (100 pF charged to 1541 V, discharged through 1.5 kohm and 1.49 uH into VDD through both clamp buses). It prints the overshoot of both above their plateau too. The bench takes about a minute a corner on one core. The figures below come from the clamp_model bench of `signoff run signoff/haclamp.toml`.

| Figure | Typical | Slow | Fast | Slow_cold |
|---|---|---|---|---|
| Peak VDD on the pulse, transistors (cell_vdd_peak_v) | 2.908 V | 3.319 V | 2.627 V | 3.018 V |
| Peak VDD on the pulse, model (model_vdd_peak_v) | 2.940 V | 3.327 V | 2.654 V | 3.003 V |
| Error on the pulse (vdd_peak_error_pct) | 1.10% | 0.24% | 1.07% | 0.49% |
| Overshoot above the pulse's plateau, transistors / model | 0.18 / 0.28 V | 0.06 / 0.16 V | 0.26 / 0.34 V | 0.27 / 0.33 V |
| Peak VDD on the HBM step, transistors (cell_hbm_peak_v) | 5.371 V | 6.056 V | 4.846 V | 5.494 V |
| Peak VDD on the HBM step, model (model_hbm_peak_v) | 5.271 V | 5.767 V | 4.782 V | 5.294 V |
| Error on the HBM step (model_hbm_error_pct) | 1.85% | 4.76% | 1.30% | 3.63% |
| Overshoot above the HBM plateau, transistors / model | 2.84 / 2.80 V | 3.03 / 2.82 V | 2.65 / 2.63 V | 2.95 / 2.81 V |
| Time of the HBM peak, transistors / model | 0.20 / 0.19 ns | 0.21 / 0.21 ns | 0.19 / 0.18 ns | 0.20 / 0.19 ns |
| Detector RC (model_rc_us) | 1.003 us | 1.236 us | 0.807 us | 1.198 us |
| Stage 1 trip (model_trip_fraction) | 0.514 | 0.526 | 0.514 | 0.499 |
| Delay time constant (model_delay_ns) | 0.223 ns | 0.245 ns | 0.191 ns | 0.211 ns |
| Stage 3 turn-on (model_turn_on_v) | 1.43 V | 1.55 V | 1.34 V | 1.50 V |
| Driver resistance (model_drive_ohm) | 66 ohm | 91 ohm | 54 ohm | 67 ohm |
| Rail capacitance, direct and behind its resistance | 1.82 + 0.65 pF, 174 ohm | 1.88 + 0.60 pF, 226 ohm | 1.78 + 0.64 pF, 138 ohm | 1.83 + 0.65 pF, 184 ohm |
| Clamp drain voltage at 1 A (clamp_vds_1a_v) | 2.555 V | 3.052 V | 2.219 V | 2.572 V |
| Clamp drain voltage at 2 A (clamp_vds_2a_v) | 3.93 V | 4.77 V | 3.36 V | 4.04 V |

The HBM step peaks 0.2 ns into the discharge, while the clamp gate is still rising, so the rail capacitance and the first pull of the driver set it, and the clamp's static voltage decides little. On the transistors the 1 A step with a 2 ns rise lifts VDD to 5.37 V at typical and 6.06 V at slow, above the 5.0 V that the specification sets for the 1 A pulse with 5 ns edges. No row covers an HBM step, and the datasheet lists VDD to VSS HBM as not rated.

`make hbm` runs the bench at every corner with HBM steps of 0.1 A up to 2 A on the model alone, at both ends of the standard's 2 to 10 ns rise-time range (1.49 uH and 8.90 uH), and records the worse of the two against the charging voltage and the peak current, failures too, in model/hbm_results.md and doc/hbm.png. The 2 ns rise is the worse at every step. On the model peak VDD passes 5.0 V from the 0.5 A step (771 V) at slow and from the 0.8 A step (1233 V) at typical. These figures are the model's, never a rating of the cell.

## Operation

A fast edge on VDD finds the detector node RC still near VSS, so stage 1 drives high, stage 2 low and stage 3 lifts GATE to VDD. The clamp then conducts until RC charges past the trip point of stage 1. With the trip point near VDD/2 and RC about 1 us, that is about RC ln 2, or 0.7 us, by hand calculation (not a simulated figure), which is several times the 100 ns pulse. A 100 us power-on ramp or a supply step leaves RC within a few tens of millivolts of VDD, and the clamp stays off.

FORCE, a core-supply input, passes through level_up to FORCE_HV. A one-shot in the driver raises its pulse when FORCE_HV rises and ends it 150 to 400 ns later, or earlier if FORCE_HV falls, so a stopped clock or a lost core supply cannot hold the clamp on. During the pulse the stage 3 NMOS is off, and a bounded pull-up drives GATE through a 9 um rppd into a replica of one 10 um clamp finger, so the clamp draws about 300 times the resistor's current: at least 100 mA with VDD fed at 3.3 V through 10 ohm, and at most 500 mA from a stiff supply. GATE_N reports the clamp gate on the core supply and is 1 while the clamp is off.

An ESD pulse that arrives during a force must not meet the bounded gate. During the force pulse the strong NMOS of stage 1 is switched out, so stage 1 trips once VDD rises about 1 V above RC, and a latch holds it tripped until the pulse ends, with stage 3 driving GATE to VDD. Outside a force stage 1 is balanced, with its trip near VDD/2.

| Port | Pin | Level | Direction | Function |
|---|---|---|---|---|
| PAD | pad | 0 to VDD | inout | Bond pad |
| CORE | core | 0 to VDD | inout | Pad signal to the analog core, through the transmission gate |
| VDD | iovdd | 3.0 to 3.6 V | supply | Pad supply, the protected rail |
| VSS | iovss | 0 V | supply | Ground, substrate and guard rings |
| VSS_CLAMP | iovss_clamp | 0 V | supply | Clamp source return, tied to VSS at the pad ring |
| VDDC | vdd | 1.08 to 1.32 V | supply | Core logic supply |
| VSSC | vss | 0 V | supply | Core logic ground |
| FORCE | force | VDDC logic | input | 1 forces the clamp on for one bounded window |
| GATE_N | gate_n | VDDC logic | output | 1 while the clamp gate is low (clamp off) |

The schematics, testbenches and this guide name the ports by function. The top cell's labels, its LEF and its Verilog view carry the pin names, the kit's own pad-cell names, because the stock flow joins pad-cell pins to its nets by name. Benches connect the cell by position, so they are the same for both.

## Self-test controller

rtl/selftest.sv tests the clamp at power-up through FORCE and GATE_N, on the core clock at 50 MHz. A rising edge on start raises FORCE for 4 cycles (80 ns). Two cycles after FORCE falls, the controller reads GATE_N through its two-flop synchroniser, which then holds the value sampled at the end of the force window, and expects 0. It then waits 1 us and expects GATE_N at 1 on 8 consecutive samples. If the release is late, it keeps watching up to a bound of 4 us after FORCE falls. A rising edge on start while a test is under way is ignored, and the test runs on to its own result, which is held until the next rising edge after it. FORCE is low during reset. A start that is still high when reset is released launches one test, as a rising edge does.

| Port | Direction | Function |
|---|---|---|
| clk | input | Core clock, 50 MHz |
| rst_n | input | Active-low reset, asserted asynchronously and released on the clock through two flops |
| start | input | A rising edge starts one test, synchronous to clk |
| gate_n | input | GATE_N of the pad cell, synchronised by two flops |
| force_clamp | output | Drives FORCE of the pad cell |
| busy | output | 1 from the start of a test to its result |
| done | output | 1 while a result is held, until the next start |
| pass, stuck_off, stuck_on, slow_release | output | The result, exactly one of them at 1 while done is 1 |

The times below are taken at the GATE_N pin and counted from the clock edge that drops FORCE. The synchroniser adds two cycles before the controller acts on a sample.

| Result | GATE_N seen by the controller |
|---|---|
| stuck_off | 1 at the edge that drops FORCE, 80 ns after FORCE rose |
| pass | 0 at the end of the force window, then 1 on the 8 samples from 1.00 to 1.14 us |
| slow_release | 0 at the end of the force window, then a later run of 8 samples at 1 that ends by 3.96 us |
| stuck_on | 0 at the end of the force window and no run of 8 samples at 1 by 3.96 us |

`make selftest-bench` runs the controller in Icarus against tb/pad_model.sv, a behavioural pad that follows the driver's force pulse. FORCE reaches FORCE_HV after a level shift. The driver's pulse is FORCE_HV AND NOT the one-shot's delayed copy of FORCE_HV, so the clamp gate ends at the earlier of FORCE_HV falling and the end of the window, 150 to 400 ns after FORCE_HV rises. The self-test's 80 ns force therefore ends the clamp long before the window would. The cases are a good pad (2 ns level shift, GATE_N 7 ns after FORCE), a pad held on by its detector for 900 ns after release, a slow status path (20 ns level shift, GATE_N 70 ns after FORCE), GATE_N stuck at 0 and at 1, releases 2.0, 3.7 and 4.5 us late, start raised again in the force window and in the wait and then held over the result, and a clock stopped 30 ns into the force window for 2 us with one-shots of 150 and 400 ns. A start during a test must leave FORCE raised once, the result at the same time as an undisturbed test, and the result held for 200 cycles. After the clock restarts, the controller must report stuck_off and must not raise FORCE again without a new start. The bench prints `failures = N`. `make selftest-reset` holds reset, asserts it again inside a force window with no clock edge, counts the outputs that are unknown at any sample (`unknown_outputs = N`), and exits non-zero if FORCE is ever high during or after reset. Both targets write into build/logic/.

The planted fault tests/faults/sample_early.patch moves the compare one cycle earlier, where the synchroniser still holds GATE_N from 60 ns after FORCE rose. The slow status case then reads stuck_off, and the bench reports `failures = 1`.

## Files

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit for each block, the top cell haclamp.spice that wires them, and pads_VARIANT.spice, which picks each variant's pad diodes |
| layout/ | The KLayout drawing script of every block, the whole cell on the kit's site with its rails, guard bands, LEF and abutment rows, the own layout rule check and the layout picture |
| rtl/ | The self-test controller in SystemVerilog |
| tb/ | ngspice testbenches, one for each group of rows and one for each leaf block, the bond pad's capacitance, the generated metal resistance include, and the Icarus bench, pad model and reset test of the self-test controller |
| measure/ | Python measurements that the testbenches call after a run |
| model/ | The Verilog-A clamp model, its extractor, the clamp_model bench command and the recorded HBM sweep |
| tests/ | pytest tests of the measurements, the model extraction and the layout rule check, and the planted faults in tests/faults/ |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| crossings/ | The crossing corners, their runner and the recorded results |
| doc/ | The datasheet, its plots and their script, the design review and the record of design failures |
| flow/ | The self-test controller's stock OpenROAD flow (its script, configuration and constraints), and the pad ring example with its chip top, configuration and check |

## Sign-off runs and examples

The three configurations are signoff/haclamp.toml (kind models: every locked row, on the extracted leaf blocks of the base variant wired by the hand-written top), signoff/blocks.toml (kind analog: DRC, LVS and one row on each leaf alone, and the abutment rows with the kit's fillers and analog pad) and signoff/haclamp_cell.toml (kind analog: the binding rows, the layout rules and the planted faults on the extracted whole cell). The whole-cell configuration runs once for each variant, as haclamp_cell-base by default, as haclamp_cell-wide with `signoff run signoff/haclamp_cell.toml -D variant=wide`, and as haclamp_cell-esd with `signoff run signoff/haclamp_cell.toml -D variant=esd -D extracted=build/gds/esd/haclamp_extracted.spice`, which names the esd variant's own extracted netlist (with `-D variant=esd` alone signoff stops at pex and asks for it). `make check` runs all three. It runs the five sign-off runs side by side, each on a share of the cores, writes each one's output to build/logs/ and prints the logs in turn once all have ended. The two logic benches run alone with `signoff sim signoff/haclamp.toml selftest_bench selftest_reset`. A single testbench at another corner can be run with `signoff sim signoff/haclamp.toml BENCH --corner slow`. The clamp_model bench loads build/model/clamp.osdi, so run `make model` (which `make check` does through its sign-off step) and `make layout` before it. `make hbm` runs the longer HBM sweep into model/hbm_results.md. The corners are typical (tt, 3.3 V, 25 C), slow (ss, 3.0 V, 125 C), fast (ff, 3.6 V, -40 C) and slow_cold (ss, 3.0 V, -40 C).

`make flow` takes the self-test controller (rtl/selftest.sv) through the kit's stock OpenROAD flow in build/flow/, with three cores and a fixed seed, in about two minutes. It then times 6_final.odb in openroad once for each corner, with the kit's slow or fast Liberty, the flow's extracted SPEF and a 5% derate, early and late. Inputs and outputs have a fifth of the 20 ns period outside the block. GATE_N changes with no relation to the clock, so the constraints declare the path from gate_n false, and the timing script accepts the synchroniser's first flop as its one unconstrained endpoint. Any other unconstrained endpoint, or a gate_n that reaches more than that flop, counts as a check_setup warning and fails the run. The script prints violations, setup_slack_ns and hold_slack_ns, which the command bench selftest_flow holds to the flow rows. The violations are the router's final DRC count, a fresh DRC and antenna check of the final database, the KLayout rules of the flow's own deck, and slew, capacitance and fanout at both corners. The deck's 13 global density rules are printed apart and left out, because they hold for the chip with its fill, not for a block on its own.

`make ring` places two Haclamp cells of the base variant in a pad ring of the kit's cells around the self-test controller, through the stock flow's synthesis and floorplan stages with the platform's own ring script, in build/ring/. It uses two cores and a fixed seed and takes about 25 s. If build/gds/base holds no views yet, it draws the base variant first (about 20 s more). flow/ring.sv is the chip top, flow/ring.mk the flow configuration and flow/ring.sdc the clock. flow/ring_check.py then reads the placed database, 2_floorplan.odb, in openroad and fails unless each Haclamp has a bondpad_70x70 over its pad pin on the pad's net, and each of its supply pins (iovdd, iovss, iovss_clamp, vdd, vss) is on the net that the kit's cells' pin of the same name is on (IOVDD, IOVSS, IOVSS, VDD, VSS). flow/ring.py also fails if any LEF was read before the site it names (ODB-0186), if both cells have one orientation, or if no kit cell in the ring joins the two wide iovss rails in metal, which it finds from the kit's GDS. It then plants two faults, which must each fail the check: the first cell's iovss_clamp moved to a net of its own in the placed database, and a second pad placement from the same netlist with sg13g2_IOPad_analog_b renamed analog_b, so that the ring script places no bond pad for it. tests/test_ring.py holds that a missing, garbled or empty database fails the check. The datasheet's Integration section explains what the example shows.
