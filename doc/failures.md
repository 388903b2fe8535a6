# Design failures

Each entry names the run that showed the failure, its cause and the fix, and says whether its figures are from the schematic or an extracted layout.

## Clamp fired during the power-on ramp
`ramp` at typical, first cut: the clamp drew 0.17 A at 43 us with VDD near 1.5 V, and the run stopped with a time step too small. With VDDC at 0 neither pull-down of level_up is on, and the latch node OUT sat near VDD/2 on leakage alone. The output buffer fed from OUT tripped at about 1.5 V and sent a fast edge into the one-shot, which fired the clamp.

A block run of the first cut at every corner also showed the pair powering up high from a zero start, because the PMOS gates on OUT coupled it to VDD and the 2:1 pull-up skew worked the wrong way. A buffered variant preset high drew 0.95 mA at fast and 2.1 mA at slow_cold during the ramp, because the buffer switched abruptly once VDD passed about 0.7 V and the one-shot fired on that edge.

Fix: the pair drives FORCE_HV directly, with equal 1 um pull-ups, the leakier 20 um pull-down on FORCE_HV and two 7 x 7 um cap_cmim (FORCE_HV to VSS, OUT_B to VDD). The pair now powers up low at every corner, also from a preset with FORCE_HV 1.5 V above OUT_B. From the high preset FORCE_HV drifts back to about 1.4 to 1.6 V once the preset is released, slowly enough that the one-shot makes no pulse. `ramp` reads at most 0.031 uA of excess (slow).

## Clamp oscillated at the end of the force window
`force_on`, first cut of the one-shot: GATE fell about 29 times and the window stretched to 473 ns. When the clamp lets go, VDD jumps from about 1.4 V back to 3.3 V and lifts the trip point of the delay inverter above the DELAY node, so the pulse restarted. Fix: two series NMOS (xd3a, xd3b) hold DELAY_N low while DELAYED and FORCE_HV are high. One clean fall remains, and the window is 200 to 323 ns over the corners.

## Force bench stopped at the fast corner
`force_on` at fast stopped with a time step too small in the pad diode on the open PAD during the release. Fix: a 0.2 ns step limit, noted in the testbench. A run at reltol 1e-4 moved the figures by under 1 ns and 0.1 mA.

## Transmission gate over its capacitance share
`pad_cap` block run, first cut (NMOS 8 um, PMOS 16 um): the gate added 64.5 fF at PAD at typical and 66.6 fF at fast, over its 0.06 pF share. Fix: NMOS 5 um and PMOS 15 um, sized so that the two on-resistance peaks near 1.4 V and 2.2 V come out about equal. The largest on-resistance rose from 644 to 779 ohm at the slow corner.

## Pad peak voltage, three attempts
The first pad bench fed 57 V through 50 ohm and delivered only about 0.2 A, so its 47 V pad peak was the figure of a smaller stress. The bench then fed 250 V through 50 ohm and printed the delivered current, which was 1.10 to 1.12 A at every corner (`signoff sim signoff/haclamp.toml pad_pulse`, schematic). A project row holds it at 1 A or more.

Each part of a kit antenna diode has a fixed product of series resistance and capacitance, whatever its size: 143 ps for the dpantenna's area part, 58 ps for its perimeter, 205 ps and 31 ps for the dantenna's. Placing diodes in series or in parallel leaves the product unchanged. Within the pad capacitance row the P+ diode has at most about 0.7 pF, so its series resistance is at least 80 ohm even if it were all perimeter, and the narrowest stripe the PCell draws (0.78 um) is still mostly area. No geometry within 0.8 pF comes near 7 V at 1 A in this model. The kit also fits both models for reverse bias and leaves out the forward bipolar action, so real silicon would do better than these figures.

The three geometries below were each run with the whole schematic cell at 200 V and 300 V source amplitude. The pad voltage at 1 A is interpolated between the two runs. The pad capacitance is the largest over 0 to 3.3 V bias at the slow corner.

| Attempt | N+ diode | P+ diode | Pad voltage at 1 A, typical | At slow | Pad capacitance, slow |
|---|---|---|---|---|---|
| 1, square | 19 x 19 um | 20 x 20 um | 186 V | 189 V | 0.684 pF |
| 2, striped | 19 x 19 um | ten 0.78 x 46 um stripes | 174 V | 178 V | 0.680 pF |
| 3, split | 10 x 10 um | 24 x 24 um | 187 V | 189 V | 0.700 pF |

The split moves capacitance from the N+ diode, which sits at 3.3 V reverse bias at the worse end and keeps about 0.6 of its value, to the P+ diode. It gains little, because at these voltages the N+ diode's reverse breakdown (11.6 V) carries part of the pad current too, and a smaller N+ diode loses that path. The striped P+ diode gives both the lowest pad voltage and the most pad capacitance margin, so it is kept.

The P+ diode was later cut from ten stripes to seven of the same size, 0.23 pF at zero bias and 27 C. With VDD at 3.0 V and the pad at 3.3 V the P+ diode is 0.3 V forward, and at 125 C the ten stripes put the extracted whole cell at 0.838 pF with VDD at the corner supply, over the 0.8 pF row. The pad bench now reads the pad voltage at 1.00 A itself, interpolated in delivered current between a 140 V and a 300 V run. The figures below come from `signoff sim signoff/haclamp.toml pad_pulse pad_cap --schematic` (whole schematic cell) and `signoff sim signoff/haclamp_cell.toml pad_pulse pad_cap` (extracted whole cell), both with `--samples 0`. The ten-stripe figures come from the same benches run once on the previous drawing, and they match attempt 2 on the schematic within 1 V.

