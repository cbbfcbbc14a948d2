# Load step's lv pair lines against known node waveforms
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loadstep_pairs_known.sp"
BENCH = ROOT / "bench" / "loadstep.sp"
NAMES = ["pair_follower_step_v", "pair_follower_release_v", "pair_shunt_step_v",
         "pair_shunt_release_v", "pair_m1_step_v", "pair_m1_release_v"]
EXPECTED = {"pair_follower_step_v": 1.2, "pair_follower_release_v": 1.4,
            "pair_shunt_step_v": 0.6, "pair_shunt_release_v": 0.95,
            "pair_m1_step_v": 1.1, "pair_m1_release_v": 1.05}


def pair_lines():
    """The bench's lines from the step window to the printed pairs."""
    lines = BENCH.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("let step_window"))
    end = next(i for i, line in enumerate(lines) if line.startswith("print pair_follower_step_v"))
    return "\n".join(lines[start:end + 1])


def run_case(tmp_path, drop=None):
    text = CASE.read_text().replace("* pair lines", pair_lines())
    if drop is not None:
        text, count = re.subn(rf"^{drop} .*\n", "", text, flags=re.M)
        assert count == 1, f"no source {drop} in the case"
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {name: float(value) for name, value in
               re.findall(r"^(pair_\w+) = ([-+0-9.eE]+)", result.stdout, re.M)}
    return result, figures


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_known_pairs(tmp_path):
    print("running the known waveforms through the pair lines")
    result, figures = run_case(tmp_path)
    assert set(figures) == set(NAMES), result.stdout + result.stderr
    for name in NAMES:
        print(f"{name}: {figures[name]:.4f} V, expecting {EXPECTED[name]} V")
        assert abs(figures[name] - EXPECTED[name]) < 1e-3


@pytest.mark.parametrize("source", ["vshunt", "vset"])
def test_missing_node_fails(tmp_path, source):
    print(f"running the case without {source}")
    result, figures = run_case(tmp_path, drop=source)
    assert not figures
    assert re.search(r"error|no such vector", result.stdout + result.stderr, re.I)
