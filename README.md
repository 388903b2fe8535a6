# Haclamp

Haclamp is a 3.3 V analog I/O pad cell for IHP SG13G2. It protects analog pins, such as sensor inputs and clock references, where a series ESD resistor would cost noise and bandwidth. Two small diodes steer pad charge onto the rails, and an RC-triggered, gate-driven sg13_hv NMOS between VDD and VSS takes the current, holding VDD at or below 5.0 V while 1 A enters the rail for 100 ns. The only element between the pad and the core is a CMOS transmission gate. Every device is the kit's sg13_hv MOS, rppd, cap_cmim, dantenna or dpantenna.

```
 VDD ──┬───────────┬──────────────────────────────────┬──────────┐
       │           │                                  │          │ D
  dpantenna      rppd            driver               │        clamp ─── S ── VSS_CLAMP
       │           │ RC    stage 1   stage 2  stage 3            │ G
 PAD ──┤           ├─────► INV ────► NOR2 ──► INV ──── GATE ─────┘
       │         cmim                 ▲                 │
  dantenna         │              one-shot              └──► level_down ──► GATE_N
       │           │                  ▲
 VSS ──┴───────────┴──── FORCE_HV ◄── level_up ◄── FORCE
 PAD ── transmission gate (NMOS gate at VDD, PMOS gate at VSS) ── CORE
```

## Results

All figures below come from `signoff run signoff/haclamp.toml` on the schematic, with estimated wire loads, over the four corners (typical, slow, fast, slow_cold). Worst is the worst corner's figure. No row has been run on an extracted layout yet, because the cell is not drawn. The last line of that run is SIGNOFF OPEN, and every open item is listed in `signoff/pending`.

| Row | Figure | Limit | Worst | At | Testbench | Status |
|---|---|---|---|---|---|---|
| vdd_peak | Peak VDD, 1 A for 100 ns into VDD | at most 5.0 V | 3.47 V | slow | vdd_pulse | met, schematic |
| vdd_peak_typical | Peak VDD at the typical corner alone | at most 5.0 V | 3.00 V | typical | vdd_pulse | met, schematic |
| gate_hold | Lowest GATE above the clamp threshold over the pulse | at least 0 V | 1.66 V | fast | vdd_pulse | met, schematic |
| gate_hold_mismatch | The same over 10 mismatch samples | at least 0 V | 1.98 V | typical | vdd_pulse | met, schematic |
| vdd_peak_stretch | Peak VDD (stretch) | at most 4.5 V | 3.47 V | slow | vdd_pulse | met, schematic |
| pad_peak | Peak pad voltage, 57 V into 50 ohm on PAD | at most 7.0 V | 47.0 V | slow | pad_pulse | missed, schematic (pending) |
| pad_diode_share | Share of the pad current in the pad diodes | at least 0.95 | 0.69 | slow | pad_pulse | missed, schematic (pending) |
| ramp_off | Clamp current above leakage, 100 us ramp to 3.6 V | at most 10 uA | 0.031 uA | slow | ramp | met, schematic |
| step_off | Clamp current above leakage, 300 mV step in 1 ns | at most 100 uA | 0.50 uA | slow | step | met, schematic |
| step_off_mismatch | The same over 10 mismatch samples | at most 100 uA | 0.37 uA | typical | step | met, schematic |
| pad_cap | Largest pad capacitance, bias 0 to 3.3 V | at most 0.8 pF | 0.684 pF | slow | pad_cap | met, schematic |
| standby | VDD plus VDDC current, clamp idle | at most 1 uA | 0.00014 uA | typical | standby | met, schematic |
| standby_hot | The same at 125 C (stretch) | at most 10 uA | 0.22 uA | fast, 125 C | standby | met, schematic |
| force_current | Forced clamp current, VDD fed at 3.3 V through 10 ohm | at least 100 mA | 177 mA | slow | force_on | met, schematic |
| force_window | Clamp window of the force one-shot, FORCE held high | 150 to 400 ns | 200 ns | fast | force_on | met, schematic |
| status_delay | FORCE rising to GATE_N falling | at most 60 ns | 6.1 ns | slow | force_on | met, schematic |
| selftest_pass | Self-test co-simulated with the transistor cell | at least 1 | | | selftest_cosim | not built (pending) |
| model_agreement | Verilog-A model against transistors on peak VDD | at most 10% | | | clamp_model | not built (pending) |
| logic_bench, logic_reset | Self-test bench failures, unknown outputs after reset | 0 | | | selftest_bench, selftest_reset | not built (pending) |
| flow_violations, flow_setup_slack, flow_hold_slack | OpenROAD flow of the self-test controller | 0 violations, slack at least 0 ns | | | selftest_flow | not built (pending) |

