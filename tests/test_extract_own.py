# Own extracted netlist tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

from extract_own import ExtractError, esd_devices, merge, without_esd  # noqa: E402

PORTS = ["PAD", "CORE", "VDD", "VSS"]

# the kit deck's order: collector, base, emitter
DECK = """\
.SUBCKT haclamp PAD VDD VSS CORE
D$1 VSS VDD PAD diodevdd_4kv m=1
D$2 VDD VSS PAD diodevss_4kv m=1
.ENDS haclamp
"""

WIRING = """\
* haclamp, extracted by Magic
.subckt haclamp PAD CORE VDD VSS
X0 PAD VDD CORE VSS sg13_hv_nmos w=1u l=0.45u pre_layout=0
Cw0 PAD VSS 9.4e-15
.ends haclamp
"""

SCHEMATIC = """\
.subckt pad_diodes_esd PAD VDD VSS
xdp0 VDD PAD VSS diodevdd_4kv
xdn0 VDD PAD VSS
+ diodevss_4kv
.ends pad_diodes_esd
"""


def test_deck_terminals_take_the_kits_order():
    assert esd_devices(DECK, PORTS) == [("diodevdd_4kv", ["VDD", "PAD", "VSS"]),
                                        ("diodevss_4kv", ["VDD", "PAD", "VSS"])]


def test_device_off_the_ports_fails():
    with pytest.raises(ExtractError, match="no port"):
        esd_devices(DECK.replace("D$1 VSS VDD PAD", "D$1 VSS VDD$1 PAD"), PORTS)
    with pytest.raises(ExtractError, match="terminals"):
        esd_devices("D$1 VSS PAD diodevdd_4kv m=1\n", PORTS)


def test_schematic_loses_only_its_esd_diodes():
    text, dropped = without_esd(SCHEMATIC)
    assert dropped == 2
    assert "diodev" not in text
    assert ".subckt pad_diodes_esd PAD VDD VSS" in text


def test_merge_adds_diodes_after_the_header():
    text = merge(WIRING, "haclamp", PORTS, esd_devices(DECK, PORTS))
    lines = text.splitlines()
    head = lines.index(".subckt haclamp PAD CORE VDD VSS")
    assert lines[head + 1] == "XESD0 VDD PAD VSS diodevdd_4kv"
    assert lines[head + 2] == "XESD1 VDD PAD VSS diodevss_4kv"
    assert "Cw0 PAD VSS 9.4e-15" in lines
    assert lines[-1] == ".ends haclamp"


def test_merge_refuses_a_port_mismatch():
    with pytest.raises(ExtractError, match="not haclamp"):
        merge(WIRING.replace("PAD CORE VDD VSS\n", "PAD VDD CORE VSS\n"), "haclamp", PORTS, [])
    with pytest.raises(ExtractError, match="2 subcircuits"):
        merge(WIRING + WIRING, "haclamp", PORTS, [])
