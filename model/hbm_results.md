# HBM sweep on the clamp model

The figures on this page are the clamp model's (model/clamp.va), never a rating of the cell. The clamp_model bench extracts the model's parameters from the schematic leaf blocks at each corner, and `make hbm` runs it at the four corners with the fine sweep and writes this page and doc/hbm.png. This page comes from `make hbm HBM_OPTIONS=--schematic`.

Each step discharges 100 pF through 1.5 kohm and a series inductance into VDD, through both clamp buses, and peak VDD is read at the feed node. The step is named by its peak current into a short, and the charging voltage is set to give it. The sweep runs at both ends of the standard's rise-time range, 2 ns (1.49 uH) and 10 ns (8.90 uH), and records the worse of the two with the rise time that gave it.

Each peak is set by the edge. VDD peaks a fraction of a nanosecond into the discharge (the peak times of the 1 A step are in the table below), while the clamp gate is still rising and the clamp conducts only what the gate-drain coupling and the driver's first pull lets it. The clamp's I-V table at high drain voltage and the rail and gate capacitances set the peak, and the static clamp voltage decides little of it.

## Model against transistors

The same bench holds the model against the transistor cell, with the same leaves, on the 1 A, 100 ns pulse and on the 1 A HBM step at a 2 ns rise.

| Corner | Pulse, transistors | Pulse, model | Error | HBM, transistors | HBM, model | Error | HBM overshoot, transistors / model | HBM peak time, transistors / model |
|---|---|---|---|---|---|---|---|---|
| typical | 2.821 V | 2.955 V | 4.77% | 4.900 V | 4.734 V | 3.39% | 2.372 V / 2.261 V | 0.14 ns / 0.16 ns |
| slow | 3.316 V | 3.335 V | 0.56% | 5.394 V | 5.091 V | 5.61% | 2.371 V / 2.143 V | 0.16 ns / 0.17 ns |
| fast | 2.562 V | 2.698 V | 5.31% | 4.489 V | 4.536 V | 1.06% | 2.293 V / 2.387 V | 0.14 ns / 0.14 ns |
| slow_cold | 2.951 V | 3.008 V | 1.96% | 4.966 V | 4.682 V | 5.72% | 2.424 V / 2.202 V | 0.14 ns / 0.15 ns |

The overshoot is peak VDD above its mean from 15 to 25 ns into the discharge.

## Peak VDD

A step whose peak passes 5 V, the limit that the specification sets for the 1 A pulse, is marked as a failure.

