# Pad stress includes and the HBM tester network of the pad benches

import os
import re

import pytest

from model import extract

TB = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tb")
VARIANTS = ("base", "wide", "esd")
MODES = ("ps", "ns", "pd", "nd", "reverse")
MODE_DECKS = {"ps": "pad_pulse.sp", "ns": "pad_ns.sp", "pd": "pad_pd.sp", "nd": "pad_nd.sp",
              "reverse": "vdd_reverse.sp"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(path):
    """Every .param name = value of an include, by name."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)\s*$", line.strip(), re.IGNORECASE)
            if match:
                name = match.group(1).lower()
                if name in found:
                    raise ValueError(f"{path}: {name} given twice")
                found[name] = number(match.group(2))
    return found


def test_number_reads_scale_letters_and_refuses_garbage():
    assert number("1.5k") == pytest.approx(1500.0)
    assert number("100e-12") == pytest.approx(1e-10)
    with pytest.raises(ValueError):
        number("ten")


def test_parameters_refuses_a_name_given_twice(tmp_path):
    path = tmp_path / "twice.spice"
    path.write_text(".param ps_amplitude_low = 140\n.param ps_amplitude_low = 150\n")
    with pytest.raises(ValueError):
        parameters(path)


@pytest.mark.parametrize("variant", VARIANTS)
def test_each_variant_gives_every_mode_two_rising_amplitudes(variant):
    found = parameters(os.path.join(TB, f"pad_stress_{variant}.spice"))
    for mode in MODES:
        low, high = found[f"{mode}_amplitude_low"], found[f"{mode}_amplitude_high"]
        print(f"{variant} {mode}: {low:g} and {high:g} V", flush=True)
        assert 0 < low < high


@pytest.mark.parametrize("mode", MODES)
def test_each_deck_steps_between_its_own_mode_amplitudes(mode):
    with open(os.path.join(TB, MODE_DECKS[mode])) as handle:
        deck = handle.read()
    expected = (f".param amplitude={{{mode}_amplitude_low + amplitude_step*"
                f"({mode}_amplitude_high - {mode}_amplitude_low)}}")
    assert expected in deck
    assert "alterparam amplitude_step=1" in deck


def test_hbm_tester_matches_the_model_sweep_at_a_2_ns_rise():
    found = parameters(os.path.join(TB, "hbm_tester.spice"))
    henries = extract.hbm_inductance(2e-9)
    print(f"2 ns rise: {henries * 1e6:.4f} uH, deck {found['hbm_henries'] * 1e6:.4f} uH", flush=True)
    assert found["hbm_henries"] == pytest.approx(henries, rel=1e-3)
    assert found["hbm_ohms"] == pytest.approx(extract.HBM_OHMS)
    assert found["hbm_farads"] == pytest.approx(extract.HBM_FARADS)
    assert found["hbm_charge"] == pytest.approx(2000.0)


def test_hbm_tester_peaks_near_the_comment_into_a_short():
    found = parameters(os.path.join(TB, "hbm_tester.spice"))
    _, per_volt = extract.hbm_peak(found["hbm_henries"])
    assert found["hbm_charge"] * per_volt == pytest.approx(1.30, abs=0.005)
