# Driver gate lag on the supply edge

The driver is planned to bring GATE within 0.2 V of VDD 3 ns into a 5 ns supply edge, with RC held at VSS and the 3000 um clamp gate as its load. Each attempt below changed cells/driver.spice in a copy, ran `signoff sim signoff/blocks.toml block_driver --corner CORNER --samples 0 --schematic`, and read `gate_lag_3ns_v` (schematic figures). The driver as kept reads 0.41 V at typical and 0.76 V at slow on the same runs.

| Attempt | Change | typical | slow |
|---|---|---|---|
| 1 | stage 2 pull-down of the stage 3 PMOS gate (xs2pn) from 10 to 30 um | 0.32 V | 0.50 V |
| 2 | stage 3 PMOS (xs3p) from 240 to 480 um | 0.29 V | 0.89 V |
| 3 | both, and the stage 1 PMOS from 48 to 96 um | 0.15 V | 0.27 V |

No attempt meets 0.2 V at slow. At 3 ns the edge has reached only 1.8 V at slow, and each of the three stages starts to conduct only once VDD passes its threshold of about 0.7 V, so GATE starts late and larger devices only shorten the catch-up. Attempt 3 would double the driver's largest device and its gate load on N2P for 0.07 V short of the budget. The lag does not reach the pulse figure that it is budgeted for, because the clamp gate catches up within 5.2 ns and peak VDD under the 1 A pulse stays at most 3.32 V on the schematic, against the 5.0 V row. The driver is kept as drawn and the figure stays listed under `driver_gate_lag`.
