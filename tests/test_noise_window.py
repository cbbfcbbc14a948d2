# Comparator noise window of the noise bench against a known white density
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "noise_window_known.sp"
BENCH = ROOT / "bench" / "noise.sp"
DENSITY = math.sqrt(4 * 1.380649e-23 * 300.15 * 10e3)


def window_lines():
    """The bench's lines from the window weight to the printed figure."""
    lines = BENCH.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("let x = pi * frequency"))
    end = next(i for i, line in enumerate(lines) if line.startswith("print cmp_noise_uv"))
    return "\n".join(lines[start:end + 1])


def run_case(tmp_path, window=None, drop_window=False):
    text = CASE.read_text().replace("* window lines", window_lines())
    if window is not None:
        text = text.replace("let window = 1n", f"let window = {window}")
    if drop_window:
        text = text.replace("let window = 1n\n", "")
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    match = re.search(r"^cmp_noise_uv = ([-+0-9.eE]+)", result.stdout, re.M)
    return result, None if match is None else float(match.group(1))


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


@pytest.mark.parametrize("window", [1e-9, 4e-9])
def test_white_density_through_the_window(tmp_path, window):
    expected = 1e6 * DENSITY / math.sqrt(2 * window)
    print(f"window {window * 1e9:g} ns, expecting {expected:.1f} uV")
    result, figure = run_case(tmp_path, window=f"{window:g}")
    assert figure is not None, result.stdout + result.stderr
    assert abs(figure / expected - 1) < 0.03


def test_missing_window_fails(tmp_path):
    print("running the case with no window")
    result, figure = run_case(tmp_path, drop_window=True)
    assert figure is None
    assert re.search(r"^Error", result.stdout + result.stderr, re.M)
