# Double-injection loop gain against a loop with a known answer
import re
import shutil
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).parent / "cases" / "tian_known.sp"


def run_case(tmp_path, sign):
    deck = tmp_path / "case.sp"
    deck.write_text(CASE.read_text().replace(".param sign = 1", f".param sign = {sign}"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^error = ([-+0-9.eE]+)", result.stdout, re.M)
    if result.returncode != 0 or match is None:
        raise RuntimeError("ngspice gave no error figure:\n" + result.stdout + result.stderr)
    return float(match.group(1))


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_known_loop_matches(tmp_path):
    print("running the known loop")
    assert run_case(tmp_path, 1) < 1e-6


def test_inverted_loop_is_seen(tmp_path):
    print("running the known loop with its sign inverted")
    assert run_case(tmp_path, -1) > 0.5


def test_garbled_deck_fails(tmp_path):
    deck = tmp_path / "case.sp"
    deck.write_text(CASE.read_text().replace("let loopgain", "let loopgain_missing"))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert re.search(r"^error = ", result.stdout, re.M) is None