| P+ diode | Netlist | Pad voltage at 1 A, typical | At slow | Pad capacitance, slow | With VDD at 3.0 V, slow |
|---|---|---|---|---|---|
| ten 0.78 x 46 um stripes | schematic | 174.2 V | 177.4 V | 0.620 pF | 0.758 pF |
| ten 0.78 x 46 um stripes | extracted whole cell | 98.6 V | 105.0 V | 0.700 pF | 0.838 pF |
| seven 0.78 x 46 um stripes, kept | schematic | 200.6 V | 204.6 V | 0.533 pF | 0.609 pF |
| seven 0.78 x 46 um stripes, kept | extracted whole cell | 106.4 V | 113.6 V | 0.621 pF | 0.687 pF |

The three fewer stripes raise the pad voltage at 1 A by 26 to 27 V on the schematic and by 8 to 9 V on the extracted cell, where the transmission gate's junctions carry more of the current. pad_peak stays open with its best figure, 113.6 V at 1.00 A at slow on the extracted whole cell.

## Detector RC over its budget at the slow corner
`block_detector` on the first drawn detector read 1.274 us at the slow corner (extracted, 1.268 us on the schematic), over the 1.25 us budget, because the corner spread of rppd and cap_cmim nearly fills the 0.8 to 1.25 us window. Fix: the rppd segments are 48.5 um in place of 50 um, and the detector now reads 0.81 to 1.24 us (extracted).

## Whole cell shorted VDD to VSS
The first assembly of the whole cell failed LVS with VDD and VSS shorted. The driver's VSS and GATE landings lie under its VDD landing, and the Metal4 riser from VSS ran through the VDD landing's via stack. Fix: both leave the driver sideways on Metal3 and rise in the gap on its left.

## Whole cell DRC on the first assembly
The first assembly also broke three rules. The VDD rail above the clamp merged with the clamp's TopMetal2 plate into a 39 um wide plate (Slt.c.TM2, 30 um without slits), so the rail stays the plate's own 4 um landing strip, and the pad side takes VDD from a separate TopMetal2 line 5.5 um above it. The bond pad sat 6 um from the nearest Activ (Pad.d1R, 11.2 um), so it moved to 12 um. Two Via2 arrays overlapped at the level shifter's FORCE_HV landing, so that landing is now on Metal3, where the top cell adds Via3 only.

## Planted detector fault left the capacitor floating
The first build of the detector capacitor fault (a tenth of the capacitor) ran for over 15 minutes at typical with a singular matrix on a floating Metal5 node. layout/detector.py placed the bottom-plate via stack at a fixed offset for the 36 um capacitor, so a smaller capacitor lost its bottom plate connection. Fix: the stack is placed from the drawn plate's edge, which leaves the 36 um drawing unchanged. The fault now builds a connected detector and fails peak VDD.

## Fault builds deleted each other's files
Two fault builds that ran together both failed to load the kit's PCell library with a missing /tmp/bondpad_code_pre.py. The library writes and deletes fixed file names in the temporary folder while it loads. Fix: layout/kit.py gives it a private temporary folder.

## Driver gate lag on the supply edge
`block_driver` (extracted) reads GATE 0.36 V behind VDD at typical and 0.71 V at slow, 3 ns into a 5 ns edge, against the 0.2 V planned for the driver. GATE is within 0.2 V of the settled supply 4.8 to 5.0 ns after the edge starts. The stage 3 PMOS is not resized, because peak VDD on the extracted whole cell is 3.38 V at worst, 1.6 V inside its row. The item stays listed as `driver_gate_lag`.

## Pad diode share on the extracted leaves
`pad_split` with the extracted leaves reads 0.39 of the pad current in the pad diodes, against 0.70 on the schematic. The extracted transmission gate is 15 finger instances in place of 2, and PSP makes each one's junction current linear above its own IMAX, so the gate's junctions carry more of the pad current. The pad voltage at 1 A falls to 167 V for the same reason. Neither figure is counted as met.

## Benches stopped on the extracted striped diode
With the extracted leaves, `step` at the slow corner stopped with a time step too small in one stripe of the P+ diode just after the 1 ns edge, and `pad_pulse` at slow_cold stopped at the start of its edge in the same diode. Fix: `step` holds its time step to 0.5 ns (the figures moved by under 0.3%), and `pad_pulse` and `pad_split` run at reltol 1e-4 (the figures matched the whole-cell run to four digits).

## Co-simulated clock toggled twice
A first d_cosim probe with an adc_bridge of two thresholds (0.5 and 0.7 V) fed the controller's clock through an unknown state on every edge, and a toggle flop changed state twice per rising edge. Fix: every bridge into the controller has one threshold at half of VDDC.

## Open weaknesses of the one-shot
These were seen in block runs outside CI and are not fixed.

