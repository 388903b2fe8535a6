# Clamp model extraction tests

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from model import clamp_model, extract
from model.extract import ExtractionError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "clamp.va")
NS = 1e-9
US = 1e-6
CAPS = (0.7e-12, 2.5e-12, 5.5e-12, 0.65)
TRIP = (0.5, 1e-3)
RAIL = {"c_rail": 0.5e-12, "c_rail_slow": 0.8e-12, "r_rail_slow": 200.0}
DRIVER = {"trip_fraction": 0.5, "trip_width": 1e-3, "tau_delay": 0.25e-9, "r_drive": 70.0,
          "v_turn_on": 1.45}


def write(path, header, columns):
    rows = "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(header) + "\n" + rows)
    return path


def square_law(current):
    """Drain voltage of a diode-connected device, 0.6 V threshold, 1 A at 2.6 V."""
    return 0.6 + 2.0 * np.sqrt(current)


# Detector RC

def test_detector_rc_reads_back_known_values():
    resistance, capacitance, supply = 500e3, 2e-12, 3.3
    time = np.linspace(0, 8 * US, 4001)
    rc = supply * (1 - np.exp(-time / (resistance * capacitance)))
    current = (supply - rc) / resistance
    found_r, found_c = extract.detector_rc(time, np.full_like(time, supply), rc, current)
    assert found_r == pytest.approx(resistance, rel=0.02)
    assert found_c == pytest.approx(capacitance, rel=0.02)
    assert found_r * found_c == pytest.approx(1 * US, rel=0.02)


def test_detector_rc_refuses_a_reversed_current():
    time = np.linspace(0, 8 * US, 801)
    rc = 3.3 * (1 - np.exp(-time / US))
    with pytest.raises(ExtractionError, match="not positive"):
        extract.detector_rc(time, np.full_like(time, 3.3), rc, -(3.3 - rc) / 500e3)


# Driver trip

@pytest.mark.parametrize("fraction, width", [(0.47, 0.4e-3), (0.51, 2e-3)])
def test_trip_point_reads_back_fraction_and_width(fraction, width):
    supply = 3.3
    rc = np.linspace(fraction * supply - 0.02, fraction * supply + 0.02, 2001)
    gate = supply * 0.5 * (1 + np.tanh((fraction * supply - rc) / width))
    found_fraction, found_width = extract.trip_point(rc, gate, supply)
    assert found_fraction == pytest.approx(fraction, rel=0.005)
    assert found_width == pytest.approx(width, rel=0.05)


def test_trip_point_refuses_a_gate_that_never_falls():
    rc = np.linspace(0, 3.3, 100)
    with pytest.raises(ExtractionError, match="does not swing"):
        extract.trip_point(rc, np.full_like(rc, 3.3), 3.3)


# Clamp I-V table

def test_iv_table_reads_back_a_square_law():
    current = np.concatenate((np.geomspace(1e-6, 0.02, 200), np.linspace(0.02, 2.02, 101)[1:]))
    table = extract.iv_table(current, square_law(current))
    for voltage, amperes in table:
        assert voltage == pytest.approx(square_law(amperes), abs=0.01)
    assert extract.table_voltage(table, 1.0) == pytest.approx(2.6, abs=0.01)


def test_iv_table_refuses_a_sweep_that_stops_short_of_2a():
    current = np.geomspace(1e-6, 1.5, 300)
    with pytest.raises(ExtractionError, match="the table needs"):
        extract.iv_table(current, square_law(current))


def test_iv_table_refuses_a_non_monotonic_sweep():
    current = np.geomspace(1e-6, 2.1, 300)
    voltage = square_law(current)
    voltage[150] = voltage[148]
    with pytest.raises(ExtractionError, match="not monotonic"):
        extract.iv_table(current, voltage)


def test_check_table_refuses_missing_and_falling_points():
    voltages = list(square_law(np.array(extract.TABLE_CURRENTS)))
    currents = list(extract.TABLE_CURRENTS)
    assert len(extract.check_table(voltages, currents)) == len(currents)
    with pytest.raises(ExtractionError, match="missing point"):
        extract.check_table(voltages[:5] + [math.nan] + voltages[6:], currents)
    with pytest.raises(ExtractionError, match="14"):
        extract.check_table(voltages[:-1], currents[:-1])
    swapped = voltages[:]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(ExtractionError, match="voltages do not rise"):
        extract.check_table(swapped, currents)


def test_dibl_reads_back_a_known_share():
    current = np.geomspace(1e-6, 2.1, 400)
    table = extract.iv_table(current, square_law(current))
    gate = np.linspace(0.7, 1.2, 26)
    drain = 3.3
    saturation = extract.table_current(table, gate + 0.02 * (drain - gate))
    assert extract.dibl(table, gate, saturation, drain) == pytest.approx(0.02, abs=0.001)


# Capacitance

