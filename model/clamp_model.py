#!/usr/bin/env python3
# Clamp model bench

import argparse
import csv
import hashlib
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import extract

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "clamp.va")
OSDI = os.path.join(ROOT, "build", "model", "clamp.osdi")
OSDI_SOURCE_HASH = os.path.join(ROOT, "build", "model", "clamp.va.sha256")
TOP = os.path.join(ROOT, "cells", "haclamp.spice")
# the pad protection of the base variant, whose leaves the models configuration lists
PADS = os.path.join(ROOT, "cells", "pads_base.spice")

# HBM steps of the model sweep, peak currents into a short in amperes
HBM_STEPS = {"short": (0.5, 1.0, 1.5, 2.0),
             "fine": tuple(round(0.1 * k, 1) for k in range(1, 21))}

# rise times at both ends of the HBM standard's range
HBM_RISES = (2e-9, 10e-9)

# HBM step held against the transistors, at the fast end of the rise range
CHECK_STEP_A = 1.0
CHECK_RISE = 2e-9

# Read the HBM plateau well after the gate has settled, where the current has fallen only a
# tenth from its peak.
HBM_PLATEAU = (15e-9, 25e-9)
HBM_CHECK_STOP = 30e-9
HBM_SWEEP_STOP = 120e-9

# supply edges of the rail run, from the slew of an HBM edge's first 0.1 ns to a pulse's
RAIL_EDGES = (0.1e-9, 0.5e-9, 2e-9)

# supply edges of the driver run, in ns from 0 V to the corner supply
DRIVER_EDGES = (0.35, 1.4)

# The peak comes in the first half nanosecond of the edge, so hold the step to 0.05 ns
# with the options of tb/vdd_pulse.sp.
OPTIONS = ".options klu method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10\n"

# both clamp buses from the feed node, with the return current read at vret
CLAMP_BUSES = """\
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
"""

# 55 V into 50 ohm with 5 ns edges and a 100 ns flat top, through both clamp buses
PULSE_STIMULUS = """\
vsrc src 0 pulse(0 55 10n 5n 5n 100n 1)
rsrc src FEED 50
""" + CLAMP_BUSES

# transistor cell on the leaves of the run, powered down
TRANSISTOR_CELL = f"""\
.include {PADS}
.include {TOP}
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp
"""


class BenchError(RuntimeError):
    pass


def note(message):
    print(message, file=sys.stderr, flush=True)


def check_environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[name]):
            raise BenchError(f"{name} names a missing file {os.environ[name]}")

    # Compare hashes rather than times, because a copy of the project need not keep file times
    if not os.path.isfile(OSDI) or not os.path.isfile(OSDI_SOURCE_HASH):
        raise BenchError(f"{OSDI} is missing, build it with make model")
    with open(SOURCE, "rb") as handle:
        source_hash = hashlib.sha256(handle.read()).hexdigest()
    with open(OSDI_SOURCE_HASH) as handle:
        if handle.read().strip() != source_hash:
            raise BenchError(f"{OSDI} was built from another {SOURCE}, rebuild it with make model")
    return os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])


def deck(title, body, control, osdi=False):
    """A deck on the corner's header and the bench's extracted cells."""
    load = f"pre_osdi {OSDI}\n" if osdi else ""
    return (f"{title}\n"
            f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{body}"
            f".control\n{load}set num_threads=1\nset wr_vecnames\nset wr_singlescale\n"
            f"{control}.endc\n.end\n")


def simulate(folder, name, text, outputs):
    """Run one deck and check that ngspice finished cleanly and wrote every file."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    note(f"  {name}.sp ran in {time.monotonic() - start:.1f} s")

    # Refuse a run that stopped, complained or left a file out
    if result.returncode != 0:
        raise BenchError(f"{name}.sp: ngspice exited with {result.returncode}, see {name}.log")
    for pattern in (r"^\s*Error\b.*", r".*simulation\(s\) aborted.*", r".*Timestep too small.*",
                    r".*no simulations run.*", r"^\s*meas\b.*\bfailed\b.*"):
        found = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if found:
            raise BenchError(f"{name}.sp: {found.group(0).strip()}, see {name}.log")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise BenchError(f"{name}.sp wrote no {output}, see {name}.log")
    return log


def table(folder, name, columns):
    return extract.read_table(os.path.join(folder, name), columns)


def run_detector(folder):
    note("detector step")
    text = deck("Haclamp model extraction: detector step", """\
