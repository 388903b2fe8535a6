# HBM network, measurements and report tests

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model import extract, hbm_sweep
from model.extract import ExtractionError

NS = 1e-9


def discharge(volts, henries, stop=40 * NS):
    """Current of the HBM network into a short, integrated from its circuit equations."""
    def slope(_, state):
        charge, current = state
        capacitor = volts - charge / extract.HBM_FARADS
        return [current, (capacitor - extract.HBM_OHMS * current) / henries]
    time = np.linspace(0, stop, 40001)
    solution = solve_ivp(slope, (0, stop), [0.0, 0.0], t_eval=time, method="LSODA",
                         rtol=1e-9, atol=1e-15)
    return time, solution.y[1]


# HBM network

def test_hbm_rise_matches_the_integrated_circuit():
    henries = 1.36e-6
    time, current = discharge(1000.0, henries)
    print(f"1.36 uH rises in {extract.hbm_rise(henries) * 1e9:.3f} ns", flush=True)
    assert extract.hbm_rise(henries) == pytest.approx(extract.rise_time(time, current), rel=0.005)
    assert extract.hbm_rise(henries) == pytest.approx(1.84 * NS, abs=0.01 * NS)


def test_hbm_rise_tends_to_the_inductive_rise_with_a_large_capacitor():
    henries = 2e-6
    rise = extract.hbm_rise(henries, farads=1e-3)
    assert rise == pytest.approx(math.log(9) * henries / extract.HBM_OHMS, rel=1e-3)


@pytest.mark.parametrize("rise, henries", [(2 * NS, 1.487e-6), (10 * NS, 8.904e-6)])
def test_hbm_inductance_gives_the_rise(rise, henries):
    found = extract.hbm_inductance(rise)
    assert found == pytest.approx(henries, rel=0.002)
    assert extract.hbm_rise(found) == pytest.approx(rise, rel=1e-4)


def test_hbm_charge_gives_the_peak_current():
    henries = extract.hbm_inductance(2 * NS)
    volts = extract.hbm_charge(1.0, henries)
    _, current = discharge(volts, henries)
    assert volts == pytest.approx(1541, abs=1)
    assert current.max() == pytest.approx(1.0, rel=1e-3)
    assert extract.hbm_charge(2.0, henries) == pytest.approx(2 * volts)


def test_hbm_network_refuses_a_ringing_inductance_and_a_step_without_current():
    with pytest.raises(ExtractionError, match="rings"):
        extract.hbm_rise(1e-3)
    with pytest.raises(ExtractionError, match="no series inductance"):
        extract.hbm_inductance(1e-6)
    with pytest.raises(ExtractionError, match="not positive"):
        extract.hbm_charge(0.0, 1.5e-6)


# Rise and overshoot

def test_rise_time_of_an_exponential_edge():
    time = np.linspace(0, 20 * NS, 20001)
    current = 1 - np.exp(-time / (0.9 * NS))
    assert extract.rise_time(time, current) == pytest.approx(math.log(9) * 0.9 * NS, rel=0.002)


@pytest.mark.parametrize("current, message", [
    (np.full(100, 0.5), "starts above"),
    (-np.linspace(0, 1, 100), "no positive peak"),
    (np.append(np.linspace(0, 1, 99), math.nan), "finite"),
])
def test_rise_time_refuses_a_waveform_without_an_edge(current, message):
    with pytest.raises(ExtractionError, match=message):
        extract.rise_time(np.linspace(0, 10 * NS, current.size), current)


def test_overshoot_reads_a_bump_above_its_plateau():
    time = np.linspace(0, 30 * NS, 3001)
    voltage = 2.5 + 0.5 * np.exp(-((time - 1 * NS) / (0.2 * NS)) ** 2)
    overshoot, plateau = extract.overshoot(time, voltage, 15 * NS, 25 * NS)
    assert overshoot == pytest.approx(0.5, abs=1e-3)
    assert plateau == pytest.approx(2.5, abs=1e-6)
    dip = 2.5 - 0.5 * np.exp(-((time - 1 * NS) / (0.2 * NS)) ** 2)
    assert extract.overshoot(time, dip, 15 * NS, 25 * NS)[0] == pytest.approx(0.0, abs=1e-6)


def test_overshoot_refuses_a_window_past_the_run():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ExtractionError, match="too few points"):
        extract.overshoot(time, np.ones_like(time), 15 * NS, 25 * NS)


# Worse rise time

def row(rise, step, peak):
    return {"rise": rise, "step": step, "charge": 1500.0 * step, "current": step, "peak": peak}


def test_worse_rise_picks_the_higher_peak_in_both_orders():
    rows = [row(2 * NS, 1.0, 4.9), row(10 * NS, 1.0, 3.1), row(2 * NS, 0.5, 3.0),
            row(10 * NS, 0.5, 3.4)]
    for ordered in (rows, rows[::-1]):
        worse = extract.worse_rise(ordered)
        assert [(entry["step"], entry["rise"], entry["peak"]) for entry in worse] == [
            (0.5, 10 * NS, 3.4), (1.0, 2 * NS, 4.9)]


def test_worse_rise_refuses_a_missing_rise_time():
    with pytest.raises(ExtractionError, match="rise times"):
        extract.worse_rise([row(2 * NS, 1.0, 4.9), row(10 * NS, 1.0, 3.1), row(2 * NS, 0.5, 3.0)])
    with pytest.raises(ExtractionError, match="no HBM rows"):
        extract.worse_rise([])


# Drain shift and rail capacitance

def square_law(current):
    return 0.6 + 2.0 * np.sqrt(current)