def test_charge_capacitance_of_a_linear_ramp():
    time = np.linspace(0, 22 * NS, 2201)
    voltage = np.clip((time - 2 * NS) / (20 * NS), 0, 1) * 3.3
    current = np.gradient(voltage, time) * 2.4e-12
    assert extract.charge_capacitance(time, voltage, current, 0.0, 3.2) == pytest.approx(
        2.4e-12, rel=0.01)


def test_gate_capacitance_reads_off_on_and_middle():
    time = np.linspace(0, 22 * NS, 2201)
    gate = np.clip((time - 2 * NS) / (20 * NS), 0, 1) * 3.3
    total = 0.7e-12 + 2.5e-12 + 3.0e-12 * 0.5 * (1 + np.tanh((gate - 0.65) / 0.05))
    current = total * np.gradient(gate, time)
    off, on, middle = extract.gate_capacitance(time, gate, current, 0.7e-12)
    assert off == pytest.approx(2.5e-12, rel=0.02)
    assert on == pytest.approx(5.5e-12, rel=0.02)
    assert middle == pytest.approx(0.65, abs=0.01)


# Driver delay

def edge(duration, driver):
    time = np.arange(0, 1 * NS + duration + 1.5 * NS, 0.005 * NS)
    supply = np.clip((time - 1 * NS) / duration, 0, 1) * 3.3
    return time, supply, extract.gate_response(time, supply, driver, CAPS, TRIP)


def test_driver_delay_reads_back_a_known_driver():
    driver = (0.25 * NS, 70.0, 1.45)
    edges = [edge(0.35 * NS, driver), edge(1.4 * NS, driver)]
    tau, resistance, turn_on, rms = extract.driver_delay(edges, CAPS, TRIP)
    assert tau == pytest.approx(0.25 * NS, rel=0.05)
    assert resistance == pytest.approx(70.0, rel=0.05)
    assert turn_on == pytest.approx(1.45, abs=0.03)
    assert rms < 0.005


def test_gate_response_follows_the_gate_drain_divider_before_turn_on():
    time, supply, gate = edge(0.35 * NS, (1 * NS, 50.0, 3.0))
    ratio = CAPS[0] / (CAPS[0] + CAPS[1])
    before = (supply > 0.5) & (supply < 2.0) & (time < 1.3 * NS)
    assert np.allclose(gate[before] / supply[before], ratio, rtol=0.03)


# Peak, error and worst

def test_peak_takes_the_largest_value_in_either_order():
    assert extract.peak([2.0, 3.1, 1.0]) == 3.1
    assert extract.peak([3.1, 2.0, 1.0]) == 3.1
    with pytest.raises(ExtractionError):
        extract.peak([1.0, math.nan])


def test_error_is_a_magnitude_either_side():
    assert extract.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert extract.error_pct(2.7, 3.0) == pytest.approx(10.0)
    assert extract.error_pct(6.0, 3.0) == pytest.approx(100.0)


def test_worst_picks_the_largest_in_both_orders():
    assert extract.worst({"typical": 3.0, "slow": 3.4}) == ("slow", 3.4)
    assert extract.worst({"slow": 3.4, "typical": 3.0}) == ("slow", 3.4)
    with pytest.raises(ExtractionError):
        extract.worst({})


# Waveform files and block runs

def test_read_table_reads_named_columns(tmp_path):
    path = write(tmp_path / "run.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [0, 1, 2], [5, 6, 7]])
    time, b = extract.read_table(str(path), ["v(b)"])
    assert list(b) == [5, 6, 7]


def test_read_table_fails_on_a_missing_run(tmp_path):
    with pytest.raises(ExtractionError, match="did not finish"):
        extract.read_table(str(tmp_path / "detector.txt"), ["v(rc)"])


@pytest.mark.parametrize("text, message", [
    ("time v(a)\n0 1\n1 x\n2 3\n", "non-numeric"),
    ("time v(a)\n0 1\n1\n2 3\n", "fields"),
    ("time v(b)\n0 1\n1 2\n2 3\n", "no column"),
    ("time v(a)\n0 1\n2 2\n1 3\n", "does not rise"),
    ("", "data rows"),
])
def test_read_table_fails_on_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ExtractionError, match=message):
        extract.read_table(str(path), ["v(a)"])


def test_simulate_fails_when_a_run_writes_nothing(tmp_path):
    text = "Broken run\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(clamp_model.BenchError, match="wrote no result.txt"):
        clamp_model.simulate(str(tmp_path), "broken", text, ["result.txt"])


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    text = "Broken run\nr1 a 0 1k\nv1 a 0 1\n.control\nlet x = nothing(a)\n.endc\n.end\n"
    with pytest.raises(clamp_model.BenchError):
        clamp_model.simulate(str(tmp_path), "broken", text, [])


def test_command_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "clamp_model.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert " = " not in result.stdout


# Model source