- With a stiff supply the force window falls below 150 ns at fast: 112 ns with a 0.1 ohm feed on the first-cut schematic, 98 ns with a 1 ohm feed in `block_driver` (extracted). The force rows feed VDD through 10 ohm as the specification does, where the window is 205 to 331 ns on the extracted whole cell.
- Below about 1.2 V of VDD at ss and -40 C the delay inverter of the one-shot trips high, because the hv NMOS threshold there is above the PMOS one. A fast FORCE_HV edge at such a supply would make a pulse. The shifter drives FORCE_HV without a buffer to avoid such an edge at power-up.

## Force shifter left high or part-way with the core supply off
`core_off` and `force_loss` on the extracted leaves before the fix (`signoff sim signoff/haclamp.toml`, all four corners): with VDDC at 0 both pull-downs of level_up are off, so nothing set the pair. At the end of the ramp from the high preset FORCE_HV rested at 1.19 to 1.44 V, and VDD drew 87 to 300 uA through the one-shot's input inverter (172 uA at typical). With VDDC dropped while FORCE was high, FORCE_HV_B floated low and xp2 held FORCE_HV at VDD. After VDDC was lost in a force window, VDD still drew 26 to 40 uA 4 to 5 us after FORCE rose.

Fix: two always-on weak keepers in level_up. Four 0.3/30 um NMOS in series, gates at VDD, pull FORCE_HV to VSS and pass 0.85 uA at typical with FORCE_HV at VDD. With that keeper alone, `core_off` on the schematic still left the pair latched high after the drop from FORCE high, with FORCE_HV at VDD and the keeper drawing 0.47 to 1.48 uA for good. A 0.3/30 um PMOS from FORCE_HV_B to VDD, gate at VSS, now lifts FORCE_HV_B once xn1 lets go, and the pair falls low. On the extracted leaves `core_off` reads at most 0.019 uA and `force_loss` at most 0.22 uA, both at slow, and the extracted whole cell reads 0.020 and 0.22 uA. `block_level_up` flips in at most 4.4 ns against both keepers (extracted).

The keepers discharge the one-shot's delay capacitor through FORCE_HV, so the shifter takes several microseconds to settle. `force_loss` now runs to 5 us at its 0.2 ns step and reads the current from 4 to 5 us, where only the tail of the one-shot input inverter's current is left. A second run with 20 ns steps to 20 us would have reached the leakage floor, but it stopped in the pad diode at the clamp release at some corners and with some tolerance settings, so it was dropped. For the same reason `core_off` raises FORCE before VDD ramps in its last case, because a FORCE edge with VDD up drove up to 0.86 A through the 1 ohm feed and stopped the extracted whole cell at the fast corner.

## Ring faults passed in the wide variant
The first run of the wide variant (`signoff run signoff/haclamp_cell.toml -D variant=wide`) failed its faults check. `ring_outer_edge` leaves 10 um in the wide variant, which the 5 um row `guard_ring_spacing` passes, and `ring_from_centre` puts the wide ring 2.5 um from the diode, which the kit DRC passes. Fix: the row `guard_ring_variant` holds the measured spacing to the minimum of the variant built (5 um base, 12 um wide, stated in layout/check_rules.py apart from the drawing script), and `ring_outer_edge` now aims at it and fails it in both variants. `ring_from_centre` was aimed at it too, but in the base variant the ring then lands on the diode, the cell cannot be extracted, and the row gives no value, which is no catch. It stays aimed at the kit DRC, which catches it in the base variant, and its miss in the wide variant is listed in `signoff/pending`.

## Force-loss run stopped at the clamp release
`force_loss` on the extracted whole cell stopped with a time step too small in a different place at each change. With its step held to 0.5 ns in place of 0.2 ns it stopped at typical at the clamp release (353 ns), in the area part of the P+ diode. With the seven-stripe P+ diode and the keepers at 0.2 ns, it stopped at fast at the first time point while PAD and CORE were open. With both pins held low through 100 kohm, as in the ramp and standby benches, it stopped at slow at the clamp release (448 ns) in a diode's internal node, and a 0.1 ns step stopped there too. Fix: the bench keeps 0.2 ns, holds the pins low through the board, and runs at reltol 1e-4, which finished at every corner on the extracted leaves and on both variants' whole cells, at about two and a half minutes a corner. `force_on`, with its step held to 0.5 ns and both pins open, stopped at its first time point at fast on the extracted whole cell in the same run, so it holds the pins the same way and then finished at every corner. `core_off` holds them too, and `core_off` takes the ramp bench's tolerances, because at reltol 1e-4 and abstol 1e-12 it stopped mid-ramp at typical in the P+ diode.

## P+ ring read as open at its corners
The first closed-ring check in layout/check_rules.py, run on build/gds/base/haclamp.gds (drawn layout), found no closed P+ ring around the N+ diode. kit.tap_ring stops each side strip 0.4 um short of the end strips, so that the contacts of touching strips keep Cnt.b, and joins them on Metal1 only. The merged tie Activ is then four strips with no hole. Fix: the script bridges gaps narrower than 0.5 um in the P+ tie Activ before it looks for the ring's hole. A ring with a side left out leaves a gap as long as that side and still fails, and a test holds a 1 um corner gap open.