| Step | Charge, 2 ns / 10 ns | Delivered at typical | typical | slow | fast | slow_cold | Worst |
|---|---|---|---|---|---|---|---|
| 0.1 A | 154 V / 166 V | 0.099 A | 3.282 V (2 ns) | 3.578 V (2 ns) | 2.997 V (2 ns) | 3.387 V (2 ns) | 3.578 V at slow |
| 0.2 A | 308 V / 331 V | 0.199 A | 3.775 V (2 ns) | 4.108 V (2 ns) | 3.474 V (2 ns) | 3.869 V (2 ns) | 4.108 V at slow |
| 0.3 A | 462 V / 497 V | 0.299 A | 4.081 V (2 ns) | 4.436 V (2 ns) | 3.757 V (2 ns) | 4.143 V (2 ns) | 4.436 V at slow |
| 0.4 A | 616 V / 663 V | 0.399 A | 4.290 V (2 ns) | 4.618 V (2 ns) | 3.977 V (2 ns) | 4.326 V (2 ns) | 4.618 V at slow |
| 0.5 A | 771 V / 828 V | 0.499 A | 4.441 V (2 ns) | 4.710 V (2 ns) | 4.138 V (2 ns) | 4.460 V (2 ns) | 4.710 V at slow |
| 0.6 A | 925 V / 994 V | 0.599 A | 4.541 V (2 ns) | 4.780 V (2 ns) | 4.250 V (2 ns) | 4.537 V (2 ns) | 4.780 V at slow |
| 0.7 A | 1079 V / 1160 V | 0.699 A | 4.587 V (2 ns) | 4.850 V (2 ns) | 4.338 V (2 ns) | 4.570 V (2 ns) | 4.850 V at slow |
| 0.8 A | 1233 V / 1325 V | 0.798 A | 4.633 V (2 ns) | 4.930 V (2 ns) | 4.411 V (2 ns) | 4.604 V (2 ns) | 4.930 V at slow |
| 0.9 A | 1387 V / 1491 V | 0.898 A | 4.684 V (2 ns) | 5.003 V (2 ns, fail) | 4.475 V (2 ns) | 4.644 V (2 ns) | 5.003 V at slow, fail |
| 1 A | 1541 V / 1657 V | 0.998 A | 4.731 V (2 ns) | 5.087 V (2 ns, fail) | 4.534 V (2 ns) | 4.680 V (2 ns) | 5.087 V at slow, fail |
| 1.1 A | 1695 V / 1822 V | 1.098 A | 4.774 V (2 ns) | 5.176 V (2 ns, fail) | 4.572 V (2 ns) | 4.713 V (2 ns) | 5.176 V at slow, fail |
| 1.2 A | 1849 V / 1988 V | 1.198 A | 4.812 V (2 ns) | 5.260 V (2 ns, fail) | 4.605 V (2 ns) | 4.743 V (2 ns) | 5.260 V at slow, fail |
| 1.3 A | 2004 V / 2154 V | 1.298 A | 4.848 V (2 ns) | 5.339 V (2 ns, fail) | 4.634 V (2 ns) | 4.771 V (2 ns) | 5.339 V at slow, fail |
| 1.4 A | 2158 V / 2319 V | 1.398 A | 4.881 V (2 ns) | 5.411 V (2 ns, fail) | 4.662 V (2 ns) | 4.796 V (2 ns) | 5.411 V at slow, fail |
| 1.5 A | 2312 V / 2485 V | 1.498 A | 4.912 V (2 ns) | 5.479 V (2 ns, fail) | 4.687 V (2 ns) | 4.820 V (2 ns) | 5.479 V at slow, fail |
| 1.6 A | 2466 V / 2651 V | 1.598 A | 4.940 V (2 ns) | 5.544 V (2 ns, fail) | 4.710 V (2 ns) | 4.842 V (2 ns) | 5.544 V at slow, fail |
| 1.7 A | 2620 V / 2816 V | 1.698 A | 4.968 V (2 ns) | 5.612 V (2 ns, fail) | 4.732 V (2 ns) | 4.864 V (2 ns) | 5.612 V at slow, fail |
| 1.8 A | 2774 V / 2982 V | 1.798 A | 4.998 V (2 ns) | 5.683 V (2 ns, fail) | 4.753 V (2 ns) | 4.887 V (2 ns) | 5.683 V at slow, fail |
| 1.9 A | 2928 V / 3148 V | 1.897 A | 5.040 V (2 ns, fail) | 5.752 V (2 ns, fail) | 4.773 V (2 ns) | 4.915 V (2 ns) | 5.752 V at slow, fail |
| 2 A | 3082 V / 3313 V | 1.997 A | 5.094 V (2 ns, fail) | 5.819 V (2 ns, fail) | 4.793 V (2 ns) | 4.941 V (2 ns) | 5.819 V at slow, fail |

Failures, peak VDD over 5 V: 0.9 A at slow, 1 A at slow, 1.1 A at slow, 1.2 A at slow, 1.3 A at slow, 1.4 A at slow, 1.5 A at slow, 1.6 A at slow, 1.7 A at slow, 1.8 A at slow, 1.9 A at typical, 1.9 A at slow, 2 A at typical, 2 A at slow.

## Failed runs

None. Every corner finished.
