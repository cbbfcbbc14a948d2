# Thermal noise of the kit's poly resistor, which the noise bench relies on
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "rppd_noise.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def test_rppd_makes_thermal_noise(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (KIT / "models" / "cornerRES.lib").is_file(), f"no kit models under {KIT}"

    # Write the deck and the kit's start-up file beside it
    (tmp_path / "case.sp").write_text(CASE.read_text().replace("KIT_MODELS", str(KIT / "models")))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT / 'osdi' / 'r3_cmc.osdi'}\n")

    print("running rppd alone at 27 C")
    result = subprocess.run(["ngspice", "-b", "case.sp"], capture_output=True, text=True, cwd=tmp_path)
    figures = dict(re.findall(r"^(resistance|density) = ([-+0-9.eE]+)", result.stdout, re.M))
    assert set(figures) == {"resistance", "density"}, result.stdout + result.stderr

    # Compare with 4kTR at the simulated resistance
    resistance = float(figures["resistance"])
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * resistance)
    print(f"{resistance:.0f} ohm, {float(figures['density']) * 1e9:.2f} nV/sqrt(Hz) against {expected * 1e9:.2f}")
    assert resistance > 1e3
    assert float(figures["density"]) == pytest.approx(expected, rel=0.02)