def test_drain_shift_reads_back_a_known_excess():
    current = np.geomspace(1e-6, 2.1, 400)
    table = extract.iv_table(current, square_law(current))
    gate, dibl = 1.2, 0.02
    drain = np.linspace(0, 7.5, 751)
    excess = 0.1 * np.maximum(drain - 4.0, 0) ** 2
    reading = extract.table_current(table, gate + dibl * (drain - gate) + excess)
    shift = extract.drain_shift(table, gate, drain, reading, dibl)
    expected = 0.1 * np.maximum(np.array(extract.SHIFT_VOLTAGES) - 4.0, 0) ** 2
    assert shift == pytest.approx(list(expected), abs=0.005)


def test_drain_shift_refuses_a_short_sweep_and_an_overrange_current():
    current = np.geomspace(1e-6, 2.1, 400)
    table = extract.iv_table(current, square_law(current))
    drain = np.linspace(0, 6.0, 601)
    with pytest.raises(ExtractionError, match="the shift table needs"):
        extract.drain_shift(table, 1.2, drain, np.full_like(drain, 0.1), 0.02)
    drain = np.linspace(0, 7.5, 751)
    with pytest.raises(ExtractionError, match="outside the I-V table"):
        extract.drain_shift(table, 1.2, drain, np.linspace(0.1, 3.0, drain.size), 0.02)


def rail_edge(duration, direct, slow, resistance):
    time = np.arange(0, 1 * NS + duration + 2 * NS, 0.002 * NS)
    voltage = np.clip((time - 1 * NS) / duration, 0, 1) * 3.3
    current = (direct * np.gradient(voltage, time)
               + slow * extract.slow_branch(time, voltage, resistance * slow))
    return time, voltage, current


def test_rail_capacitance_reads_back_both_branches():
    edges = [rail_edge(duration, 0.45e-12, 0.8e-12, 190.0) for duration in (0.1 * NS, 0.5 * NS,
                                                                           2 * NS)]
    direct, slow, resistance, rms = extract.rail_capacitance(edges)
    assert direct == pytest.approx(0.45e-12, rel=0.03)
    assert slow == pytest.approx(0.8e-12, rel=0.03)
    assert resistance == pytest.approx(190.0, rel=0.05)
    assert rms < 0.01


def test_rail_capacitance_refuses_no_edges_and_a_current_it_cannot_fit():
    with pytest.raises(ExtractionError, match="no rail edges"):
        extract.rail_capacitance([])
    time, voltage, current = rail_edge(0.5 * NS, 0.45e-12, 0.8e-12, 190.0)
    with pytest.raises(ExtractionError, match="misses"):
        extract.rail_capacitance([(time, voltage, -current)])


# Sweep report

def write_corner(folder, corner, rows, figures):
    place = folder / "spec" / "clamp_model" / corner
    place.mkdir(parents=True)
    lines = [",".join(hbm_sweep.COLUMNS)]
    lines += [f"{corner},{rise * 1e9:g},{step},{1500 * step},{step},{peak}"
              for rise, step, peak in rows]
    (place / "hbm.csv").write_text("\n".join(lines) + "\n")
    (place / "figures.txt").write_text("".join(f"{name} = {value}\n"
                                               for name, value in figures.items()))
    return place


FIGURES = {name: 1.0 for name in hbm_sweep.FIGURES}


def test_report_keeps_the_worse_rise_and_marks_failures(tmp_path):
    write_corner(tmp_path, "typical", [(2e-9, 1.0, 4.6), (10e-9, 1.0, 3.0), (2e-9, 2.0, 4.9),
                                       (10e-9, 2.0, 5.2)], FIGURES)
    write_corner(tmp_path, "slow", [(10e-9, 1.0, 3.5), (2e-9, 1.0, 5.3), (10e-9, 2.0, 4.0),
                                    (2e-9, 2.0, 4.2)], FIGURES)
    results = {corner: hbm_sweep.read_corner(str(tmp_path), corner)
               for corner in ("typical", "slow")}
    text = hbm_sweep.report(results, {"fast": "the run left no log"}, "schematic")
    assert "| 1 A |" in text and "5.300 V (2 ns, fail)" in text and "4.600 V (2 ns)" in text
    assert "5.200 V (10 ns, fail)" in text and "4.200 V (2 ns)" in text
    assert "5.300 V at slow, fail" in text and "5.200 V at typical, fail" in text
    assert "1 A at slow, 2 A at typical" in text
    assert "- fast: the run left no log" in text


def test_report_refuses_garbled_and_missing_corner_files(tmp_path):
    place = write_corner(tmp_path, "typical", [(2e-9, 1.0, 4.6), (10e-9, 1.0, 3.0)], FIGURES)
    assert hbm_sweep.read_corner(str(tmp_path), "slow") is None
    (place / "hbm.csv").write_text(",".join(hbm_sweep.COLUMNS) + "\ntypical,2,1.0,1500,x,4.6\n")
    with pytest.raises(hbm_sweep.ReportError, match="not numeric"):
        hbm_sweep.read_corner(str(tmp_path), "typical")
    (place / "hbm.csv").write_text("corner,step_a,peak_v\ntypical,1.0,4.6\n")
    with pytest.raises(hbm_sweep.ReportError, match="columns"):
        hbm_sweep.read_corner(str(tmp_path), "typical")
    write_corner(tmp_path, "slow", [(2e-9, 1.0, 4.6), (10e-9, 1.0, 3.0)],
                 {"vdd_peak_error_pct": 1.0})
    with pytest.raises(hbm_sweep.ReportError, match="no "):
        hbm_sweep.read_corner(str(tmp_path), "slow")
