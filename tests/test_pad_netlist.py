# Pad diode netlist check tests

import pytest

from measure.pad_netlist import NetlistError, figures, main, pad_diodes

JOINED = """\
* pad_diodes, extracted by Magic
.subckt pad_diodes PAD VDD VSS
X0 VSS PAD dantenna l=8u w=30u
X1 PAD VDD dpantenna l=0.78u w=32u
X2 PAD VDD dpantenna l=0.78u
+ w=32u
C0 PAD VSS 1f
.ends pad_diodes
"""

# the N+ diode on a plate of its own, as an extraction without the joined plates gives it
SPLIT = JOINED.replace("X0 VSS PAD dantenna", "X0 VSS pad_ dantenna")

ESD = """\
.subckt haclamp PAD CORE VDD VSS
X0 VDD PAD VSS diodevdd_4kv
X1 VDD PAD VSS diodevss_4kv
X2 VDD PAD VSS diodevss_4kv
.ends haclamp
"""


def test_joined_plates_put_every_diode_on_pad():
    assert figures(pad_diodes(JOINED, "pad_diodes")) == {"pad_diodes_on_pad": 3, "pad_diodes_off_pad": 0}


def test_split_plate_fails():
    found = pad_diodes(SPLIT, "pad_diodes")
    assert ("dantenna", "pad_") in found
    with pytest.raises(NetlistError, match="VSS"):
        figures(found)


def test_one_side_off_pad_is_counted():
    text = JOINED.replace("X2 PAD VDD dpantenna", "X2 PAD_B VDD dpantenna")
    assert figures(pad_diodes(text, "pad_diodes"))["pad_diodes_off_pad"] == 1


def test_esd_diodes_take_pad_second():
    found = pad_diodes(ESD, "haclamp")
    assert found == [("diodevdd_4kv", "PAD"), ("diodevss_4kv", "PAD"), ("diodevss_4kv", "PAD")]
    swapped = ESD.replace("X0 VDD PAD VSS diodevdd_4kv", "X0 PAD VDD VSS diodevdd_4kv")
    with pytest.raises(NetlistError, match="VDD"):
        figures(pad_diodes(swapped, "haclamp"))


def test_missing_cell_or_diodes_fail():
    with pytest.raises(NetlistError, match="no subcircuit"):
        pad_diodes(JOINED, "haclamp")
    with pytest.raises(NetlistError, match="no pad diode"):
        figures(pad_diodes(".subckt pad_diodes PAD VDD VSS\nC0 PAD VSS 1f\n.ends\n", "pad_diodes"))


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("+ X0 VSS PAD dantenna\n")
    assert main([str(garbled)]) == 1
    good = tmp_path / "good.spice"
    good.write_text(JOINED)
    assert main([str(good)]) == 0
    assert "pad_diodes_off_pad = 0" in capsys.readouterr().out
