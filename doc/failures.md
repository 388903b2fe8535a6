# Design failures

Each entry names the run that showed the failure, its cause and the fix. Figures are from the schematic.

## Clamp fired during the power-on ramp
`ramp` at typical, first cut: the clamp drew 0.17 A at 43 us with VDD near 1.5 V, and the run stopped with a time step too small. With VDDC at 0 neither pull-down of level_up is on, and the output node OUT sat near VDD/2 on leakage alone. The output buffer, fed from OUT, tripped at about 1.5 V and sent a fast edge into the one-shot, which fired the clamp. Fix: the output inverter is driven from OUT_B, which the set-side pull-up holds at VDD in the low state, and OUT has the leakier pull-down, the weaker pull-up and a capacitor to VSS so the pair powers up low.

## Transmission gate over its capacitance share
`pad_cap` block run, first cut (NMOS 8 um, PMOS 16 um): the gate added 64.5 fF at PAD at typical and 66.6 fF at fast, over its 0.06 pF share. Fix: NMOS 5 um and PMOS 15 um, sized so that the two on-resistance peaks near 1.4 V and 2.2 V come out about equal. The largest on-resistance rose from 644 to 779 ohm at the slow corner.

## Pad peak voltage, first attempt
`pad_pulse` on the first cut: the pad reached 46.7 V at typical and 47.0 V at slow, with only about 0.2 A delivered by the 57 V, 50 ohm source. The P+ antenna diode of 20 x 20 um needs 422 V for 1 A in a diodes-only I-V at typical (about 421 ohm incremental), because the kit's antenna models put an area-scaled series resistance in each diode and leave out forward bipolar action. At the same time the pad diodes carried 70% of the pad current and the transmission gate the rest, and the PMOS oxide saw the whole pad voltage. The diodes stay sized for the pad capacitance row, and the row stays pending. Meeting 7 V with these models would take about 1e5 um2 of diode, a hundred times the capacitance row.
