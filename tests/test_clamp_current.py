# Clamp current measurement tests

import os
import subprocess
import sys

import numpy as np
import pytest

from measure.clamp_current import excess, peak_excess, read_waveform, worst

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "measure", "clamp_excess.py")
UA = 1e-6
NS = 1e-9


def pulse(height, width, base=0.0, start=100 * NS, edge=1 * NS, stop=1000 * NS):
    """Trapezoid corners, with width measured at half height."""
    time = [0, start - edge / 2, start + edge / 2, start + width - edge / 2,
            start + width + edge / 2, stop]
    value = [base, base, base + height, base + height, base, base]
    return np.array(time), np.array(value)


def write(path, time, value, header="time i(vret)"):
    rows = "".join(f" {t:.8e}  {v:.8e}\n" for t, v in zip(time, value))
    path.write_text(f" {header}\n{rows}")
    return path


def run_cli(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def figures(stdout):
    return {name.strip(): float(number)
            for name, number in (line.split("=") for line in stdout.splitlines())}


# Known answers

def test_overlap_spike_is_averaged_out():
    time, value = pulse(130 * UA, 1 * NS, edge=0.1 * NS)
    result, _ = excess(time, value, 600 * NS, 1000 * NS)
    assert 11 < result / UA < 15


def test_long_plateau_passes_through():
    time, value = pulse(150 * UA, 300 * NS)
    result, _ = excess(time, value, 600 * NS, 1000 * NS)
    assert result / UA == pytest.approx(150, rel=0.02)


def test_negative_plateau_reads_no_excess():
    time, value = pulse(-150 * UA, 300 * NS)
    result, _ = excess(time, value, 600 * NS, 1000 * NS)
    assert result / UA < 1


def test_static_baseline_is_subtracted():
    time, value = pulse(50 * UA, 200 * NS, base=2 * UA)
    result, static = excess(time, value, 600 * NS, 1000 * NS)
    assert static / UA == pytest.approx(2, abs=1e-6)
    assert result / UA == pytest.approx(50, abs=0.1)


def test_nonuniform_steps_match_uniform():
    def shape(time):
        return 100 * UA * np.exp(-(((time - 100 * NS) / (3 * NS)) ** 2))

    uniform = np.arange(0, 300 * NS, 0.01 * NS)
    steps = np.random.default_rng(1).uniform(0.002 * NS, 0.2 * NS, 4000)
    nonuniform = np.concatenate(([0], np.cumsum(steps)))
    nonuniform = nonuniform[nonuniform < 300 * NS]
    reference, _ = excess(uniform, shape(uniform), 250 * NS, 290 * NS)
    result, _ = excess(nonuniform, shape(nonuniform), 250 * NS, 290 * NS)
    assert result == pytest.approx(reference, rel=0.01)


def test_raw_peak_keeps_the_spike():
    time, value = pulse(130 * UA, 1 * NS, base=3 * UA, edge=0.1 * NS)
    averaged, static = excess(time, value, 600 * NS, 1000 * NS)
    peak = peak_excess(time, value, static)
    assert peak / UA == pytest.approx(130, rel=1e-6)
    assert averaged < peak / 5


def test_raw_peak_of_a_dip_is_not_positive():
    time, value = pulse(-40 * UA, 20 * NS, base=3 * UA)
    peak = peak_excess(time, value, 3 * UA)
    assert peak / UA == pytest.approx(0, abs=1e-6)


def test_raw_peak_outside_the_record_fails():
    time, value = pulse(40 * UA, 20 * NS)
    with pytest.raises(ValueError, match="no sample"):
        peak_excess(time, value, 0.0, start=2000 * NS, stop=3000 * NS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_each_figure_apart(order):
    results = [(10 * UA, 4 * UA, 300 * UA), (50 * UA, 1 * UA, 90 * UA)]
    assert worst([results[i] for i in order]) == (50 * UA, 4 * UA, 300 * UA)


def test_analysis_interval_bounds_the_excess():
    time, value = pulse(150 * UA, 300 * NS)
    result, _ = excess(time, value, 600 * NS, 1000 * NS, start=450 * NS, stop=1000 * NS)
    assert abs(result / UA) < 1e-6


# Command line

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_files_in_either_order(tmp_path, order):
    files = [write(tmp_path / "low_excess.txt", *pulse(20 * UA, 300 * NS, base=5 * UA)),
             write(tmp_path / "high_excess.txt", *pulse(80 * UA, 300 * NS, base=1 * UA))]
    names = [files[i].name for i in order]
    completed = run_cli("--static", "600e-9", "1e-6", *names, folder=tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["clamp_excess_ua"] == pytest.approx(80, abs=0.1)
    assert result["static_leakage_ua"] == pytest.approx(5, abs=1e-4)
    assert result["clamp_excess_peak_ua"] == pytest.approx(80, abs=0.1)


def bad_file(path, case):
    time, value = pulse(50 * UA, 200 * NS)
    if case == "empty":
        path.write_text("")
    elif case == "garbled row":
        write(path, time, value)
        path.write_text(path.read_text().replace("1.00000000e-06", "1.0000e-06x"))
    elif case == "missing column":
        write(path, time, value, header="time v(vdd)")
    elif case == "time backwards":
        write(path, time[[0, 2, 1, 3, 4, 5]], value)
    elif case == "NaN":
        write(path, time, np.where(time > 500 * NS, np.nan, value))
    elif case == "one point":
        write(path, time[:1], value[:1])
    return path


CASES = ["missing", "empty", "garbled row", "missing column", "time backwards", "NaN", "one point"]


@pytest.mark.parametrize("case", CASES)
def test_bad_file_raises(tmp_path, case):
    path = bad_file(tmp_path / "bad.txt", case)
    with pytest.raises((ValueError, FileNotFoundError), match="bad.txt"):
        read_waveform(path)


@pytest.mark.parametrize("case", CASES)
def test_bad_file_stops_the_command(tmp_path, case):
    good = write(tmp_path / "good.txt", *pulse(50 * UA, 200 * NS))
    bad = bad_file(tmp_path / "bad.txt", case)
    completed = run_cli("--static", "600e-9", "1e-6", good, bad)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "bad.txt" in completed.stderr


def test_static_interval_outside_record_stops_the_command(tmp_path):
    good = write(tmp_path / "good.txt", *pulse(50 * UA, 200 * NS))
    completed = run_cli("--static", "600e-9", "2e-6", good)
    assert completed.returncode != 0
    assert completed.stdout == ""