vsup sup 0 pwl(0 0 1u 0 1.001u {vdd})
rsup sup VDD 1
xdet VDD RC 0 detector
.options method=gear reltol=1e-4
""", """\
tran 2n 8u 0 10n
let current = -i(vsup)
wrdata detector.txt v(vdd) v(rc) current
""")
    simulate(folder, "detector", text, ["detector.txt"])
    return extract.detector_rc(*table(folder, "detector.txt", ["v(vdd)", "v(rc)", "current"]))


def run_clamp(folder, vdd):
    note("clamp sweeps and ramps")

    # Drive the gate at the drain by voltage up to about 40 mA, then by current to 2 A
    simulate(folder, "clamp_low", deck("Haclamp model extraction: clamp I-V, low", """\
vdiode diode 0 0
xdiode diode diode 0 0 clamp
""", """\
dc vdiode 0.3 0.95 5m
let current = -i(vdiode)
wrdata clamp_low.txt current
"""), ["clamp_low.txt"])
    simulate(folder, "clamp_high", deck("Haclamp model extraction: clamp I-V, high", """\
idiode 0 diode dc 0
xdiode diode diode 0 0 clamp
""", """\
dc idiode 20m 2.02 20m
wrdata clamp_high.txt v(diode)
"""), ["clamp_high.txt"])

    # Sweep the gate with the drain on the supply
    simulate(folder, "clamp_saturation", deck("Haclamp model extraction: clamp saturation", """\
vdrain drain 0 {vdd}
vgate gate 0 0
xsat drain gate 0 0 clamp
""", """\
dc vgate 0 1.5 20m
let current = -i(vdrain)
wrdata clamp_saturation.txt current
"""), ["clamp_saturation.txt"])

    # Ramp the gate with the drain on the supply, and the drain with the gate at VSS
    simulate(folder, "clamp_ramp", deck("Haclamp model extraction: clamp charge", """\
vgrd grd 0 {vdd}
vgrg grg 0 pwl(0 0 2n 0 22n {vdd})
xgate grd grg 0 0 clamp
vdrd drd 0 pwl(0 0 2n 0 22n {vdd})
vdrg drg 0 0
xdrain drd drg 0 0 clamp
.options method=gear reltol=1e-4
""", """\
tran 0.05n 24n 0 0.2n
let gate_current = -i(vgrg)
let drain_gate_current = i(vdrg)
wrdata clamp_ramp.txt v(grg) gate_current v(drd) drain_gate_current
"""), ["clamp_ramp.txt"])

    # Join both sweeps of the gate at the drain into one I-V record
    low_voltage, low_current = table(folder, "clamp_low.txt", ["current"])
    high_current, high_voltage = table(folder, "clamp_high.txt", ["v(diode)"])
    keep = high_current > low_current.max()
    iv = extract.iv_table(np.concatenate((low_current, high_current[keep])),
                          np.concatenate((low_voltage, high_voltage[keep])))

    # Read lowering, gate-drain and gate capacitance
    gate, current = table(folder, "clamp_saturation.txt", ["current"])
    dibl = extract.dibl(iv, gate, current, vdd)

    # Sweep the drain at a fixed gate for the shift that impact ionisation adds
    shift_gate = float(extract.table_voltage(iv, extract.SHIFT_CURRENT))
    simulate(folder, "clamp_drain", deck("Haclamp model extraction: clamp drain sweep", f"""\
