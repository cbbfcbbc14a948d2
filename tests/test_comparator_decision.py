# Offset and decision-time lines of the comparator bench against known waveforms
import re
import shutil
from pathlib import Path

import pytest

from bench_lines import bench_lines, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "comparator_decision_known.sp"
BENCH = ROOT / "bench" / "comparator.sp"
FIRST_FLIP = "13.110u 0 13.111u 1.2"
SECOND_FLIP = "37.114u 1.2 37.115u 0"


def run_case(tmp_path, changes=()):
    text = CASE.read_text().replace("* comparator lines", bench_lines(BENCH, "let half", 'echo "decision_ns'))
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return run_deck(text, tmp_path)


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_known_flips(tmp_path):
    print("running the known flips: 8 ns after the strobe, then 12 ns")
    result, figures = run_case(tmp_path)
    assert "decision_ns" in figures, result.stdout + result.stderr
    print(f"decision_ns = {figures['decision_ns']:.3f}, offset_mv = {figures['offset_mv']:.4f}")
    assert abs(figures["decision_ns"] - 12) < 0.1
    assert abs(figures["offset_mv"] + 0.4175) < 0.002


def test_slower_flip_first(tmp_path):
    print("running the flips in the other order: 12 ns after the strobe, then 8 ns")
    changes = [(FIRST_FLIP, "13.114u 0 13.115u 1.2"), (SECOND_FLIP, "37.110u 1.2 37.111u 0")]
    result, figures = run_case(tmp_path, changes)
    assert "decision_ns" in figures, result.stdout + result.stderr
    assert abs(figures["decision_ns"] - 12) < 0.1


def test_flip_a_strobe_later(tmp_path):
    print("running with the first flip one strobe later, 30 ns after it")
    changes = [(FIRST_FLIP, "14.332u 0 14.333u 1.2")]
    result, figures = run_case(tmp_path, changes)
    assert "decision_ns" in figures, result.stdout + result.stderr
    assert abs(figures["decision_ns"] - 30) < 0.1
    assert abs(figures["offset_mv"] + 0.4175 - 1) < 0.002


@pytest.mark.parametrize("change", [(SECOND_FLIP, "37.114u 1.2"), ("vstrobe strobe", "vstrobe strobe_elsewhere")],
                         ids=["dout never falls", "no strobe"])
def test_missing_input_fails(tmp_path, change):
    print(f"running with {change[1]}")
    result, figures = run_case(tmp_path, [change])
    assert "decision_ns" not in figures
    assert re.search(r"error|no such vector|failed", result.stdout + result.stderr, re.I)