## Transmission gate's N+ drain on PAD without rings
`python3 layout/check_rules.py build/gds/base/haclamp.gds --cell haclamp --variant base` (drawn layout), with the check applied to every N+ area on PAD, finds four such areas. The N+ diode sits in closed rings at 6.000 um from the nearest n-well (12.000 um in the wide variant). The transmission gate's three NMOS drain strips have neither a closed P+ ring nor a closed n-well ring, and the nearest lies 1.720 um from the PMOS n-well, so the script reads pad_rings_open = 3 and guard_ring_spacing_um = 1.720 in both variants. Open: the gate's NMOS is to sit in a P+ ring at VSS at the ring spacing from any n-well, and its PMOS in an n-well ring at VDD.

## Planted ring fault broke Via1 enclosure
The first draft of tests/faults/ring_side_missing.patch left out only the tap strip of one ring side and kept that side's Metal2 and Via1. `signoff run signoff/blocks.toml` on the patched copy failed DRC in pad_diodes (V1.c1, 436 places), because the Via1 arrays then sat on the narrow corner Metal1 alone. Fix: the fault's loop leaves out the side's strip, Metal2 and Via1 together, and the patched leaves pass DRC, LVS and extraction.

## Ringed transmission gate over its capacitance share in the wide variant
The block_tgate bench on the extracted wide drawing, first ringed layout, through a copy of the blocks configuration trimmed to tgate and pointed at the wide GDS: gate_cap read 61.2 fF at fast, over the 0.06 pF row. The base drawing read 56.8 fF. The PAD landing ran the whole block width (44.8 um wide, 32.8 um base), and each device's CORE line rose on its own to a CORE bar above the rings. In the kit's extraction Metal2 over the substrate costs about 18 aF per um² and 35 aF per um of edge, so the landing alone held about 6 fF in the wide variant.

Fix: the PAD straps leave from the nearer ends of the two drain bars, and the landing spans the two straps only (18.1 um wide, 12.1 um base). The NMOS's source bar runs across on Metal2 to the PMOS's CORE line, so one line rises to a 1 x 1 um CORE landing. gate_cap at fast, the worst corner, is now 55.6 fF (wide) and 52.6 fF (base), both from extracted layout.

## Core-side devices returned on the pad ground
The core-side NMOS sources of both level shifters (level_up's input inverter, level_down's pull-down) sat on VSS. In the kit's pad ring the core ground is a net apart from iovss (Design review of the Haclamp plan, finding 38), so the VDDC devices had no return to their own ground. No bench showed it, because every deck tied both grounds to node 0. Fix: the cell has a port VSSC, and both sources moved to it with their bodies left on VSS. No tie is drawn on VSSC, because extraction joins every substrate tie into one net. `signoff run signoff/blocks.toml` passes DRC and LVS on both blocks with VSSC a net of its own, and force_flip reads at most 4.39 ns and status_fall at most 1.04 ns over the four corners (extracted).

## Pad benches without the bond pad
`pad_cap` on the extracted leaves (`signoff sim signoff/haclamp.toml pad_cap`) read 0.517 pF at typical and 0.617 pF at slow with VDD at the corner supply. No leaf holds the bond pad, and the kit's bondpad model is an empty subcircuit. The pad ring's bondpad_70x70 is 70 x 70 um on Metal2 to TopMetal2, and Metal2, its lowest plate, shields the rest from the substrate. Fix: the pad benches put a fixed 98.8 fF from the bond pad to ground, worked out from the kit's Magic extraction data for Metal2 to substrate (18.180 aF/um2 over 4900 um2 and 34.798 aF/um over 280 um). `pad_cap` now reads 0.616 pF at typical and 0.716 pF at slow with VDD at the corner supply (extracted leaves), against 0.8 pF.

## Pad path metal outside the pad bench
With VDD floating, the current from the P+ diode reaches the clamp inside net VDD and crosses no port, so `pad_pulse` had no place for that metal's resistance. Fix: `pad_pulse` and `pad_split` put the drawing's counted pad path resistance (rpad_vdd) in series with the source as the kit's Rparasitic, and `pad_pulse` reads the pad peak at the bond pad, upstream of it. With a trial 0.1 ohm in place of the counted value, the pad voltage at 1 A moved from 106.34 to 106.44 V at typical (extracted leaves).


## Pad capacitance after the move to the pad-ring site
`signoff sim signoff/haclamp_cell.toml pad_cap --corner slow` on the first drawing on the site (extracted, base) read pad_cap_supply 0.750 pF before the bond pad's 99 fF was added. The rails' Metal3 and Metal4 ran over the pad plates, a VSS rail piece cut off by the P+ diode's stack floated over the plate (33 fF to PAD in the extracted netlist), and the pad strip ran 2 um below the VSS rail. Fix: the rails keep their lower metals 1.5 um off both plates and 4 um back from the strip, rail pieces that reach no side edge through their own layers are dropped, and the N+ diode was cut from 0.34 to 0.25 pF and then to 0.23 pF (30 x 8 um) once the ringed transmission gate added its share. pad_cap_supply is now 0.778 pF (base) and 0.792 pF (wide) at slow with the bond pad.

## Pad diodes on the site, recorded beside the three attempts
With the N+ diode at 30 x 8 um and the P+ diode as ten stripes of 0.78 x 32 um (0.23 pF each at zero bias and 27 C), the bond pad's 99 fF and the counted rpad_vdd in series with the source, `pad_pulse` reads 118.6 V at slow at 1.00 A on the extracted whole cell (both variants) and 131.7 V at slow_cold on the extracted leaves. The row stays out of reach for the reason recorded with the attempts.

