# Design failures

Each entry names the run that showed the failure, its cause and the fix. Figures are from the schematic.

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

## Pad peak voltage, first attempt
`pad_pulse` on the first cut: the pad reached 46.7 V at typical and 47.0 V at slow, with only about 0.2 A delivered by the 57 V, 50 ohm source. The P+ antenna diode of 20 x 20 um needs 422 V for 1 A in a diodes-only I-V at typical (about 421 ohm incremental), because the kit's antenna models put an area-scaled series resistance in each diode and leave out forward bipolar action. At the same time the pad diodes carried 70% of the pad current and the transmission gate the rest, and the PMOS oxide saw the whole pad voltage. The diodes stay sized for the pad capacitance row, and the row stays pending. Meeting 7 V with these models would take about 1e5 um2 of diode, a hundred times the capacitance row.

## Open weaknesses of the one-shot
These were seen in block runs outside CI and are not fixed.

- With a stiff supply (0.1 ohm feed instead of 10 ohm) the force window is 112 ns at fast and 183 ns at slow_cold, so below 150 ns at fast. The force rows feed VDD through 10 ohm as the specification does, where the window is 200 to 323 ns.
- Below about 1.2 V of VDD at ss and -40 C the delay inverter of the one-shot trips high, because the hv NMOS threshold there is above the PMOS one. A fast FORCE_HV edge at such a supply would make a pulse. The shifter drives FORCE_HV without a buffer to avoid such an edge at power-up.
