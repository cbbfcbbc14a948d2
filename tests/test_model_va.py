# Compiled state-space model in ngspice
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = Path(__file__).parent / "cases"
LSB = 2.43e-3


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    folder = tmp_path_factory.mktemp("model")
    print("compiling model/jorldo.va")
    subprocess.run(["openvaf", "-o", str(folder / "jorldo.osdi"), str(ROOT / "model" / "jorldo.va")],
                   check=True, capture_output=True)
    return folder


@pytest.fixture(scope="module")
def transient(osdi):
    print("running the wake-up, trim, load and shutdown transient")
    text = fit.run_ngspice((CASES / "model_transient.sp").read_text(), "transient", osdi, [])
    values = dict(re.findall(r"^(level_\w+|low_5ma) = ([-+0-9.eE]+)$", text, re.M))
    assert len(values) == 7, text[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_wake_up_settles_in_4_us(transient):
    print(f"VOUT 4 us after EN: {transient['level_wake']:.6f} V")
    assert abs(transient["level_wake"] - 1.2) < 0.1 * LSB


def test_trim_step_is_one_lsb(transient):
    step = transient["level_17"] - transient["level_16"]
    print(f"code 16 to 17: {step * 1e3:.3f} mV")
    assert abs(step / LSB - 1) < 0.02


def test_trim_step_settles_in_1_us(transient):
    residue = transient["level_17_1us"] - transient["level_17"]
    print(f"residue 1 us after the trim step: {residue / LSB:.4f} LSB")
    assert abs(residue) < 0.1 * LSB


def test_load_step_recovers(transient):
    print(f"0.1 to 5 mA: lowest {transient['low_5ma']:.4f} V, end {transient['level_5ma']:.6f} V")
    assert transient["low_5ma"] > 1.0
    assert abs(transient["level_5ma"] - 1.2 - LSB) < 1e-3


def test_enable_low_discharges(transient):
    print(f"VOUT 4.5 us after EN fell: {transient['level_off'] * 1e3:.3f} mV")
    assert abs(transient["level_off"]) < 0.1


def test_compiled_model_matches_state_space(osdi):
    print("PSRR of the tt fit: compiled model against the numpy state space")
    params = fit.load_parameters(CASES / "model_tt.json")
    deck = fit.prepend_osdi(fit.model_psrr_deck(params, 27, 1.8, 1.2), "./jorldo.osdi")
    fit.run_ngspice(deck, "psrr", osdi, ["psrr_model.txt"])
    freq, vectors = fit.read_wrdata(osdi / "psrr_model.txt", ["v(vout)"])
    compiled = -20 * np.log10(np.abs(vectors["v(vout)"]))
    numpy = fit.model_psrr_db(params, freq, 27)
    print(f"at 100 kHz: {fit.value_at(freq, compiled, 1e5):.3f} and {fit.value_at(freq, numpy, 1e5):.3f} dB")
    assert np.max(np.abs(compiled - numpy)) < 0.01