## Wide variant wider than the site
`make layout` for the wide variant stopped: the ringed transmission gate (50.8 um wide with 3 um ties) beside the wide diode block (seven 46 um P+ stripes) ran past the rail stubs at the right edge. Fix: the P+ diode is ten stripes of 32 um, the same capacitance, whose plate is still wide enough for 2 A, and the gate's P+ ring is drawn wider than its n-well ties, because the P+ ring lies inside the ring spacing and costs no block width.

## Transmission gate's stack cut the VSS rail through
The first stack from the transmission gate's n-well ring up to a TopMetal2 strap closed a VDD wall on every layer of the outer VSS rail across the gate, and layout/draw.py stopped with the VSS rail cut through at x = 130 um. Fix: the gate's stack stops at TopMetal1 and leaves out the ring's side over the NMOS, so the rail reaches the P+ ring inside; a TopMetal1 strap rises under the VSS rail's TopMetal2, which passes over the gate, and turns to TopMetal2 above it.

## Cut arrays overlapping at ring corners
The first whole cell on the site failed the kit DRC on Via1 to TopVia2 width and space at the corners of the diode rings and the transmission gate's rings, where the stacks over adjacent ring sides overlapped. Fix: the sides are cut into boxes that do not overlap (the left and right sides stop under the top side), and every top-level cut array keeps 0.15 um inside its box, so neighbouring arrays stay 0.3 um apart.

## Whole-cell LVS on the site
The first extraction of the cell on the site matched no clamp gate and one net too few: the GATE channel stopped 0.6 um above the clamp's top gate line, and the FORCE_HV line, drawn at the level shifter's landing height, touched the FORCE_HV_B landing. Fix: the channel runs down into the clamp's topmost Metal2, and the FORCE_HV line runs on the shifter's own track. The level_down ground stack then floated on the core rails' Metal3 and was routed down to the inner VSS rail on Metal2.

## Diode time steps on the site
The first full sign-off on the site stopped with a time step too small in `force_loss` at slow (both variants, in the N+ diode at 459 ns), in `core_off` at fast (wide) and in one mismatch sample of `ramp` at typical, each in a pad diode. At slow the pad, held through 100 kohm, floated near 0.1 V on the P+ diode's leakage at 125 C. Changing reltol, abstol, gmin, the step limit, the integration method, or adding the bond pad's capacitance left the force_loss stop at 459 ns. Fix: the three benches hold PAD and CORE through 1 kohm, a source impedance a board presents. force_loss at slow then reads the clamp off 307 ns after FORCE rose and 0.52 uA from VDD afterwards, where the leakage into the held pad adds about 0.3 uA.

## Balanced stage 1 blind to a pulse on a powered rail
With the forced gate bounded, a 1 A pulse that arrives inside a force window must trip stage 1 so that stage 3 drives GATE to VDD. A balanced stage 1 trips only once VDD is about twice RC, and on a powered rail RC sits at the supply. The same pulse with FORCE held low (the `force_pulse` deck with its FORCE stimulus at 0 V, schematic, typical) still shows it: VDD peaks at 6.76 V and stays near 6.3 V over the flat top with GATE at 1.7 V. Fix: during a force the strong NMOS of stage 1 is switched out by the inverted pulse, so stage 1 trips about 1 V above RC, and `force_pulse` peaks at 4.35 to 4.85 V over the corners (schematic). Outside a force stage 1 stays balanced, for the reason in the next entry.

## Skewed stage 1 on the power-up ramp
The first bounded driver raised stage 1's trip point for good (PMOS 48 um against a 1/1 um NMOS). At VDD below about 0.5 V, where both devices are in weak inversion, the wide PMOS held N1 high, and with its weak NOR pull-ups N2N stayed low, so the force pull-up lifted GATE. `ramp` on the schematic read 26 uA of clamp excess at slow, and 121 and 191 uA at the crossings fast_hot and fast_wcs, against 10 uA. Fix: the force pull-up has a series enable from the inverted pulse, and the raised trip point holds only during a force. `ramp` now reads 0.08 uA at slow and 1.7 and 2.3 uA at fast_hot and fast_wcs (schematic).

## Overshoot when the clamp let go inside a pulse
With strong series pull-ups in the NOR that drives the stage 3 NMOS, GATE fell within a nanosecond whenever N1 dropped during a pulse on the powered rail, and VDD overshot before stage 1 tripped again: `force_pulse` read 5.11 V at fast (schematic). Fix: the NOR's pull-ups are 1/2 um, so GATE falls slowly.

## Driver ringing over a pulse inside a force
Once stage 1 tripped, the full clamp pulled VDD back under the raised trip point, stage 1 let go, and the loop through stage 3 rang at about 400 MHz over the flat top: VDD swung 3.13 to 4.60 V at typical and 4.22 to 4.83 V at fast (schematic). `gate_hold` still passed on the lowest gate. Fix: a latch of two 2 um PMOS holds N1 high once it trips, enabled only while the force pulse lasts. `force_pulse` now prints a flat-top ripple under 0.1 mV at every corner (schematic), held by the row `force_pulse_ripple`.

## Force benches with the pad held through 100 kohm
`force_on` with both feeds stopped in the N+ diode at typical during the window on the schematic, with PAD and CORE held through 100 kohm. Fix: both pins are held through 1 kohm, as in the other benches.

