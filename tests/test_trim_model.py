# Trim model: plant levels, figures read from ngspice and the search in Icarus
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import trim_model  # noqa: E402

# Unequal steps, so that a swapped bit order, half or sign shows (V)
OFFSET = 1.0e-3
STEPS = [2.0e-3, 4.1e-3, 8.3e-3, 16.0e-3]
CARRY = 2.4e-3
LOW_STEPS = [2.2e-3, 4.5e-3, 8.9e-3, 17.5e-3]
UNIFORM = [2.5e-3 * 2 ** i for i in range(4)]


def test_plant_levels_known_answer():
    print("building VOUT(code) from an offset and unequal steps in each half")
    levels = trim_model.plant_levels(OFFSET, STEPS, CARRY, LOW_STEPS)
    assert len(levels) == 32
    assert levels[16] == pytest.approx(1.0e-3)
    assert levels[17] == pytest.approx(3.0e-3)
    assert levels[24] == pytest.approx(17.0e-3)
    assert levels[31] == pytest.approx(31.4e-3)
    assert levels[15] == pytest.approx(-1.4e-3)
    assert levels[14] == pytest.approx(-3.6e-3)
    assert levels[7] == pytest.approx(-18.9e-3)
    assert levels[0] == pytest.approx(-34.5e-3)


def test_offset_and_steps_round_trip():
    print("recovering the offset and steps from the levels of the measured codes")
    levels = trim_model.plant_levels(OFFSET, STEPS, CARRY, LOW_STEPS)
    measured = {code: trim_model.VREF + levels[code] for code, _ in trim_model.SEQUENCE}
    offset, steps, carry, low_steps = trim_model.offset_and_steps(measured)
    assert offset == pytest.approx(OFFSET)
    assert steps == pytest.approx(STEPS)
    assert carry == pytest.approx(CARRY)
    assert low_steps == pytest.approx(LOW_STEPS)


def test_offset_and_steps_missing_code_fails():
    print("dropping code 7 from the measured levels")
    measured = {code: 1.2 for code, _ in trim_model.SEQUENCE if code != 7}
    with pytest.raises(ValueError):
        trim_model.offset_and_steps(measured)


def test_plant_levels_rejects_bad_input():
    print("giving four steps, then a NaN offset")
    with pytest.raises(ValueError):
        trim_model.plant_levels(OFFSET, STEPS[:3], CARRY, LOW_STEPS)
    with pytest.raises(ValueError):
        trim_model.plant_levels(float("nan"), STEPS, CARRY, LOW_STEPS)


def test_read_figures():
    print("reading measure lines, then missing, garbled and repeated ones")
    text = "level16              =  1.198642e+00 from=  8.0e-07 to=  1.0e-06\ntrip_v = -1.45e-3\nother = 3\n"
    assert trim_model.read_figures(text, ["level16", "trip_v"]) == {"level16": 1.198642, "trip_v": -1.45e-3}
    with pytest.raises(ValueError):
        trim_model.read_figures(text, ["level16", "level0"])
    with pytest.raises(ValueError):
        trim_model.read_figures("level16 = 1.19.8\n", ["level16"])
    with pytest.raises(ValueError):
        trim_model.read_figures("level16 = nan\n", ["level16"])
    with pytest.raises(ValueError):
        trim_model.read_figures("level16 = 1.2\nlevel16 = 1.3\n", ["level16"])


def test_search_known_answer(tmp_path):
    # Ideal code 13.6 at 2.5 mV a step. The first search keeps codes below +1.4 mV (14),
    # the second codes below -1.6 mV (12), and the rounded mean is 13.
    print("running the FSM in Icarus on a plant with a known answer")
    levels = trim_model.plant_levels((16 - 13.6) * 2.5e-3, UNIFORM, 2.5e-3, UNIFORM)
    codes = trim_model.run_search(tmp_path, levels, 1.4e-3, -1.6e-3)
    assert codes == {"first_search_code": 14, "second_search_code": 12, "final_code": 13}


def test_search_with_swapped_offset_sign(tmp_path):
    # The same comparator offset with the other sign moves both searches the other way.
    print("running the FSM in Icarus with the comparator offset of the other sign")
    levels = trim_model.plant_levels((16 - 13.6) * 2.5e-3, UNIFORM, 2.5e-3, UNIFORM)
    codes = trim_model.run_search(tmp_path, levels, -1.6e-3, 1.4e-3)
    assert codes == {"first_search_code": 12, "second_search_code": 14, "final_code": 13}


def test_search_with_short_plant_fails(tmp_path):
    print("running the FSM in Icarus on a plant file with too few numbers")
    with pytest.raises(trim_model.BenchError):
        trim_model.run_search(tmp_path, [0.0] * 20, 0.0, 0.0)


def test_bench_without_signoff_files_fails(tmp_path):
    print("starting the bench without SIGNOFF_HEADER")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "trim_model.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "trimmed_error_mv" not in result.stdout
