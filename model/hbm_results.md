# HBM sweep on the clamp model

These figures come from the Verilog-A clamp model alone (model/clamp.va), with its parameters extracted from the extracted leaf blocks at each corner by the clamp_model bench. `make hbm` runs that bench at the four corners with the fine sweep and writes this file. Each step charges 100 pF to the step current times 1.5 kohm and discharges it through 1.5 kohm and 7.5 uH into VDD, with both clamp buses in the path, and peak VDD is read at the feed node. The inductance sets an 8.6 ns rise, so the delivered peak is about 0.915 of the step. The I-V table of the model ends at 2 A, so the sweep stops there.

The model was held against the transistor cell on the 1 A, 100 ns pulse in the same run, which is the only stress on which it is checked.

| Corner | Transistor peak | Model peak | Error |
|---|---|---|---|
| typical | 3.025 V | 3.115 V | 2.97% |
| slow | 3.365 V | 3.428 V | 1.86% |
| fast | 2.750 V | 2.859 V | 3.96% |
| slow_cold | 3.176 V | 3.173 V | 0.09% |

## Peak VDD

| Step | Charge | Delivered at typical | typical | slow | fast | slow_cold | Worst |
|---|---|---|---|---|---|---|---|
| 0.1 A | 150 V | 0.091 A | 2.428 V | 2.642 V | 2.212 V | 2.474 V | 2.642 V at slow |
| 0.2 A | 300 V | 0.182 A | 2.786 V | 3.034 V | 2.536 V | 2.844 V | 3.034 V at slow |
| 0.3 A | 450 V | 0.274 A | 3.031 V | 3.307 V | 2.758 V | 3.097 V | 3.307 V at slow |
| 0.4 A | 600 V | 0.365 A | 3.225 V | 3.532 V | 2.934 V | 3.297 V | 3.532 V at slow |
| 0.5 A | 750 V | 0.457 A | 3.391 V | 3.724 V | 3.083 V | 3.466 V | 3.724 V at slow |
| 0.6 A | 900 V | 0.548 A | 3.535 V | 3.891 V | 3.213 V | 3.613 V | 3.891 V at slow |
| 0.7 A | 1050 V | 0.639 A | 3.666 V | 4.040 V | 3.329 V | 3.745 V | 4.040 V at slow |
| 0.8 A | 1200 V | 0.731 A | 3.783 V | 4.178 V | 3.435 V | 3.863 V | 4.178 V at slow |
| 0.9 A | 1350 V | 0.822 A | 3.890 V | 4.306 V | 3.531 V | 3.971 V | 4.306 V at slow |
| 1 A | 1500 V | 0.914 A | 3.989 V | 4.425 V | 3.620 V | 4.070 V | 4.425 V at slow |
| 1.1 A | 1650 V | 1.005 A | 4.081 V | 4.537 V | 3.703 V | 4.163 V | 4.537 V at slow |
| 1.2 A | 1800 V | 1.097 A | 4.169 V | 4.643 V | 3.781 V | 4.252 V | 4.643 V at slow |
| 1.3 A | 1950 V | 1.188 A | 4.251 V | 4.743 V | 3.854 V | 4.335 V | 4.743 V at slow |
| 1.4 A | 2100 V | 1.280 A | 4.330 V | 4.837 V | 3.923 V | 4.413 V | 4.837 V at slow |
| 1.5 A | 2250 V | 1.371 A | 4.405 V | 4.927 V | 3.989 V | 4.489 V | 4.927 V at slow |
| 1.6 A | 2400 V | 1.463 A | 4.477 V | 5.012 V | 4.051 V | 4.559 V | 5.012 V at slow |
| 1.7 A | 2550 V | 1.554 A | 4.545 V | 5.093 V | 4.112 V | 4.627 V | 5.093 V at slow |
| 1.8 A | 2700 V | 1.646 A | 4.609 V | 5.172 V | 4.170 V | 4.691 V | 5.172 V at slow |
| 1.9 A | 2850 V | 1.737 A | 4.672 V | 5.247 V | 4.226 V | 4.753 V | 5.247 V at slow |
| 2 A | 3000 V | 1.829 A | 4.733 V | 5.319 V | 4.279 V | 4.811 V | 5.319 V at slow |

Peak VDD exceeds 5 V, the limit that the specification sets for the 1 A pulse, at: 1.6 A at slow, 1.7 A at slow, 1.8 A at slow, 1.9 A at slow, 2 A at slow.

## Failed runs

None. Every corner finished.