## Force loss read before the shifter settled
With the bounded force VDD sags less during the window, so FORCE_HV, held by the pair with VDDC gone, starts its decay from about 3 V at the release instead of 1.4 V. At 4 us the keeper had pulled it only to 0.87 V at slow, and `force_loss` read 17.6 uA through the one-shot's input inverter, against 1 uA (schematic). Fix: `force_loss` runs to 10 us and reads the current from 9 to 10 us, when FORCE_HV is at 0.38 V at slow and the current 0.057 uA (schematic).

## Time steps on the extracted cell with two force cells
The first full sign-off with the bounded driver stopped `force_on` at fast on the extracted base cell with a time step too small in a P+ pad diode 2.7 ns after FORCE rose, and `core_off` at typical on the wide cell 5.9 us after VDDC dropped with FORCE high, with nothing switching at either time. Holding the step, tighter reltol or a changed gmin each moved the stop to another corner or variant. Fix: `force_on` holds its step to 0.2 ns, `core_off` runs at reltol 1e-4, and both set a charge tolerance of 1e-12 C. Both benches then run at every corner on both variants (extracted whole cell).

## Detector fault hidden by the larger stage 1
The planted fault detector_cap_tenth, a detector capacitor at a tenth of its area, no longer fails vdd_peak. Stage 1 of the bounded driver has about 36 um2 of gate on RC (its 48 um PMOS, the switched NMOS and the long weak NMOS), which stretches the faulty detector's time constant to about 170 ns, so the clamp holds over the whole 100 ns pulse and peak VDD stays at 3.0 to 3.4 V; at slow the fault run stopped with a time step too small at 120 ns. The fault stays in and is listed in `signoff/pending`. A new fault, force_resistor_short, plants the force resistor at a tenth of its length, and force_current_stiff catches it at fast (602 mA against 500 mA, extracted whole cell).

## Model trip extraction on the bounded driver
With the bounded driver the clamp_model bench stopped before any figure: between stage 2's two trips both stage 3 devices are off and the force pull-up holds GATE part way, so the fine sweep of ±10 mV about GATE's half-supply point found no crossing. Fix: the fine sweep spans GATE's whole fall from 90% to 10% of the supply.

## Model rail on a 20 ns ramp
The first HBM agreement figure came out at 5.61% at typical (schematic) only by chance. The rail capacitance was read on a 20 ns supply ramp, where GATE rose to 0.78 V and the clamp's channel current counted as 16.7 pF of rail. Read on a 0.1 ns edge with GATE held, the rail is 0.68 pF, and the model then overshot the transistors on the HBM step, 6.0 V against 4.90 V at typical, because the kit's clamp device draws about twice its table current above 4 V of drain through impact ionisation. A drain shift table from 3 to 7 V brought the HBM error to 2.0% but left the pulse at 7.2%. Fix: the rail capacitance has a second part behind a resistance, fitted on 0.1, 0.5 and 2 ns edges, and both rows are met at every corner (clamp_model, schematic and extracted leaves).

## Flow timing with gate_n declared asynchronous
Once the constraints made the path from gate_n false, the synchroniser's first flop became an unconstrained endpoint, and the flow's timing check, which counts every check_setup line as a warning, failed the run. Fix: flow/run.py traces each port listed in asynchronous_inputs through buffers and inverters and accepts exactly one unconstrained flop behind it. Any other unconstrained endpoint, or a port that reaches more than one pin, still counts as a warning. Against the built database, the committed constraints gave 0 warnings, and three broken copies (the false path removed, the list removed, start added to the list) each gave 1.

## N+ diode off PAD in the models configuration
The pad_diodes leaf draws two PAD plates that only the whole cell's pad strip joins, and only signoff/blocks.toml declared them joined. In signoff/haclamp.toml the extracted leaf therefore left the N+ diode on a net of its own, and the extracted-leaves figures were those of a cell without it (pad_cap 0.424 pF and pad_peak 122 V at typical, pad_diode_share 0.23). Fix: signoff/haclamp.toml declares PAD joined for the leaf, and the pad_netlist bench fails unless both diodes sit on PAD in the netlist the pad benches run. The leaves then read 0.579 pF (slow), 111 V (typical) and 0.31.

## Ramp preset on one node of the shifter
The ramp bench's high preset pushed 1 uA into FORCE_HV alone, and the keepers held FORCE_HV_B at 1.07 V while FORCE_HV reached 1.56 V, so the pair never latched high and both cases ran from the low state. Fix: each preset also pulls the other node down, through a sink that fades to zero near 0 V. A plain 1 uA sink drove the node to -0.4 V and stopped `core_off` at slow_cold with a time step too small in the N+ diode 3 us into the ramp. Both benches print both nodes at the end of the preset and of the ramp; at 29 us the high preset holds FORCE_HV at 0.91 to 1.07 V and FORCE_HV_B within 2 mV of 0 at every corner (extracted leaves).

## Poly resistor under thick oxide in the kit's LVS deck
The first esd whole cell failed LVS because the kit's KLayout deck, which signoff uses where a cell holds ESD devices, drops a poly resistor that lies under ThickGateOx, and the driver's force resistor (rppd 2 x 9 um) lay inside the NMOS row's thick oxide. Magic had extracted it there. Fix: the driver's thick oxide is opened across the resistor, which changes only that layer in every variant.

