# Pad peak, attempt 2: striped P+ diode

The N+ diode is one 19 x 19 um dantenna, and the P+ diode ten dpantenna stripes of 0.78 x 46 um, the narrowest the PCell draws, so that more of its junction is perimeter with the lower series resistance.

The figures come from the whole schematic cell (`signoff sim signoff/haclamp.toml pad_pulse pad_cap --schematic --samples 0`), run at 200 V and 300 V source amplitude through 50 ohm with VDD floating. The pad voltage at 1 A is interpolated in delivered current between the two runs, and the pad capacitance is the largest over 0 to 3.3 V pad bias at the slow corner.

| Corner | Pad voltage at 1 A | Pad capacitance |
|---|---|---|
| typical | 174 V | |
| slow | 178 V | 0.680 pF |

This geometry gave the lowest pad voltage of the three and was kept. On the extracted whole cell it read 167.5 V at 1.65 A delivered (`signoff run signoff/haclamp_cell.toml`, slow). The row misses by 25 times, because a 0.78 um stripe is still mostly area junction. Each part of a kit antenna diode (dantenna, dpantenna) has a fixed product of series resistance and capacitance whatever its size: 143 ps for the dpantenna area part, 58 ps for its perimeter, 205 ps and 31 ps for the dantenna. Within the 0.8 pF pad capacitance row the P+ diode therefore keeps at least about 80 ohm of series resistance, and no geometry comes near the 7.0 V pad peak at 1 A. The kit fits both models for reverse bias only and leaves out forward bipolar action.