The rows force_window, status_delay and pad_diode_share are the project's own, added in `signoff/haclamp.toml` beside the locked rows.

The same run prints these figures as well (schematic, all four corners):

| Figure | Typical | Slow | Fast | Slow_cold |
|---|---|---|---|---|
| Plateau current of the VDD pulse (pulse_current_a) | 1.04 A | 1.03 A | 1.05 A | 1.04 A |
| Estimated rail drop in the VDD pulse (rail_drop_v) | 0.23 V | 0.31 V | 0.18 V | 0.18 V |
| Pad capacitance at 0 V and 3.3 V bias (cap_0v_pf, cap_3v3_pf) | 0.613, 0.644 pF | 0.647, 0.684 pF | 0.587, 0.616 pF | 0.587, 0.615 pF |
| Largest transmission gate on-resistance, 0 to 3.3 V (tgate_ron_max_ohm) | 486 ohm | 779 ohm | 345 ohm | 548 ohm |
| Core peak, pad pulse (core_peak_v) | 44.8 V | 42.0 V | 44.9 V | 41.9 V |
| Largest gate-oxide voltage of the transmission gate, pad pulse (oxide_peak_v) | 46.7 V | 47.0 V | 46.6 V | 46.6 V |
| VDD sag of the forced clamp (vdd_sag_v) | 1.91 V | 1.77 V | 2.03 V | 1.89 V |

The pad pulse row is out of reach with the kit's antenna diode models, whose series resistance scales inversely with area. A P+ diode within its 0.35 pF share needs about 420 V for 1 A, so the 57 V source delivers only about 0.2 A and the pad rises to about 47 V. The transmission gate then carries about 30% of the pad current, and its PMOS oxide sees the whole pad voltage. The design keeps the diodes sized for the capacitance row, and `doc/failures.md` records the attempt.

## Operation

A fast edge on VDD finds the detector node RC still near VSS, so stage 1 drives high, stage 2 low and stage 3 lifts GATE to VDD. The clamp then conducts until RC charges past the trip point of stage 1. With the trip point near VDD/2 and RC about 1 us, that is about RC ln 2, or 0.7 us, by hand calculation (not a simulated figure), which is several times the 100 ns pulse. A power-on ramp or a supply step leaves RC within a few tens of millivolts of VDD, and the clamp stays off.

FORCE, a core-supply input, passes through level_up to FORCE_HV. A one-shot in the driver turns the clamp on for a bounded window after FORCE_HV rises, whatever FORCE does after that. GATE_N reports the clamp gate on the core supply and is 1 while the clamp is off.

| Port | Level | Direction | Function |
|---|---|---|---|
| PAD | 0 to VDD | inout | Bond pad |
| CORE | 0 to VDD | inout | Pad signal to the analog core, through the transmission gate |
| VDD | 3.0 to 3.6 V | supply | Pad supply, the protected rail |
| VSS | 0 V | supply | Ground, substrate and guard rings |
| VSS_CLAMP | 0 V | supply | Clamp source return, tied to VSS at the pad ring |
| VDDC | 1.08 to 1.32 V | supply | Core logic supply |
| FORCE | VDDC logic | input | 1 forces the clamp on for one bounded window |
| GATE_N | VDDC logic | output | 1 while the clamp gate is low (clamp off) |

## Files

| Folder | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit for each block, and the top cell haclamp.spice with the estimated wire loads |
| tb/ | ngspice testbenches, one for each group of rows |
| measure/ | Python measurements that the testbenches call after a run |
| tests/ | pytest tests of the measurements |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and the record of design failures |

## Running

The project needs the sign-off command `signoff`, ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a sign-off run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

To set up and run the main testbench, the 1 A pulse into VDD at the typical corner, run:

```
pip install -r requirements.txt
make
```

To pass the tests, which are the measurement unit tests followed by the whole sign-off run on every configuration in signoff/, run:

```
make check
```

A single testbench at another corner can be run with `signoff sim signoff/haclamp.toml BENCH --corner slow`. The corners are typical (tt, 3.3 V, 25 C), slow (ss, 3.0 V, 125 C), fast (ff, 3.6 V, -40 C) and slow_cold (ss, 3.0 V, -40 C).