vdrain drain 0 0
vgate gate 0 {shift_gate:.4f}
xdrain drain gate 0 0 clamp
""", f"""\
dc vdrain 0 {extract.SHIFT_VOLTAGES[-1] + 0.2:g} 10m
let current = -i(vdrain)
wrdata clamp_drain.txt current
"""), ["clamp_drain.txt"])
    drain, drain_current = table(folder, "clamp_drain.txt", ["current"])
    shift = extract.drain_shift(iv, shift_gate, drain, drain_current, dibl)

    # Take the gate capacitance net of the clamp's own gate-drain part
    time_, gate_ramp, gate_current, drain_ramp, drain_gate_current = table(
        folder, "clamp_ramp.txt", ["v(grg)", "gate_current", "v(drd)", "drain_gate_current"])
    c_gd = extract.charge_capacitance(time_, drain_ramp, drain_gate_current, 0.0, 0.98 * vdd)
    c_off, c_on, v_inversion = extract.gate_capacitance(time_, gate_ramp, gate_current, c_gd)
    return {"iv": iv, "dibl": dibl, "shift": shift, "c_gate_off": c_off, "c_gate_on": c_on,
            "v_inversion": v_inversion}


def run_rail(folder, vdd):
    """Rail capacitance with its slow branch, and the whole gate-drain capacitance."""
    note("rail charge on fast edges")

    # Every block on the rail but the detector, with RC at VSS so that the driver works as it
    # does on a stress, and GATE held at VSS so that the clamp stays off. The current into
    # GATE is the gate's coupling to VDD, and the rest charges the rail.
    edges = []
    for n, edge in enumerate(RAIL_EDGES, start=1):
        name = f"rail{n}"
        stop = 0.1e-9 + edge + 1e-9
        simulate(folder, name, deck(f"Haclamp model extraction: rail charge, "
                                    f"{edge * 1e9:g} ns edge", f"""\
vrail railsrc 0 pwl(0 0 0.1n 0 {0.1 + edge * 1e9:g}n {{vdd}})
rrail railsrc RAIL 0.1
vgate GATE 0 0
xclamp RAIL GATE 0 0 clamp
xdrv RAIL 0 0 FORCE_HV GATE driver
vforce FORCE_HV 0 0
xpad PAD RAIL 0 pad_diodes
xtg PAD CORE RAIL 0 tgate
xup 0 0 RAIL 0 0 UP UP_B level_up
xdown 0 0 0 GATE GATE_N level_down
.options method=gear reltol=1e-4
""", f"""\
tran {edge / 50 * 1e9:g}n {stop * 1e9:g}n 0 {edge / 20 * 1e9:g}n
let gate_current = i(vgate)
let rail_current = -i(vrail) - gate_current
wrdata {name}.txt v(rail) rail_current gate_current
"""), [f"{name}.txt"])
        edges.append(table(folder, f"{name}.txt", ["v(rail)", "rail_current", "gate_current"]))
    direct, slow, resistance, rms = extract.rail_capacitance(
        [(time_, rail, current) for time_, rail, current, _ in edges])
    note(f"  rail fit within {rms:.1%} of the peak current rms")

    # Take the gate-drain capacitance on the fastest edge, before the driver pulls GATE up
    time_, rail, _, gate_current = edges[int(np.argmin(RAIL_EDGES))]
    gate_drain = extract.charge_capacitance(time_, rail, gate_current, 0.0, 0.98 * vdd)
    return {"c_rail": direct, "c_rail_slow": slow, "r_rail_slow": resistance}, gate_drain


def run_driver(folder, vdd, caps):
    note("driver trip and edges")

    # Sweep RC at the settled supply, then again finely from 90% to 10% of GATE
    # Between stage 2's two trips both stage 3 devices are off and the force pull-up holds
    # GATE part way, so the fine sweep spans the whole fall rather than the 50% point alone.
    simulate(folder, "driver_trip", deck("Haclamp model extraction: driver trip", """\
vsupply supply 0 {vdd}
vrc rc 0 0
vforce force 0 0
xtrip supply 0 rc force gate driver
""", f"""\
dc vrc 0 {vdd} 2m
meas dc fall_start when v(gate)={0.9 * vdd} fall=1
meas dc fall_stop when v(gate)={0.1 * vdd} fall=1
let low = fall_start - 0.01
let high = fall_stop + 0.01
let step = (high - low) / 2000
dc vrc $&low $&high $&step
wrdata driver_trip.txt v(gate)
"""), ["driver_trip.txt"])
    rc, gate = table(folder, "driver_trip.txt", ["v(gate)"])
    trip = extract.trip_point(rc, gate, vdd)

    # Feed supply edges with RC at VSS and GATE loaded by the clamp, drain on the supply
    circuits = "".join(f"""\
