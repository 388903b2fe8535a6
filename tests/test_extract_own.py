# Own extracted netlist tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from extract_own import ExtractError, esd_devices, merge  # noqa: E402

PORTS = ["PAD", "CORE", "VDD", "VSS"]

# the kit deck's order: collector, base, emitter
DECK = """\
.SUBCKT haclamp PAD VDD VSS CORE
D$1 VSS VDD PAD diodevdd_4kv m=1
D$2 VDD VSS PAD diodevss_4kv m=1
.ENDS haclamp
"""

MAGIC = """\
* NGSPICE file created from haclamp_flat.ext - technology: ihp-sg13g2

.subckt haclamp_flat VDD PAD CORE VSS
X0 PAD VDD CORE VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.45u
C0 PAD VSS 9.4f
.ends
"""


def test_deck_terminals_take_the_kits_order():
    assert esd_devices(DECK, PORTS) == [("diodevdd_4kv", ["VDD", "PAD", "VSS"]),
                                        ("diodevss_4kv", ["VDD", "PAD", "VSS"])]


def test_device_off_the_ports_fails():
    with pytest.raises(ExtractError, match="no port"):
        esd_devices(DECK.replace("D$1 VSS VDD PAD", "D$1 VSS VDD$1 PAD"), PORTS)
    with pytest.raises(ExtractError, match="terminals"):
        esd_devices("D$1 VSS PAD diodevdd_4kv m=1\n", PORTS)


def test_merge_orders_ports_and_adds_diodes():
    text = merge(MAGIC, "haclamp_flat", "haclamp", PORTS, esd_devices(DECK, PORTS))
    lines = text.splitlines()
    assert ".subckt haclamp PAD CORE VDD VSS" in lines
    assert "XESD0 VDD PAD VSS diodevdd_4kv" in lines
    assert "XESD1 VDD PAD VSS diodevss_4kv" in lines
    assert any(line.startswith("X0 ") and line.endswith("pre_layout=0") for line in lines)
    assert "C0 PAD VSS 9.4f" in lines
    assert lines[-1] == ".ends haclamp"


def test_merge_refuses_a_port_mismatch():
    with pytest.raises(ExtractError, match="no port CORE"):
        merge(MAGIC.replace(" CORE VSS\n", " VSS\n"), "haclamp_flat", "haclamp", PORTS, [])
    with pytest.raises(ExtractError, match="other than other_flat"):
        merge(MAGIC, "other_flat", "haclamp", PORTS, [])


def test_bent_resistor_gets_its_segment_length():
    from extract_own import deck_resistors, mend_resistor, number
    assert number("0.99242m") == pytest.approx(992.42e-6)
    assert number("48.5u") == pytest.approx(48.5e-6)
    deck = deck_resistors("R$399 VDD RC VSS rppd w=0.5u l=49.625u ps=0.18u b=19 m=1\n")
    mended = mend_resistor("X80 RC VDD VSS rppd l=0.99242m w=0.5u", deck)
    assert mended == "X80 RC VDD VSS rppd w=0.5u l=48.5u b=19 ps=0.18u"
    straight = "X402 a_1_2# GATE VSS rppd l=9u w=2u"
    assert mend_resistor(straight, deck) == straight
    with pytest.raises(ExtractError, match="2 rppd"):
        mend_resistor("X80 RC VDD VSS rppd l=0.99242m w=0.5u", deck + deck)
    with pytest.raises(ExtractError, match="unreadable"):
        number("12x")