## Bent resistors in the own extracted netlist
Magic writes a bent rppd as one straight length along its centre line with no bends (992 um for the detector's 20 segments of 48.5 um), which simulates 0.9% high, and the kit's deck writes the bends with a segment length at least w too long. Fix: layout/extract_own.py takes the bends from the kit's deck and the segment length from Magic's, less ps + 2 w for each bend, which gives the PCell's 48.5 um and 35 um back exactly.

## Pad path currents rounded to zero
With the gate's share of the esd variant's pad current at 4 mA, the drawing script rounded the smallest rail windows' currents to four decimals, wrote 0.0 A, and the rule script refused the file. Fix: currents keep four significant figures.

## Transmission gate at its model share of the pad current
Counted at the share the kit's models give it beside the antenna diodes (0.69 of 2 A in PS and PD, 0.61 in NS and ND, from pad_split's circuit run at 2 A in each mode on the extracted leaves at typical), the transmission gate's drain bars, contacts and Via1 run at 9.39e8 A/cm2 and 35 times the cut rule on base and wide. The gate's wiring carries about 1% of 2 A within the rules, and no drawing of a signal switch carries 1.4 A. The share is an effect of the kit's MOS model, whose drain junctions have no series resistance beside antenna diodes whose series resistance is hundreds of ohms. No fix: both rows stand in `signoff/pending` for base and wide. Beside the kit's ESD diodes the same circuit gives the gate at most 0.9% (PS) and 0.15% (NS) at typical, slow and fast, and both rows are met on esd.

## Own Magic run for the esd netlist
The first own netlist of the esd variant came from a Magic script of the project's own, with coupling capacitance turned on. It put 16.7 pF between PAD and VDD on the esd block and 2.18 pF on the transmission gate alone, where signoff's extraction of the same gate gives 4 fF, so the script's coupling settings were wrong, and the esd pad benches would have run on a pad with tens of picofarads. Fix: layout/extract_own.py has signoff extract the wiring of a copy of the GDS with the ESD devices' inner layers cleared, against the schematic without its ESD diodes, and only adds the ESD diodes from the kit's deck.

## Pad capacitance of the esd variant
On its first extracted netlist the esd variant read pad_cap 0.800 pF and pad_cap_supply 0.885 pF at slow against 0.8 pF, where the schematic gave 0.470 and 0.555 pF. The six PCells' own metal give about 150 fF at PAD (25.7 fF a diodevdd_4kv, 24 fF a diodevss_4kv, each extracted alone), the block's columns, plates and bars about 83 fF more, and the rails over the block about 70 fF.
Second attempt: the PAD columns stop on Metal5 just above the middle fingers, the VDD plates, VSS stacks and rails keep 2.5 to 3 um from the columns, the strip is only as high as the pin along it and the VSS bar narrows under the columns. PAD's wiring fell from 304 to 268 fF, pad_cap to 0.764 pF and pad_cap_supply to 0.849 pF at slow (extracted whole cell, own netlist), so pad_cap is met and pad_cap_supply stands in `signoff/pending`. Of the 268 fF, about 186 fF lie in the PCells' own metal, the transmission gate's PAD metal and the kit pin, which no drawing of this block changes.

## Time steps with the N+ diode on PAD and the ESD diodes
The first CI run with the esd variant and the joined pad plates stopped five runs: `core_off` at fast on esd (a diodevdd_4kv, 2.4 us after VDDC dropped with FORCE high), one mismatch sample of `ramp` on base (the P+ pad diode, 14 us after the high preset let go), `step` at slow on the extracted leaves (the N+ diode, 3 ns into the step), and the operating point of `force_on` at fast on the extracted leaves and on the wide cell with the planted short force resistor, which then went uncaught. Fix: core_off's drop cases hold the step to 100 ns, ramp and step take the 1e-12 C charge tolerance that core_off and force_on use, and force_on allows 1000 operating point iterations; with 1000 also for source stepping the clean wide cell's operating point failed instead. Each fixed deck was rerun on the failing case and at every corner on the extracted leaves.

## CI time with three variants
The first CI run with the esd variant took 39.5 minutes and 196 CPU minutes, against 40 and 200. `force_loss`, held to a 0.2 ns step over 10 us, took 14.5 CPU minutes in each of the four runs. Fix: it is held to 1 ns, with the 1e-12 C charge tolerance, which moved its figures by at most 1.2 ns and 1%, and fault runs build only the variant they test.

## Planted force resistor short at fast on base
In the CI run after the time-step fixes, the planted short of the force resistor went uncaught on base: its `force_on` run at fast stopped at the operating point (gmin and source stepping both failed), so force_current_stiff gave no value there, and fast is the one corner where the faulty cell passes 500 mA. 100 gmin steps of spice3's kind found it there, but in the next CI run, after the pin names and guard bands changed the extracted netlists, they failed on the unfaulted wide and esd cells at fast, while ngspice's own dynamic gmin and source stepping now found all 24 operating points (three variants, four corners, with and without the fault). The same run stopped one mismatch sample of `ramp` on base (45 us into the high case) and `core_off` at typical on wide (1.6 us in), each with a time step too small in a P+ pad diode. A rerun inside the deck with a smaller step limit passed, but the stopped run's error stays in the log, and signoff rightly fails such a run, so the decks do not rerun. Fix: the whole-cell transient benches use ngspice's KLU solver, with which the three stopped cases and the slowest ones below run through with the same figures to four or more digits, and `force_on` keeps 1000 iterations without the spice3 gmin steps. `force_on` and `force_loss` keep the default solver, because with KLU their operating points failed at fast (`force_on` on esd and on the models configuration, `force_loss` on wide), while the default solver found them all (slow_cold on esd then takes 9 minutes in `force_on`). The benches that start from an unpowered cell or with uic, and `step` and `force_pulse`, ran every corner and variant with KLU. `pad_cap` and `standby` keep the default solver too: in a CI run with KLU everywhere, `pad_cap`'s AC sweep on wide took over 8 minutes at fast and `standby` at 125 C over 10 minutes, several times their earlier run times. ngspice runs no noise analysis with KLU, so `tgate_noise` keeps it too.

