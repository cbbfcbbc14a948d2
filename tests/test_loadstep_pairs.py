# Load step's lv pair lines against known node waveforms
import re
import shutil
from pathlib import Path

import pytest

from bench_lines import bench_lines, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loadstep_pairs_known.sp"
BENCH = ROOT / "bench" / "loadstep.sp"
NAMES = ["pair_follower_step_v", "pair_follower_release_v", "pair_cascode_step_v",
         "pair_cascode_release_v", "pair_shunt_step_v",
         "pair_shunt_release_v", "pair_m1_step_v", "pair_m1_release_v"]
EXPECTED = {"pair_follower_step_v": 1.25, "pair_follower_release_v": 1.45,
            "pair_cascode_step_v": 0.55, "pair_cascode_release_v": 0.85,
            "pair_shunt_step_v": 0.6, "pair_shunt_release_v": 0.95,
            "pair_m1_step_v": 1.1, "pair_m1_release_v": 1.05}


def run_case(tmp_path, drop=None):
    text = CASE.read_text().replace("* pair lines", bench_lines(BENCH, "let step_window", "print pair_follower_step_v"))
    if drop is not None:
        text, count = re.subn(rf"^{drop} .*\n", "", text, flags=re.M)
        assert count == 1, f"no source {drop} in the case"
    return run_deck(text, tmp_path, r"^(pair_\w+) = ([-+0-9.eE]+)")


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_known_pairs(tmp_path):
    print("running the known waveforms through the pair lines")
    result, figures = run_case(tmp_path)
    assert set(figures) == set(NAMES), result.stdout + result.stderr
    for name in NAMES:
        print(f"{name}: {figures[name]:.4f} V, expecting {EXPECTED[name]} V")
        assert abs(figures[name] - EXPECTED[name]) < 1e-3


@pytest.mark.parametrize("source", ["vshunt", "vset", "vmid", "vlevel"])
def test_missing_node_fails(tmp_path, source):
    print(f"running the case without {source}")
    result, figures = run_case(tmp_path, drop=source)
    assert not figures
    assert re.search(r"error|no such vector", result.stdout + result.stderr, re.I)
