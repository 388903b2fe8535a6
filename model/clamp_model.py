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

# HBM network. The series inductance of the usual circuit model gives an 8.6 ns rise, within
# the 2 to 10 ns that HBM testers are held to, and a peak of 0.915 of the charge voltage over
# 1.5 kohm, because the capacitor discharges during the rise.
HBM_OHMS = 1.5e3
HBM_FARADS = 100e-12
HBM_HENRIES = 7.5e-6
HBM_STEPS = {"short": (0.5, 1.0, 1.5, 2.0),
             "fine": tuple(round(0.1 * k, 1) for k in range(1, 21))}

# supply edges of the driver run, in ns from 0 V to the corner supply
DRIVER_EDGES = (0.35, 1.4)

# The peak comes in the first half nanosecond of the edge, so hold the step to 0.05 ns
# with the options of tb/vdd_pulse.sp.
OPTIONS = ".options method=gear maxord=2 reltol=1e-4 abstol=1e-8 vntol=1e-4 gmin=1e-10\n"

# 55 V into 50 ohm with 5 ns edges and a 100 ns flat top, through both clamp buses
PULSE_STIMULUS = """\
vsrc src 0 pulse(0 55 10n 5n 5n 100n 1)
rsrc src FEED 50
xbus_vdd FEED VDD Rparasitic r={rbus_vdd}
xbus_return VSS_CLAMP RETURN Rparasitic r={rbus_return}
vret RETURN 0 0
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
    time_, gate_ramp, gate_current, drain_ramp, drain_gate_current = table(
        folder, "clamp_ramp.txt", ["v(grg)", "gate_current", "v(drd)", "drain_gate_current"])
    c_gd = extract.charge_capacitance(time_, drain_ramp, drain_gate_current, 0.0, 0.98 * vdd)
    c_off, c_on, v_inversion = extract.gate_capacitance(time_, gate_ramp, gate_current, c_gd)
    return {"iv": iv, "dibl": dibl, "c_gd": c_gd, "c_gate_off": c_off, "c_gate_on": c_on,
            "v_inversion": v_inversion}


def run_rail(folder, vdd, c_gd):
    note("rail charge with the driver idle")
    text = deck("Haclamp model extraction: rail charge", """\
* every block on the rail but the detector, RC tied to VDD so the driver holds GATE low
vrail railsrc 0 pwl(0 0 2n 0 22n {vdd})
rrail railsrc RAIL 0.1
xclamp RAIL GATE 0 0 clamp
xdrv RAIL 0 RAIL FORCE_HV GATE driver
vforce FORCE_HV 0 0
xpad PAD RAIL 0 pad_diodes
xtg PAD CORE RAIL 0 tgate
xup 0 0 RAIL 0 0 UP UP_B level_up
xdown 0 0 0 GATE GATE_N level_down
.options method=gear reltol=1e-4
""", """\
tran 0.05n 24n 0 0.2n
let current = -i(vrail)
wrdata rail.txt v(rail) current
""")
    simulate(folder, "rail", text, ["rail.txt"])
    time_, rail, current = table(folder, "rail.txt", ["v(rail)", "current"])
    return extract.charge_capacitance(time_, rail, current, 0.0, 0.98 * vdd) - c_gd


def run_driver(folder, vdd, caps):
    note("driver trip and edges")

    # Sweep RC at the settled supply, then again finely across the trip
    simulate(folder, "driver_trip", deck("Haclamp model extraction: driver trip", """\
vsupply supply 0 {vdd}
vrc rc 0 0
vforce force 0 0
xtrip supply 0 rc force gate driver
""", f"""\
dc vrc 0 {vdd} 2m
meas dc coarse_trip when v(gate)={vdd / 2} fall=1
let low = coarse_trip - 0.01
let high = coarse_trip + 0.01
dc vrc $&low $&high 0.02m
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


def model_parameters(detector, clamp, c_rail, driver):
    """Every parameter of model/clamp.va, by name."""
    r_det, c_det = detector
    parameters = {"r_det": r_det, "c_det": c_det, **driver, "c_rail": c_rail,
                  **{key: value for key, value in clamp.items() if key != "iv"}}
    for number, (voltage, current) in enumerate(clamp["iv"], start=1):
        parameters[f"v{number:02d}"] = voltage
        parameters[f"i{number:02d}"] = current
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
    return extract.peak(feed), float(np.mean(current[plateau]))


def run_cell(folder):
    note("transistor cell on the 1 A pulse")
    return run_pulse(folder, "cell_pulse", f"""\
.include {TOP}
vvddc VDDC vssc 0
vvssc vssc 0 0
vforce FORCE vssc 0
xdut PAD CORE VDD 0 VSS_CLAMP VDDC vssc FORCE GATE_N haclamp
""")


