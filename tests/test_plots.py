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
    print("reading a signoff line with a range among its figures")
    out = tmp_path / "trim_span-tt"
    out.mkdir()
    (tmp_path / "trim_span-tt.log").write_text(
        "trim_span tt: level_now=1.1598..1.24, span_mv=38.792, step_min_mv=2.481\nrow trim_span, met\n")
    assert plots.bench_figures(out, "trim_span") == {"span_mv": 38.792, "step_min_mv": 2.481}


def test_bench_figures_missing_fail(tmp_path):
    out = tmp_path / "loop-tt"
    out.mkdir()
    with pytest.raises(plots.PlotError):
        plots.bench_figures(out, "loop")
    (tmp_path / "loop-tt.log").write_text("loop tt: ngspice: Error: no data\n")
    with pytest.raises(plots.PlotError):
        plots.bench_figures(out, "loop")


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
