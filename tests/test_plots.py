# Readers of the datasheet plot script
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402


def test_codes_from_trim_lines():
    print("decoding codes 16, 1 and 30 from five trim lines at 1.2 V")
    bits = {4: [1, 0, 1], 3: [0, 0, 1], 2: [0, 0, 1], 1: [0, 0, 1], 0: [0, 1, 0]}
    table = {"time": np.arange(3.0)}
    for bit, levels in bits.items():
        table[f"v(xdut.trim{bit}_b)"] = 1.2 * np.array(levels, dtype=float)
    assert list(plots.decode_codes(table, 1.2)) == [16, 1, 30]


def test_codes_need_every_line():
    table = {"time": np.arange(2.0), "v(xdut.trim4_b)": np.zeros(2)}
    with pytest.raises(plots.PlotError):
        plots.decode_codes(table, 1.2)


def test_bench_figures(tmp_path):
    print("reading the plain tt line among two, with a range among its figures")
    out = tmp_path / "startup-tt"
    out.mkdir()
    (tmp_path / "startup-tt.log").write_text(
        "startup tt: level_now=1.1598..1.24, t_ready_us=16.448, code=15\n"
        "startup tt en_time=1e-07 vin_ramp=1e-05: t_ready_us=24.648, code=15\n"
        "row en_to_vout, met on the schematic: 16.44753 us (at most 25) at tt\n")
    assert plots.bench_figures(out, "startup", "tt", []) == {"t_ready_us": 16.448, "code": 15}
    assert plots.bench_figures(out, "startup", "tt", ["vin_ramp=1e-5"])["t_ready_us"] == 24.648


def test_bench_figures_missing_fail(tmp_path):
    out = tmp_path / "loop-tt"
    out.mkdir()
    with pytest.raises(plots.PlotError):
        plots.bench_figures(out, "loop", "tt", [])
    (tmp_path / "loop-tt.log").write_text("loop tt: ngspice: Error: no data\n")
    with pytest.raises(plots.PlotError):
        plots.bench_figures(out, "loop", "tt", [])
    (tmp_path / "loop-tt.log").write_text("loop slow_cold: pm_inner_deg=60.1\n")
    with pytest.raises(plots.PlotError):
        plots.bench_figures(out, "loop", "tt", [])


def test_rerun_must_match(tmp_path):
    print("holding a rerun to signoff's figure, equal, off by 1 % and absent")
    (tmp_path / "run.log").write_text("undershoot_mv = 7.6625012e+01\n")
    plots.check_rerun(tmp_path, {"undershoot_mv": 76.625}, "undershoot_mv")
    with pytest.raises(plots.PlotError):
        plots.check_rerun(tmp_path, {"undershoot_mv": 77.4}, "undershoot_mv")
    (tmp_path / "run.log").write_text("Error: measure failed\n")
    with pytest.raises(plots.PlotError):
        plots.check_rerun(tmp_path, {"undershoot_mv": 76.625}, "undershoot_mv")


def test_table_reader(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout)\n 0 1.2\n 1e-9 1.19\n 2e-9 1.18\n")
    table = plots.read_table(path)
    assert list(table) == ["time", "v(vout)"]
    assert table["v(vout)"][2] == pytest.approx(1.18)
    path.write_text(" time v(vout)\n 0 1.2 5\n 1e-9 1.19 5\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path)


def test_usable_runs():
    print("judging signoff outputs: clean, missed row, failed simulation, no figures")
    good = "startup tt: vout_error_mv=1.23, code=15\nrow regulation_typical, met on the schematic: 1.23 mV\n"
    missed = good + "row wakeup_lv_pair, missed on the schematic: 1.59 V (at most 1.32) at tt\n"
    failed = "noise tt: ngspice: Error: no data saved for Noise analysis\n"
    assert plots.usable(good, "startup", 0)
    assert plots.usable(missed, "startup", 1)
    assert not plots.usable(good, "startup", 1)
    assert not plots.usable(failed, "noise", 1)
    assert not plots.usable("Not a sign-off.\n", "startup", 0)


def test_codes_hold_through_edges():
    print("switching code 16 to 8 with the lines 2 ns apart, which must not draw 0")
    table = {"time": np.arange(8.0) * 1e-9}
    levels = {4: [1, 1, 1, 0, 0, 0, 0, 0], 3: [0, 0, 0, 0, 0, 1, 1, 1]}
    for bit in range(5):
        table[f"v(xdut.trim{bit}_b)"] = 1.2 * np.array(levels.get(bit, [0] * 8), dtype=float)
    assert list(plots.decode_codes(table, 1.2)) == [16, 16, 16, 16, 16, 8, 8, 8]


def test_codes_keep_a_long_code():
    print("keeping a code that lasts 10 ns")
    table = {"time": np.arange(12.0) * 1e-9}
    for bit in range(5):
        table[f"v(xdut.trim{bit}_b)"] = np.zeros(12)
    table["v(xdut.trim0_b)"] = 1.2 * np.array([0] + [1] * 10 + [0], dtype=float)
    assert list(plots.decode_codes(table, 1.2)) == [0] + [1] * 10 + [0]
