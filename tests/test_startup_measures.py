# Ready time and expected code of the startup bench against known waveforms
import re
import shutil
from pathlib import Path

import pytest

from bench_lines import bench_lines, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "startup_measures_known.sp"
BENCH = ROOT / "bench" / "startup.sp"


def run_case(tmp_path, changes=()):
    text = CASE.read_text()
    text = text.replace("* ready lines", bench_lines(BENCH, "meas tran t_en", "let ready_at_end"))
    text = text.replace("* code lines", bench_lines(BENCH, "let last =", "end"))
    text = text.replace(".endc", "print t_ready_us ready_at_end code\n.endc")
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return run_deck(text, tmp_path)


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_known_wake_up(tmp_path):
    print("running the known wake-up: expected code 21.6, final code 21, ready 19 us after EN")
    result, figures = run_case(tmp_path)
    assert "expected_code" in figures, result.stdout + result.stderr
    assert figures["trial_code"] == 24
    assert abs(figures["untrimmed_mv"] + 14) < 0.05
    assert abs(figures["step_mv"] - 2.5) < 0.02
    assert abs(figures["expected_code"] - 21.6) < 0.02
    assert abs(figures["code_error"] - 0.6) < 0.02
    assert figures["code"] == 21
    assert abs(figures["t_ready_us"] - 18.995) < 0.02
    assert figures["ready_at_end"] == 1


def test_search_down(tmp_path):
    print("running the known wake-up mirrored: VOUT 14 mV high, trial code 8")
    changes = [("1.186 7.6u 1.186 7.602u 1.206 9.6u 1.206", "1.214 7.6u 1.214 7.602u 1.194 9.6u 1.194"),
               ("v4 trim4_b 0 pwl(0 0 7.6u 0 7.602u 1.2)", "v4 trim4_b 0 0")]
    result, figures = run_case(tmp_path, changes)
    assert figures.get("trial_code") == 8, result.stdout + result.stderr
    assert abs(figures["expected_code"] - 10.4) < 0.02
    assert figures["code"] == 5
    assert abs(figures["code_error"] - 5.4) < 0.02


@pytest.mark.parametrize("change", [("vdone done 0 pwl(0 0 20u 0 20.01u 1.2)", "vdone done 0 0"),
                                    ("9.602u 1.199)", "9.602u 1.215)")],
                         ids=["done never rises", "VOUT outside 1 % at the end"])
def test_not_ready_reads_over_the_limit(tmp_path, change):
    print(f"running with {change[1]}")
    result, figures = run_case(tmp_path, [change])
    assert abs(figures["t_ready_us"] - 29.995) < 0.02, result.stdout + result.stderr
    assert figures["ready_at_end"] == 0


@pytest.mark.parametrize("change", [("1.1u 2)", "1.1u 1)"),
                                    ("7.602u 1.206 9.6u 1.206", "7.602u 1.186 9.6u 1.186")],
                         ids=["one strobe", "DAC does not move"])
def test_broken_search_gives_no_expected_code(tmp_path, change):
    print(f"running with {change[1]}")
    result, figures = run_case(tmp_path, [change])
    assert "expected_code" not in figures and "code_error" not in figures
    assert "t_ready_us" in figures, result.stdout + result.stderr
    assert not re.search(r"^Error", result.stdout + result.stderr, re.M)
