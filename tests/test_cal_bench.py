# Calibration bench: expected codes, case checks and one case in ngspice
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cal_bench  # noqa: E402

GOOD = {"t_en": 1.0e-6, "t_done": 17.25e-6, "done_final": 1.0, "code": 14.0, "vout_error_mv": 1.0,
        "cmp_en_after": 0.0, "strobe_after": 0.0}


def test_expected_code_known_answers():
    print("rounding rule on ideal codes with known search results")
    # Searches end at 14 and 15, and the rounded mean is 15 where a truncated one gives 14.
    assert cal_bench.expected_code(15.45, 0.5) == 15
    assert cal_bench.expected_code(13.6, 0.5) == 14
    assert cal_bench.expected_code(13.6, -0.5) == 14
    assert cal_bench.expected_code(9.49, 4.0) == 9
    assert cal_bench.expected_code(0.49, 0.5) == 0
    assert cal_bench.expected_code(31.99, -0.5) == 31


def test_search_result_edges():
    print("search results at and beyond the ends of the code range")
    assert cal_bench.search_result(-0.01) == 0
    assert cal_bench.search_result(5.0) == 4
    assert cal_bench.search_result(5.01) == 5
    assert cal_bench.search_result(32.49) == 31


def test_worst_quantisation_of_the_rule():
    print("rounding rule over every R3 case of the bench")
    for case in cal_bench.quantisation_cases():
        assert abs(cal_bench.expected_code(case.ideal, case.offset) - case.ideal) <= 1.0


def test_judge_passes_a_good_case():
    print("judging a case that met every check")
    assert cal_bench.judge(cal_bench.Case("good", 13.6, 0.5), GOOD) == []


@pytest.mark.parametrize("change, reason", [
    ({"code": 13.0}, "code 13"),
    ({"done_final": 0.0}, "done never rose"),
    ({"t_done": 26.5e-6}, "after EN"),
    ({"vout_error_mv": 6.5}, "VOUT error"),
    ({"cmp_en_after": 1.2}, "comparator"),
    ({"strobe_after": 1.2}, "comparator"),
])
def test_judge_fails_each_check(change, reason):
    print(f"judging a case with {change}")
    reasons = cal_bench.judge(cal_bench.Case("bad", 13.6, 0.5), GOOD | change)
    assert any(reason in text for text in reasons)


def test_case_deck_sources():
    print("writing the deck of an EN toggle case")
    case = cal_bench.Case("toggle", 13.6, 0.5, en_drop=6e-6)
    deck = cal_bench.case_deck(case)
    assert case.en_rises() == [1e-6, 8e-6]
    assert "voff=0.006 " in deck
    assert "step4=0.04" in deck and "step0=0.0025" in deck
    assert "offset=0.00125" in deck
    assert "tran 10n 3.6e-05" in deck


def test_one_case_in_ngspice(tmp_path):
    print("running one case through ngspice, Icarus and the models")
    for name in (*cal_bench.MODELS, cal_bench.FSM):
        shutil.copyfile(ROOT / "build" / name, tmp_path / name)
    case = cal_bench.Case("code 13.60, offset +0.5", 13.6, 0.5)
    figures = cal_bench.run_case(tmp_path, case, 0)
    assert figures["code"] == 14
    assert cal_bench.judge(case, figures) == []


def test_garbled_output_fails():
    print("reading a case's output with a garbled code")
    text = "t_en = 1e-06\nt_done = 1.7e-05\ndone_final = 1\ncode = 1.4.0\n"
    with pytest.raises(ValueError):
        cal_bench.read_figures(text, cal_bench.FIGURES)


def test_missing_models_fail(tmp_path):
    print("starting the bench in a copy without built models")
    shutil.copytree(ROOT / "scripts", tmp_path / "scripts")
    result = subprocess.run([sys.executable, str(tmp_path / "scripts" / "cal_bench.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/local/bin:/usr/bin:/bin",
                                                                 "SIGNOFF_DIR": str(tmp_path / "work")})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
