# Pad peak, attempt 3: small N+ diode, large P+ diode

The N+ diode is one 10 x 10 um dantenna and the P+ diode one 24 x 24 um dpantenna, moving capacitance from the N+ diode, which sits at 3.3 V reverse bias at the worse end of the pad capacitance sweep, to the P+ diode that carries the positive pad current.

The figures come from the whole schematic cell (`signoff sim signoff/haclamp.toml pad_pulse pad_cap --schematic --samples 0`), run at 200 V and 300 V source amplitude through 50 ohm with VDD floating. The pad voltage at 1 A is interpolated in delivered current between the two runs, and the pad capacitance is the largest over 0 to 3.3 V pad bias at the slow corner.

| Corner | Pad voltage at 1 A | Pad capacitance |
|---|---|---|
| typical | 187 V | |
| slow | 189 V | 0.700 pF |

The row misses by 27 times. The split gains nothing, because at these voltages the N+ diode's reverse breakdown (11.6 V) carries part of the pad current too, and a smaller N+ diode loses that path. Each part of a kit antenna diode (dantenna, dpantenna) has a fixed product of series resistance and capacitance whatever its size: 143 ps for the dpantenna area part, 58 ps for its perimeter, 205 ps and 31 ps for the dantenna. Within the 0.8 pF pad capacitance row the P+ diode therefore keeps at least about 80 ohm of series resistance, and no geometry comes near the 7.0 V pad peak at 1 A. The kit fits both models for reverse bias only and leaves out forward bipolar action.