vedge{n} edge{n}src 0 pwl(0 0 1n 0 {1 + edge:g}n {{vdd}})
redge{n} edge{n}src EDGE{n} 0.1
vedge{n}rc edge{n}rc 0 0
vedge{n}f edge{n}f 0 0
xedge{n} EDGE{n} 0 edge{n}rc edge{n}f edge{n}gate driver
xedge{n}load EDGE{n} edge{n}gate 0 0 clamp
""" for n, edge in enumerate(DRIVER_EDGES, start=1))
    names = [name for n in range(1, len(DRIVER_EDGES) + 1)
             for name in (f"v(edge{n})", f"v(edge{n}gate)")]
    stop = 1 + 1.2 * max(DRIVER_EDGES) + 0.6
    simulate(folder, "driver_edge", deck("Haclamp model extraction: driver edges",
                                         circuits + OPTIONS, f"""\
tran 0.005n {stop:.2f}n 0 0.01n uic
wrdata driver_edge.txt {" ".join(names)}
"""), ["driver_edge.txt"])
    record = table(folder, "driver_edge.txt", names)
    edges = [(record[0], record[2 * n + 1], record[2 * n + 2]) for n in range(len(DRIVER_EDGES))]
    start = time.monotonic()
    tau, resistance, turn_on, rms = extract.driver_delay(edges, caps, trip)
    note(f"  driver fit within {rms * 1e3:.0f} mV rms in {time.monotonic() - start:.1f} s")
    return {"trip_fraction": trip[0], "trip_width": trip[1], "tau_delay": tau,
            "r_drive": resistance, "v_turn_on": turn_on}


def model_parameters(detector, clamp, rail, driver):
    """Every parameter of model/clamp.va, by name."""
    r_det, c_det = detector
    parameters = {"r_det": r_det, "c_det": c_det, **driver, **rail,
                  **{key: value for key, value in clamp.items() if key not in ("iv", "shift")}}
    for number, (voltage, current) in enumerate(clamp["iv"], start=1):
        parameters[f"v{number:02d}"] = voltage
        parameters[f"i{number:02d}"] = current
    for number, (voltage, shift) in enumerate(zip(extract.SHIFT_VOLTAGES, clamp["shift"]),
                                              start=1):
        parameters[f"vx{number}"] = voltage
        parameters[f"x{number}"] = shift
    return parameters


def run_pulse(folder, name, device, osdi=False):
    """Peak at the feed node with the 1 A pulse into the given device."""
    text = deck(f"Haclamp {name}: 1 A, 100 ns into an unpowered VDD",
                PULSE_STIMULUS + device + OPTIONS, f"""\
tran 0.01n 250n 0 0.05n uic
wrdata {name}.txt v(feed) i(vret)
""", osdi=osdi)
    simulate(folder, name, text, [f"{name}.txt"])
    time_, feed, current = table(folder, f"{name}.txt", ["v(feed)", "i(vret)"])
    plateau = (time_ > 20e-9) & (time_ < 110e-9)
    overshoot, _ = extract.overshoot(time_, feed, 20e-9, 110e-9)
    return {"peak": extract.peak(feed), "overshoot": overshoot,
            "current": float(np.mean(current[plateau]))}


def hbm_network(node, feed, volts, henries):
    """An HBM tester's capacitor, charged to the given voltage, discharging into a feed node."""
    return f"""\
chbm{node} hbm{node} 0 {extract.HBM_FARADS:g} ic={volts:.6g}
rhbm{node} hbm{node} hbm{node}r {extract.HBM_OHMS:g}
lhbm{node} hbm{node}r hbm{node}l {henries:.6g}
vhbm{node} hbm{node}l {feed} 0
"""


