# Verilog view of the cell with the self-test controller

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import lef  # noqa: E402
import rails  # noqa: E402

CONTROLLER = os.path.join(ROOT, "rtl", "selftest.sv")
TOP = os.path.join(ROOT, "tests", "cases", "view_selftest.sv")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def test_ports_are_the_lef_pins():
    ports = re.search(r"module haclamp \(([^)]*)\);", lef.verilog()).group(1)
    names = [port.strip().lstrip("\\").strip() for port in ports.split(",")]
    assert sorted(names) == sorted(rails.PIN_NAMES[name] for name in lef.PINS)
    assert not {"VDD", "VSS"} & set(names)
    assert names[:5] == ["iovdd", "iovss", "iovss_clamp", "vdd", "vss"]


def test_controller_passes_through_the_view(tmp_path):
    view = tmp_path / "haclamp.v"
    lef.write_verilog(view)

    # compile and run one self-test
    print("compiling the view with the controller")
    binary = tmp_path / "view_selftest.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(binary), str(view), CONTROLLER, TOP],
                   check=True)
    run = subprocess.run([tool("vvp"), "-n", str(binary)], check=True, capture_output=True, text=True)
    print(run.stdout)
    assert "pass = 1 stuck_off = 0 stuck_on = 0 slow_release = 0" in run.stdout


def test_yosys_reads_the_view_as_a_black_box(tmp_path):
    view = tmp_path / "haclamp.v"
    lef.write_verilog(view)
    script = f"read_verilog -lib {view}; read_verilog -sv {CONTROLLER}; hierarchy -check -top selftest; stat"
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr


def test_missing_pin_fails(monkeypatch):
    monkeypatch.setattr(lef, "VIEW_ORDER", lef.VIEW_ORDER[:-1])
    with pytest.raises(RuntimeError):
        lef.verilog()
