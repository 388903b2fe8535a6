# HBM sweep on the clamp model

The figures on this page are the clamp model's (model/clamp.va), never a rating of the cell. The clamp_model bench extracts the model's parameters from the extracted leaf blocks at each corner, and `make hbm` runs it at the four corners with the fine sweep and writes this page and doc/hbm.png. This page comes from `make hbm`.

Each step discharges 100 pF through 1.5 kohm and a series inductance into VDD, through both clamp buses, and peak VDD is read at the feed node. The step is named by its peak current into a short, and the charging voltage is set to give it. The sweep runs at both ends of the standard's rise-time range, 2 ns (1.49 uH) and 10 ns (8.90 uH), and records the worse of the two with the rise time that gave it.

Each peak is set by the edge. VDD peaks a fraction of a nanosecond into the discharge (the peak times of the 1 A step are in the table below), while the clamp gate is still rising and the clamp conducts only what the gate-drain coupling and the driver's first pull lets it. The clamp's I-V table at high drain voltage and the rail and gate capacitances set the peak, and the static clamp voltage decides little of it.

## Model against transistors

The same bench holds the model against the transistor cell, with the same leaves, on the 1 A, 100 ns pulse and on the 1 A HBM step at a 2 ns rise.

| Corner | Pulse, transistors | Pulse, model | Error | HBM, transistors | HBM, model | Error | HBM overshoot, transistors / model | HBM peak time, transistors / model |
|---|---|---|---|---|---|---|---|---|
| typical | 2.903 V | 2.944 V | 1.40% | 5.381 V | 5.280 V | 1.89% | 2.852 V / 2.807 V | 0.20 ns / 0.19 ns |
| slow | 3.319 V | 3.327 V | 0.24% | 6.065 V | 5.783 V | 4.65% | 3.041 V / 2.835 V | 0.21 ns / 0.21 ns |
| fast | 2.633 V | 2.660 V | 1.02% | 4.859 V | 4.793 V | 1.36% | 2.662 V / 2.644 V | 0.19 ns / 0.18 ns |
| slow_cold | 3.021 V | 3.009 V | 0.40% | 5.506 V | 5.306 V | 3.63% | 2.962 V / 2.826 V | 0.20 ns / 0.19 ns |

The overshoot is peak VDD above its mean from 15 to 25 ns into the discharge.

## Peak VDD

A step whose peak passes 5 V, the limit that the specification sets for the 1 A pulse, is marked as a failure.