def run_hbm_step(folder, name, device, osdi=False):
    """Peak, plateau and rise at the feed node with the 1 A, 2 ns HBM step into the device."""
    henries = extract.hbm_inductance(CHECK_RISE)
    volts = extract.hbm_charge(CHECK_STEP_A, henries)
    stimulus = hbm_network("", "FEED", volts, henries) + CLAMP_BUSES
    text = deck(f"Haclamp {name}: {CHECK_STEP_A:g} A HBM step, "
                f"{CHECK_RISE * 1e9:g} ns rise, into an unpowered VDD",
                stimulus + device + OPTIONS, f"""\
tran 0.01n {HBM_CHECK_STOP * 1e9:g}n 0 0.02n uic
wrdata {name}.txt v(feed) i(vhbm)
""", osdi=osdi)
    simulate(folder, name, text, [f"{name}.txt"])
    time_, feed, current = table(folder, f"{name}.txt", ["v(feed)", "i(vhbm)"])
    overshoot, _ = extract.overshoot(time_, feed, *HBM_PLATEAU)
    return {"peak": extract.peak(feed), "moment": float(time_[np.argmax(feed)]),
            "overshoot": overshoot, "current": extract.peak(current),
            "rise": extract.rise_time(time_, current)}


def run_cell(folder):
    note("transistor cell on the 1 A pulse")
    pulse = run_pulse(folder, "cell_pulse", TRANSISTOR_CELL)
    note("transistor cell on the HBM step")
    return pulse, run_hbm_step(folder, "cell_hbm", TRANSISTOR_CELL)


def run_model(folder, card):
    device = card + "nclamp VDD 0 VSS_CLAMP clamp_model\n"
    note("model on the 1 A pulse")
    pulse = run_pulse(folder, "model_pulse", device, osdi=True)
    note("model on the HBM step")
    return pulse, run_hbm_step(folder, "model_hbm", device, osdi=True)


def run_hbm(folder, card, steps):
    note(f"HBM sweep on the model, {len(steps)} steps at {len(HBM_RISES)} rise times")
    body = card
    cases = []
    for rise in HBM_RISES:
        henries = extract.hbm_inductance(rise)
        for amperes in steps:
            n = len(cases) + 1
            volts = extract.hbm_charge(amperes, henries)
            cases.append((rise, amperes, volts))
            body += hbm_network(n, f"feed{n}", volts, henries) + f"""\
xbus{n}vdd feed{n} vdd{n} Rparasitic r={{rbus_vdd}}
xbus{n}return vss{n}clamp 0 Rparasitic r={{rbus_return}}
nclamp{n} vdd{n} 0 vss{n}clamp clamp_model
"""
    names = [name for n in range(1, len(cases) + 1) for name in (f"v(feed{n})", f"i(vhbm{n})")]
    text = deck("Haclamp model: HBM sweep into VDD", body + OPTIONS, f"""\
tran 0.01n {HBM_SWEEP_STOP * 1e9:g}n 0 0.02n uic
wrdata hbm.txt {" ".join(names)}
""", osdi=True)
    simulate(folder, "hbm", text, ["hbm.txt"])
    record = table(folder, "hbm.txt", names)
    return [{"rise": rise, "step": amperes, "charge": volts,
             "peak": extract.peak(record[2 * n + 1]), "current": extract.peak(record[2 * n + 2])}
            for n, (rise, amperes, volts) in enumerate(cases)]


