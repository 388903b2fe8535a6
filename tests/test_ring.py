# Pad ring check on bad databases

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "flow" / "ring_check.py"


def openroad(script, *arguments):
    path = shutil.which("openroad")
    if path is None:
        pytest.fail("openroad is not installed")
    run = subprocess.run([path, "-python", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script),
                          *map(str, arguments)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def check(database):
    print(f"checking {database.name}")
    return openroad(CHECK, database, "--cells", 2)


def test_missing_database_fails(tmp_path):
    status, output = check(tmp_path / "2_floorplan.odb")
    assert status != 0
    assert "no database" in output


def test_garbled_database_fails(tmp_path):
    database = tmp_path / "2_floorplan.odb"
    database.write_bytes(bytes(range(256)) * 16)
    status, output = check(database)
    assert status != 0
    assert "ring_faults = 0" not in output


def test_text_file_fails(tmp_path):
    database = tmp_path / "2_floorplan.odb"
    database.write_text("not a database\n")
    status, output = check(database)
    assert status != 0
    assert "ring_faults = 0" not in output


def test_database_without_design_fails(tmp_path):
    database = tmp_path / "2_floorplan.odb"
    writer = tmp_path / "write_empty.py"
    writer.write_text("import sys\nimport odb\nodb.write_db(odb.dbDatabase.create(), sys.argv[1])\n")
    status, output = openroad(writer, database)
    assert status == 0 and database.is_file(), output
    status, output = check(database)
    assert status != 0
    assert "holds no design" in output