| Step | Charge, 2 ns / 10 ns | Delivered at typical | typical | slow | fast | slow_cold | Worst |
|---|---|---|---|---|---|---|---|
| 0.1 A | 154 V / 166 V | 0.099 A | 3.060 V (2 ns) | 3.366 V (2 ns) | 2.743 V (2 ns) | 3.138 V (2 ns) | 3.366 V at slow |
| 0.2 A | 308 V / 331 V | 0.199 A | 3.623 V (2 ns) | 3.999 V (2 ns) | 3.243 V (2 ns) | 3.705 V (2 ns) | 3.999 V at slow |
| 0.3 A | 462 V / 497 V | 0.299 A | 4.001 V (2 ns) | 4.419 V (2 ns) | 3.586 V (2 ns) | 4.082 V (2 ns) | 4.419 V at slow |
| 0.4 A | 616 V / 663 V | 0.399 A | 4.290 V (2 ns) | 4.744 V (2 ns) | 3.849 V (2 ns) | 4.366 V (2 ns) | 4.744 V at slow |
| 0.5 A | 771 V / 828 V | 0.499 A | 4.529 V (2 ns) | 5.004 V (2 ns, fail) | 4.067 V (2 ns) | 4.598 V (2 ns) | 5.004 V at slow, fail |
| 0.6 A | 925 V / 994 V | 0.599 A | 4.729 V (2 ns) | 5.213 V (2 ns, fail) | 4.253 V (2 ns) | 4.790 V (2 ns) | 5.213 V at slow, fail |
| 0.7 A | 1079 V / 1160 V | 0.699 A | 4.899 V (2 ns) | 5.387 V (2 ns, fail) | 4.417 V (2 ns) | 4.952 V (2 ns) | 5.387 V at slow, fail |
| 0.8 A | 1233 V / 1325 V | 0.798 A | 5.048 V (2 ns, fail) | 5.539 V (2 ns, fail) | 4.562 V (2 ns) | 5.091 V (2 ns, fail) | 5.539 V at slow, fail |
| 0.9 A | 1387 V / 1491 V | 0.898 A | 5.173 V (2 ns, fail) | 5.671 V (2 ns, fail) | 4.688 V (2 ns) | 5.209 V (2 ns, fail) | 5.671 V at slow, fail |
| 1 A | 1541 V / 1657 V | 0.998 A | 5.288 V (2 ns, fail) | 5.791 V (2 ns, fail) | 4.801 V (2 ns) | 5.315 V (2 ns, fail) | 5.791 V at slow, fail |
| 1.1 A | 1695 V / 1822 V | 1.098 A | 5.396 V (2 ns, fail) | 5.902 V (2 ns, fail) | 4.903 V (2 ns) | 5.416 V (2 ns, fail) | 5.902 V at slow, fail |
| 1.2 A | 1849 V / 1988 V | 1.198 A | 5.498 V (2 ns, fail) | 6.004 V (2 ns, fail) | 4.998 V (2 ns) | 5.510 V (2 ns, fail) | 6.004 V at slow, fail |
| 1.3 A | 2004 V / 2154 V | 1.298 A | 5.589 V (2 ns, fail) | 6.094 V (2 ns, fail) | 5.085 V (2 ns, fail) | 5.594 V (2 ns, fail) | 6.094 V at slow, fail |
| 1.4 A | 2158 V / 2319 V | 1.398 A | 5.670 V (2 ns, fail) | 6.173 V (2 ns, fail) | 5.166 V (2 ns, fail) | 5.668 V (2 ns, fail) | 6.173 V at slow, fail |
| 1.5 A | 2312 V / 2485 V | 1.498 A | 5.745 V (2 ns, fail) | 6.245 V (2 ns, fail) | 5.243 V (2 ns, fail) | 5.737 V (2 ns, fail) | 6.245 V at slow, fail |
| 1.6 A | 2466 V / 2651 V | 1.598 A | 5.812 V (2 ns, fail) | 6.312 V (2 ns, fail) | 5.315 V (2 ns, fail) | 5.798 V (2 ns, fail) | 6.312 V at slow, fail |
| 1.7 A | 2620 V / 2816 V | 1.698 A | 5.874 V (2 ns, fail) | 6.377 V (2 ns, fail) | 5.383 V (2 ns, fail) | 5.857 V (2 ns, fail) | 6.377 V at slow, fail |
| 1.8 A | 2774 V / 2982 V | 1.798 A | 5.934 V (2 ns, fail) | 6.441 V (2 ns, fail) | 5.447 V (2 ns, fail) | 5.911 V (2 ns, fail) | 6.441 V at slow, fail |
| 1.9 A | 2928 V / 3148 V | 1.897 A | 5.990 V (2 ns, fail) | 6.503 V (2 ns, fail) | 5.507 V (2 ns, fail) | 5.961 V (2 ns, fail) | 6.503 V at slow, fail |
| 2 A | 3082 V / 3313 V | 1.997 A | 6.043 V (2 ns, fail) | 6.562 V (2 ns, fail) | 5.562 V (2 ns, fail) | 6.016 V (2 ns, fail) | 6.562 V at slow, fail |

Failures, peak VDD over 5 V: 0.5 A at slow, 0.6 A at slow, 0.7 A at slow, 0.8 A at typical, 0.8 A at slow, 0.8 A at slow_cold, 0.9 A at typical, 0.9 A at slow, 0.9 A at slow_cold, 1 A at typical, 1 A at slow, 1 A at slow_cold, 1.1 A at typical, 1.1 A at slow, 1.1 A at slow_cold, 1.2 A at typical, 1.2 A at slow, 1.2 A at slow_cold, 1.3 A at typical, 1.3 A at slow, 1.3 A at fast, 1.3 A at slow_cold, 1.4 A at typical, 1.4 A at slow, 1.4 A at fast, 1.4 A at slow_cold, 1.5 A at typical, 1.5 A at slow, 1.5 A at fast, 1.5 A at slow_cold, 1.6 A at typical, 1.6 A at slow, 1.6 A at fast, 1.6 A at slow_cold, 1.7 A at typical, 1.7 A at slow, 1.7 A at fast, 1.7 A at slow_cold, 1.8 A at typical, 1.8 A at slow, 1.8 A at fast, 1.8 A at slow_cold, 1.9 A at typical, 1.9 A at slow, 1.9 A at fast, 1.9 A at slow_cold, 2 A at typical, 2 A at slow, 2 A at fast, 2 A at slow_cold.

## Failed runs

None. Every corner finished.