def clamp_parameters(table, shift=None):
    return {"iv": table, "dibl": 0.02,
            "shift": shift or [0.0] * len(extract.SHIFT_VOLTAGES), "c_gd": 0.7e-12,
            "c_gate_off": 2.5e-12, "c_gate_on": 5.5e-12, "v_inversion": 0.65}


def test_every_model_parameter_is_extracted():
    with open(SOURCE) as handle:
        source = handle.read()
    declared = set(re.findall(r"\b(\w+)\s*=\s*[-+0-9.e]+(?=[,;]|\s+from)", source.split(
        "analog begin")[0]))
    table = [(1.0 + k, current) for k, current in enumerate(extract.TABLE_CURRENTS)]
    parameters = clamp_model.model_parameters((500e3, 2e-12), clamp_parameters(table), RAIL,
                                              DRIVER)
    assert set(parameters) == declared


def test_model_widths_match_the_driver_fit():
    with open(SOURCE) as handle:
        source = handle.read()
    rounding = float(re.search(r"`define ROUNDING (\S+)", source).group(1))
    switch = float(re.search(r"`define SWITCH_WIDTH (\S+)", source).group(1))
    assert rounding == extract.HINGE_ROUNDING
    assert switch == extract.DELAY_SWITCH_WIDTH


def test_simulate_fails_on_a_failed_measure(tmp_path):
    text = ("Failed measure\nv1 a 0 1\nr1 a 0 1k\n.control\ndc v1 0 1 0.1\n"
            "meas dc x when v(a)=5 rise=1\nwrdata result.txt v(a)\n.endc\n.end\n")
    with pytest.raises(clamp_model.BenchError, match="measure|meas"):
        clamp_model.simulate(str(tmp_path), "measure", text, ["result.txt"])


# Compiled model

def compiled_model(folder):
    target = os.path.join(folder, "clamp.osdi")
    result = subprocess.run(["openvaf", SOURCE, "-o", target], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def model_card(shift=None):
    voltages = square_law(np.array(extract.TABLE_CURRENTS))
    table = list(zip(voltages, extract.TABLE_CURRENTS))
    return extract.model_card("clamp_model", clamp_model.model_parameters(
        (500e3, 2e-12), clamp_parameters(table, shift), RAIL, DRIVER))


def run_model_deck(tmp_path, name, circuit, analysis, vectors):
    """Run a deck of model instances and return the time or sweep column and the vectors."""
    osdi = compiled_model(str(tmp_path))
    text = f"""{name}
{circuit}.control
pre_osdi {osdi}
set wr_vecnames
set wr_singlescale
{analysis}
wrdata {name}.txt {" ".join(vectors)}
.endc
.end
"""
    clamp_model.simulate(str(tmp_path), name, text, [f"{name}.txt"])
    return extract.read_table(str(tmp_path / f"{name}.txt"), vectors)


def test_model_idles_on_a_settled_supply_and_reads_its_table_under_current(tmp_path):
    time, stressed, idle = run_model_deck(tmp_path, "check", f"""{model_card()}vidle idle 0 3.3
nidle idle 0 0 clamp_model
istep 0 stressed pwl(0 0 10n 0 15n 1)
nstressed stressed 0 0 clamp_model
""", "tran 0.05n 100n 0 0.1n", ["v(stressed)", "i(vidle)"])
    late = time > 80 * NS
    assert np.all(np.abs(idle[late]) < 1e-6)
    assert np.mean(stressed[late]) == pytest.approx(square_law(1.0), rel=0.01)


def test_model_current_falls_to_zero_with_the_drain_voltage(tmp_path):
    print("clamp current at 0, +10 mV and -10 mV drain", flush=True)
    drain, current = run_model_deck(tmp_path, "zero", f"""{model_card()}vdrain drain 0 0
vreturn source 0 0
nclamp drain 0 source clamp_model
""", "dc vdrain -0.01 0.01 0.01", ["i(vreturn)"])
    below, zero, above = current[np.argsort(drain)]
    assert abs(zero) < 1e-15
    assert above > 0 > below


def test_model_reads_the_drain_shift_on_a_stress(tmp_path):
    print("1 A into the model with and without a drain shift", flush=True)
    shift = [0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]
    shifted_card = model_card(shift).replace("clamp_model", "shifted_model")
    time, plain, shifted = run_model_deck(tmp_path, "shift", f"""{model_card()}{shifted_card}istep 0 plain pwl(0 0 10n 0 10.2n 1)
nplain plain 0 0 clamp_model
ishifted 0 shifted pwl(0 0 10n 0 10.2n 1)
nshifted shifted 0 0 shifted_model
""", "tran 0.01n 30n 0 0.02n", ["v(plain)", "v(shifted)"])
    # The fast edge drives both well above 3 V, where the shifted model draws more current
    assert extract.peak(plain) > 3.5
    assert extract.peak(shifted) < extract.peak(plain) - 0.1