def run_model(folder, card):
    note("model on the 1 A pulse")
    return run_pulse(folder, "model_pulse", card + "nclamp VDD 0 VSS_CLAMP clamp_model\n",
                     osdi=True)


def run_hbm(folder, card, steps):
    note(f"HBM sweep on the model, {len(steps)} steps")
    body = card
    for n, amperes in enumerate(steps, start=1):
        body += f"""\
chbm{n} hbm{n} 0 {HBM_FARADS:g} ic={amperes * HBM_OHMS:g}
rhbm{n} hbm{n} hbm{n}r {HBM_OHMS:g}
lhbm{n} hbm{n}r hbm{n}l {HBM_HENRIES:g}
vhbm{n} hbm{n}l feed{n} 0
xbus{n}vdd feed{n} vdd{n} Rparasitic r={{rbus_vdd}}
xbus{n}return vss{n}clamp 0 Rparasitic r={{rbus_return}}
nclamp{n} vdd{n} 0 vss{n}clamp clamp_model
"""
    columns = " ".join(f"v(feed{n}) i(vhbm{n})" for n in range(1, len(steps) + 1))
    text = deck("Haclamp model: HBM sweep into VDD", body + OPTIONS, f"""\
tran 0.01n 400n 0 0.05n uic
wrdata hbm.txt {columns}
""", osdi=True)
    simulate(folder, "hbm", text, ["hbm.txt"])
    names = [name for n in range(1, len(steps) + 1) for name in (f"v(feed{n})", f"i(vhbm{n})")]
    record = table(folder, "hbm.txt", names)
    return [(amperes, extract.peak(record[2 * n + 1]), extract.peak(record[2 * n + 2]))
            for n, amperes in enumerate(steps)]


def label(amperes):
    return f"{amperes:g}".replace(".", "p") + "a"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description="Extract the clamp model at this corner, compare it with the transistor "
                    "cell on the 1 A pulse and sweep HBM on the model.")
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
        caps = (clamp["c_gd"], clamp["c_gate_off"], clamp["c_gate_on"], clamp["v_inversion"])
        c_rail = run_rail(folder, vdd, clamp["c_gd"])
        driver = run_driver(folder, vdd, caps)
        parameters = model_parameters(detector, clamp, c_rail, driver)
        card = extract.model_card("clamp_model", parameters)
        with open(os.path.join(folder, "clamp_model.txt"), "w") as handle:
            handle.write(card)

        # Compare model and transistors on the pulse, then sweep HBM
        cell_peak, cell_current = run_cell(folder)
        model_peak, model_current = run_model(folder, card)
        error = extract.error_pct(model_peak, cell_peak)
        hbm = run_hbm(folder, card, HBM_STEPS[arguments.hbm])
    except (BenchError, extract.ExtractionError, OSError) as problem:
        note(f"clamp_model: {problem}")
        return 1

    # Record the sweep for the HBM report
    with open(os.path.join(folder, "hbm.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "step_a", "peak_v", "current_a"])
        for amperes, peak_v, current in hbm:
            writer.writerow([os.environ.get("SIGNOFF_CORNER", ""), amperes, f"{peak_v:.4f}",
                             f"{current:.4f}"])
    note(f"  cell plateau {cell_current:.3f} A, model plateau {model_current:.3f} A")
    for amperes, peak_v, current in hbm:
        note(f"  HBM {amperes:g} A step delivers {current:.3f} A, VDD peaks at {peak_v:.3f} V")
    note(f"done in {time.monotonic() - start:.0f} s")

    # Print the figures, and keep a copy for the HBM report
    figures = [("vdd_peak_error_pct", error),
               ("cell_vdd_peak_v", cell_peak),
               ("model_vdd_peak_v", model_peak),
               ("model_rc_us", parameters["r_det"] * parameters["c_det"] * 1e6),
               ("model_trip_fraction", parameters["trip_fraction"]),
               ("model_delay_ns", parameters["tau_delay"] * 1e9),
               ("model_turn_on_v", parameters["v_turn_on"]),
               ("model_drive_ohm", parameters["r_drive"]),
               ("model_rail_pf", c_rail * 1e12),
               ("model_gate_pf", parameters["c_gate_on"] * 1e12),
               ("clamp_vds_1a_v", extract.table_voltage(clamp["iv"], 1.0)),
               ("clamp_vds_2a_v", extract.table_voltage(clamp["iv"], 2.0))]
    figures += [(f"hbm_peak_v_{label(amperes)}", peak_v) for amperes, peak_v, _ in hbm]
    lines = "".join(f"{name} = {value:.4g}\n" for name, value in figures)
    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write(lines)
    print(lines, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