## Slow corner runs on esd
`force_on` at slow_cold took 11.4 minutes on the esd cell and 1 to 2 minutes at the other corners, and `step` and `force_pulse` at slow_cold 4 to 7 minutes against under one. The operating point there needed spice3's true gmin stepping, after which the default sparse solver's pivot order made every factorization about 50 times slower (170 of 202 s of a `step` run in factoring). Fix: KLU, with which that `step` run takes 9 s and that `force_on` run 67 s.

## CI time with the sign-off runs side by side
The same CI run took 42.1 minutes and 190 CPU minutes. It ran while two helper jobs used up to four more cores, so the elapsed time is high, but the esd whole cell was the long pole on an equal share of two cores: its spec and faults took 40 minutes, while base and wide ended after 25. Fix: each sign-off run takes cores by its weight (3 for the esd whole cell and the models run, 2 for base and wide, 1 for blocks).

## Kit pin names against the leaves' labels
With the top cell's ports renamed to the kit's pin names, the esd variant's own netlist failed its wiring check: the core supply's pin vdd was shorted to iovdd and vss to iovss. Sign-off flattens the cell and matches net names without regard to case, so every leaf's VDD and VSS label (the 3.3 V rail and its ground) joined the core supply's pins. Fix: the drawing script gives the leaves' labels the pin names in the whole cell's copy of each leaf; the leaf GDS files keep their own names.

## Unknown site in the pad ring example
The first ring trial, with the platform's default I/O files, read haclamp.lef before the kit's sg13g2_io.lef, because the platform appends its I/O LEF after the design's ADDITIONAL_LEFS, and OpenROAD warned ODB-0186 (macro haclamp references unknown site sg13g2_ioSite). Fix: flow/ring.mk sets LOAD_ADDITIONAL_FILES to 0 and lists the kit's I/O and bond pad LEF, GDS and Liberty files itself, ahead of the cell's, and flow/ring.py fails on ODB-0186.

## Supply pads dropped in synthesis
The same trial's netlist held none of the ring's sg13g2_IOPadVdd, sg13g2_IOPadVss, sg13g2_IOPadIOVdd and sg13g2_IOPadIOVss instances, because they have supply pins only and Yosys removed them as unconnected. Fix: the chip top marks them `(* keep *)`.

## Haclamp without a bond pad
A hand run of the planted ring, with the second Haclamp named analog_b, through placement, clock tree and global routing: the ring script's sg13g2_IOPad* pattern missed the instance, so it got no bond pad, the I/O placer put analog_b_pad on a Metal3 pin at the die edge, and global routing stopped with RSZ-0074 on that net. The example ring, with the instance named sg13g2_IOPad_analog_b, passed global routing in the same hand run. Fix: every Haclamp instance is named sg13g2_IOPad_*, and the ring check fails a cell with no bond pad over its pad pin. A place_bondpad call for the instance from POST_FLOORPLAN_TCL also placed the bond pad, in a hand run through floorplan. None of these hand runs is in CI.

## Rail analysis joined every kit cell
The first rail analysis in flow/ring.py grew the outer iovss rail from every metal at the cell edges, Metal1 and Metal2 included, and found the two wide iovss rails joined in every kit cell of the ring. The kit's pad cells run a Metal1 guard band at y 6 to 63.5 um across their whole width, past both rails' heights, and the analysis took it for a join. Fix: the analysis starts and ends on the rail layers, Metal3 to TopMetal2, and fails if a filler, which leaves the gap open, comes out joined. It now finds the rails joined in sg13g2_IOPadIn, sg13g2_IOPadIOVss and sg13g2_IOPadVss only.

## Abutment row with the kit's analog pad shorted vss to iovss
`signoff extract signoff/blocks.toml abut_row`, first row with sg13g2_IOPadAnalog beside the cell: LVS stopped with the ports iovss and vss shorted on the substrate's net. The analog pad ties the core ground to its P+ band at 157 um, and Magic's extraction takes every P+ tie in the substrate as a substrate contact, so the core ground meets the iovss ties of every cell there. With the core ground taken as iovss in the schematic, the rest of the row matched the kit's SPICE netlist of the pad. The kit's fillers leave that band open in metal, so the filler row had not shown it.

Fix: two rows. abut_row keeps the kit's fillers alone and holds the four supplies apart. abut_row_pad puts the analog pad beside the cell and states the pad's core-ground tap in its schematic as a ptap1 from vss to iovss, as the kit's CDL of the pad does. The cell leaves its own band at 157 um open for the same reason, because a tie to VSSC there would join VSSC to VSS in the whole cell's LVS.