def label(amperes):
    return f"{amperes:g}".replace(".", "p") + "a"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Extract the clamp model at this corner, compare it with the transistor "
                    "cell on the 1 A pulse and a 1 A HBM step, and sweep HBM on the model.")
    parser.add_argument("--hbm", choices=sorted(HBM_STEPS), default="short",
                        help="HBM steps: short (0.5 to 2 A) or fine (0.1 to 2 A)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    start = time.monotonic()
    try:
        folder, vdd = check_environment()
        note(f"clamp model at {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}, "
             f"VDD {vdd:g} V")

        # Extract every parameter from the block runs
        detector = run_detector(folder)
        clamp = run_clamp(folder, vdd)
        rail, clamp["c_gd"] = run_rail(folder, vdd)
        caps = (clamp["c_gd"], clamp["c_gate_off"], clamp["c_gate_on"], clamp["v_inversion"])
        driver = run_driver(folder, vdd, caps)
        parameters = model_parameters(detector, clamp, rail, driver)
        card = extract.model_card("clamp_model", parameters)
        with open(os.path.join(folder, "clamp_model.txt"), "w") as handle:
            handle.write(card)

        # Compare model and transistors on the pulse and the HBM step, then sweep HBM
        cell_pulse, cell_hbm = run_cell(folder)
        model_pulse, model_hbm = run_model(folder, card)
        error = extract.error_pct(model_pulse["peak"], cell_pulse["peak"])
        hbm_error = extract.error_pct(model_hbm["peak"], cell_hbm["peak"])
        hbm = run_hbm(folder, card, HBM_STEPS[arguments.hbm])
        worse = extract.worse_rise(hbm)
    except (BenchError, extract.ExtractionError, OSError) as problem:
        note(f"clamp_model: {problem}")
        return 1

    # Record the sweep for the HBM report
    corner = os.environ.get("SIGNOFF_CORNER", "")
    with open(os.path.join(folder, "hbm.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "rise_ns", "step_a", "charge_v", "current_a", "peak_v"])
        for row in hbm:
            writer.writerow([corner, f"{row['rise'] * 1e9:g}", row["step"], f"{row['charge']:.1f}",
                             f"{row['current']:.4f}", f"{row['peak']:.4f}"])
    note(f"  pulse plateau {cell_pulse['current']:.3f} A on the cell, "
         f"{model_pulse['current']:.3f} A on the model")
    note(f"  HBM step rises in {cell_hbm['rise'] * 1e9:.2f} ns to {cell_hbm['current']:.3f} A "
         f"on the cell, {model_hbm['rise'] * 1e9:.2f} ns to {model_hbm['current']:.3f} A "
         f"on the model")
    for row in hbm:
        note(f"  HBM {row['step']:g} A step, {row['rise'] * 1e9:g} ns rise, {row['charge']:.0f} V, "
             f"delivers {row['current']:.3f} A, VDD peaks at {row['peak']:.3f} V")
    note(f"done in {time.monotonic() - start:.0f} s")

    # Print the figures, and keep a copy for the HBM report
    figures = [("vdd_peak_error_pct", error),
               ("cell_vdd_peak_v", cell_pulse["peak"]),
               ("model_vdd_peak_v", model_pulse["peak"]),
               ("pulse_overshoot_cells_v", cell_pulse["overshoot"]),
               ("pulse_overshoot_model_v", model_pulse["overshoot"]),
               ("model_hbm_error_pct", hbm_error),
               ("cell_hbm_peak_v", cell_hbm["peak"]),
               ("model_hbm_peak_v", model_hbm["peak"]),
               ("hbm_overshoot_cells_v", cell_hbm["overshoot"]),
               ("hbm_overshoot_model_v", model_hbm["overshoot"]),
               ("cell_hbm_peak_ns", cell_hbm["moment"] * 1e9),
               ("model_hbm_peak_ns", model_hbm["moment"] * 1e9),
               ("hbm_rise_ns", cell_hbm["rise"] * 1e9),
               ("model_rc_us", parameters["r_det"] * parameters["c_det"] * 1e6),
               ("model_trip_fraction", parameters["trip_fraction"]),
               ("model_delay_ns", parameters["tau_delay"] * 1e9),
               ("model_turn_on_v", parameters["v_turn_on"]),
               ("model_drive_ohm", parameters["r_drive"]),
               ("model_rail_pf", parameters["c_rail"] * 1e12),
               ("model_rail_slow_pf", parameters["c_rail_slow"] * 1e12),
               ("model_rail_slow_ohm", parameters["r_rail_slow"]),
               ("model_gate_drain_pf", parameters["c_gd"] * 1e12),
               ("model_gate_pf", parameters["c_gate_on"] * 1e12),
               ("clamp_vds_1a_v", extract.table_voltage(clamp["iv"], 1.0)),
               ("clamp_vds_2a_v", extract.table_voltage(clamp["iv"], 2.0))]
    figures += [(f"hbm_peak_v_{label(row['step'])}", row["peak"]) for row in worse]
    lines = "".join(f"{name} = {value:.4g}\n" for name, value in figures)
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write(lines)
    print(lines, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
