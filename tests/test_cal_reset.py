# Reset test of the calibration FSM, on the RTL and on planted copies
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(tmp_path):
    for folder in ("rtl", "tb", "scripts"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def run_reset(project, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(project / "work"))
    if path is not None:
        environment["PATH"] = path
    result = subprocess.run([sys.executable, str(project / "scripts" / "cal_reset.py")],
                            capture_output=True, text=True, env=environment)
    match = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.M)
    return result.returncode, None if match is None else int(match.group(1))


def test_rtl_has_no_unknown_output(tmp_path):
    print("running the reset test on the RTL")
    assert run_reset(copy_project(tmp_path)) == (0, 0)


def test_missing_trim_reset_is_seen(tmp_path):
    project = copy_project(tmp_path)
    source = project / "rtl" / "jorldo_cal.sv"
    text = source.read_text()
    assert "trim       <= MID_CODE;" in text
    source.write_text(text.replace("trim       <= MID_CODE;", "", 1))
    print("running the reset test without the trim reset")
    code, unknown = run_reset(project)
    assert code == 0 and unknown is not None and unknown > 0


def test_missing_simulator_fails(tmp_path):
    project = copy_project(tmp_path)
    print("running the reset test without iverilog on PATH")
    code, unknown = run_reset(project, path="/usr/bin/nonexistent")
    assert code != 0 and unknown is None
