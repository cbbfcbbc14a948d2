#!/usr/bin/env python3
# Datasheet plots from named runs

import argparse
import re
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/jorldo.toml"
BUILD = ROOT / "build" / "plots"
DOC = ROOT / "doc"
LAYOUT_PICTURE = DOC / "jorldo_core_layout.png"
LARGEST_PNG = 100_000
ERROR = re.compile(r"^\s*(error\b|error:|fatal)|simulation\(s\) aborted|timestep too small|unable to open",
                   re.IGNORECASE)
VIEW = "jorldo_core extracted, other cells as schematics"
TRIM_LINES = [f"v(xdut.trim{bit}_b)" for bit in (4, 3, 2, 1, 0)]


class PlotError(Exception):
    pass


def commit():
    """Return the checkout's commit, marked when the tree has local changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git gave no commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with local changes" if dirty else "")


def find_decks(out, bench, corner, at):
    """The deck of the plain corner, or of the corner with the given parameters."""
    if not at:
        deck = out / "spec" / bench / corner / "run.sp"
        return [deck] if deck.is_file() else []
    return sorted(out.glob(f"spec/{bench}/{corner}_*/run.sp"))


def usable(output, bench, code):
    """Whether a signoff sim left runs to plot: a missed row does, a failed simulation does not."""
    lines = output.splitlines()
    figures = [line for line in lines if line.startswith(f"{bench} ")]
    missed = [line for line in lines if line.startswith("row ") and ", missed" in line]
    ran = bool(figures) and all("=" in line and not re.search(r"ngspice:|\berror\b", line, re.I)
                                for line in figures)
    return ran and (code == 0 or bool(missed))


def signoff_run(bench, corner, at, reuse, revision):
    """Run one bench at one corner through signoff and return its folder, deck and commit."""
    name = f"{bench}-{corner}" + "".join(f"-{item.replace('=', '_')}" for item in at)
    out = BUILD / name
    decks = find_decks(out, bench, corner, at)
    if reuse and decks:
        print(f"{name}: reusing the run in {out.relative_to(ROOT)}", flush=True)
    else:
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        for item in at:
            command += ["--at", item]
        print(f"{name}: " + " ".join(command[:2] + [str(part) for part in command[2:]]), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (BUILD / f"{name}.log").write_text(result.stdout + result.stderr)
        for line in result.stdout.splitlines():
            if line.startswith(f"{bench} ") or (line.startswith("row ") and ", missed" in line):
                print("  " + line, flush=True)
        if not usable(result.stdout, bench, result.returncode):
            raise PlotError(f"signoff sim of {bench} at {corner} exited with {result.returncode}")
        decks = find_decks(out, bench, corner, at)
        (out / "commit.txt").write_text(revision + "\n")
    if len(decks) != 1:
        raise PlotError(f"expected one deck of {bench} in {out}, found {len(decks)}")
    if not (out / "commit.txt").is_file():
        raise PlotError(f"the run in {out} has no commit.txt")
    return out, decks[0], (out / "commit.txt").read_text().strip()


def bench_figures(out, bench, corner, at):
    """Figures that signoff printed for the plain corner, or for the corner with parameters."""
    log = out.parent / f"{out.name}.log"
    if not log.is_file():
        raise PlotError(f"no signoff log {log.name} beside the run")
    runs = []
    for line in log.read_text().splitlines():
        label, _, figures = line.partition(": ")
        if label == f"{bench} {corner}" if not at else label.startswith(f"{bench} {corner} "):
            runs.append(figures)
    if len(runs) != 1:
        raise PlotError(f"{log.name} holds {len(runs)} figure lines of {bench} at {corner}, not one")
    figures = {}
    for name, value in re.findall(r"(\w+)=([^,\s]+)", runs[0]):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    if not figures:
        raise PlotError(f"{log.name} holds no figures of {bench}")
    return figures


def check_rerun(wave, figures, name):
    """Fail unless the rerun printed the same figure as signoff's run."""
    text = (wave / "run.log").read_text()
    match = re.search(rf"^(?:\w+\.)?{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if match is None:
        raise PlotError(f"the rerun printed no {name}")
    value, expected = float(match.group(1)), figure_of(figures, name)
    if abs(value - expected) > 1e-3 * max(abs(expected), 1e-9):
        raise PlotError(f"the rerun gave {name} = {value}, signoff's run {expected}")
    print(f"  rerun matches signoff's {name} = {expected:g}", flush=True)


def figure_of(figures, name):
    if name not in figures:
        raise PlotError(f"the run printed no {name}")
    return figures[name]


def rerun(out, deck, lines, reuse):
    """Rerun signoff's deck with lines added at the end of its control block."""
    wave = out / "wave"
    if reuse and (wave / "run.log").is_file() and not (wave / "failed").exists():
        print(f"  reusing the waveforms in {wave.relative_to(ROOT)}", flush=True)
        return wave
    shutil.rmtree(wave, ignore_errors=True)
    wave.mkdir()
    # Copy every file that signoff put beside the deck, such as the FSM image for d_cosim.
    for path in deck.parent.iterdir():
        if path.is_file() and not path.name.startswith("run.log"):
            shutil.copy(path, wave / path.name)
    shutil.copy(out / "spice" / ".spiceinit", wave / ".spiceinit")
    text = (wave / "run.sp").read_text()
    if text.count("\n.endc") != 1:
        raise PlotError(f"{deck} has no single .endc")
    added = "\n".join(["set wr_singlescale", "set wr_vecnames", *lines])
    (wave / "run.sp").write_text(text.replace("\n.endc", "\n" + added + "\n.endc"))
    print(f"  rerunning ngspice in {wave.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=wave, capture_output=True, text=True)
    (wave / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        (wave / "failed").touch()
        raise PlotError(f"ngspice failed in {wave}: " + "; ".join(errors[:3] or [f"exit {result.returncode}"]))
    return wave


def read_table(path):
    """Read a wrdata table with a header line into {name: column}."""
    if not path.is_file():
        raise PlotError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise PlotError(f"{path.name} holds no data")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        raise PlotError(f"{path.name} has {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_complex(path):
    """Read a wrdata table of one complex vector as frequency and values."""
    if not path.is_file():
        raise PlotError(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path.read_text().splitlines()[1:], ndmin=2)
    if data.shape[1] != 3 or len(data) < 10:
        raise PlotError(f"{path.name} is not one complex vector")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def deck_parameter(deck, name):
    """Value of a .param line that signoff wrote into the deck."""
    match = re.search(rf"^\.param {name}\s*=\s*([-+0-9.eE]+)\s*$", deck.read_text(), re.M)
    if match is None:
        raise PlotError(f"{deck} sets no {name}")
    return float(match.group(1))


def decode_codes(table, vlogic, shortest=5e-9):
    """Trim code at each time point from the five buffered trim lines.

    A code that lasts less than shortest is drawn as the one before it, because the five
    lines switch a few ns apart and would otherwise draw false codes at each step.
    """
    time = table["time"]
    code = np.zeros(len(time), dtype=int)
    for name in TRIM_LINES:
        if name not in table:
            raise PlotError(f"no {name} in the wake-up table")
        code = 2 * code + (table[name] > vlogic / 2)
    starts = np.flatnonzero(np.diff(code)) + 1
    bounds = [0, *starts, len(code)]
    held = code.copy()
    for first, end in zip(bounds[:-1], bounds[1:]):
        last_time = time[end] if end < len(time) else np.inf
        if first > 0 and last_time - time[first] < shortest:
            held[first:end] = held[first - 1]
    return held


def finish(figure, png, source):
    """Add the source line, save a small PNG and check its size."""
    text = textwrap.fill(f"Generated by doc/plots.py from {source}", 150)
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")
    figure.savefig(png, dpi=100)
    size = png.stat().st_size
    print(f"  wrote {png.relative_to(ROOT)} ({size // 1000} kB)", flush=True)
    if size > LARGEST_PNG:
        raise PlotError(f"{png.name} is {size} bytes, more than {LARGEST_PNG}")


def source_line(bench, corner, at, revision):
    options = "".join(f" --at {item}" for item in at)
    return f"signoff sim {CONFIG} {bench} --corner {corner}{options}, commit {revision}, {VIEW}"


def plot_loadstep(plt, corner, reuse, revision):
    out, deck, revision = signoff_run("loadstep", corner, [], reuse, revision)
    wave = rerun(out, deck, ["wrdata loadstep_wave.txt v(vout)"], reuse)
    figures = bench_figures(out, "loadstep", corner, [])
    check_rerun(wave, figures, "undershoot_mv")
    table = read_table(wave / "loadstep_wave.txt")
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.plot(table["time"] * 1e6, table["v(vout)"], color="C0", linewidth=1)
    for edge, label in ((2.0, "0.1 to 5 mA"), (6.0, "5 to 0.1 mA")):
        axis.axvline(edge, color="0.6", linestyle=":", linewidth=1)
        axis.annotate(label, (edge, axis.get_ylim()[1]), textcoords="offset points", xytext=(4, -12), fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"Load step and release with 20 ns edges, loadstep bench, {corner}\n"
                   f"undershoot {figure_of(figures, 'undershoot_mv'):.1f} mV, "
                   f"release peak {figure_of(figures, 'release_peak_v'):.3f} V", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, DOC / "plot_loadstep.png", source_line("loadstep", corner, [], revision))
    plt.close(figure)


def plot_loop(plt, corner, reuse, revision, load):
    at = [f"iload={load}"]
    out, deck, revision = signoff_run("loop", corner, at, reuse, revision)
    wave = rerun(out, deck, ["setplot ac2", "wrdata loop_inner.txt loopgain",
                             "setplot ac6", "wrdata loop_outer.txt loopgain"], reuse)
    figures = bench_figures(out, "loop", corner, at)
    check_rerun(wave, figures, "pm_inner_deg")
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for name, label, color in (("inner", "inner FVF loop", "C0"), ("outer", "outer loop", "C1")):
        frequency, gain = read_complex(wave / f"loop_{name}.txt")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=color, label=label)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=color)
    magnitude.axhline(0, color="0.6", linewidth=0.8)
    magnitude.set_ylabel("gain (dB)")
    magnitude.legend(fontsize=8)
    magnitude.grid(True, alpha=0.3)
    magnitude.set_title(f"Loop gains at {float(load) * 1e3:g} mA, loop bench, {corner}\n"
                        f"inner margin {figure_of(figures, 'pm_inner_deg'):.1f} deg at "
                        f"{figure_of(figures, 'ugb_inner_mhz'):.1f} MHz, outer margin "
                        f"{figure_of(figures, 'pm_outer_deg'):.1f} deg at "
                        f"{figure_of(figures, 'ugb_outer_mhz'):.2f} MHz", fontsize=10)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, DOC / "plot_loop.png", source_line("loop", corner, at, revision))
    plt.close(figure)


def model_curve(corner, reuse, revision):
    """PSRR of the fitted model from a run of the model bench at the same corner."""
    out = BUILD / f"model-{corner}"
    found = sorted(out.glob(f"spec/model/{corner}/psrr_model.txt"))
    if reuse and found and (out / "commit.txt").is_file():
        print(f"model-{corner}: reusing the run in {out.relative_to(ROOT)}", flush=True)
    else:
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(out)]
        print(f"model-{corner}: " + " ".join(command[:2] + [str(part) for part in command[2:]]), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (BUILD / f"model-{corner}.log").write_text(result.stdout + result.stderr)
        for line in result.stdout.splitlines():
            if line.startswith("model "):
                print("  " + line, flush=True)
        if result.returncode != 0:
            raise PlotError(f"signoff sim of model at {corner} exited with {result.returncode}")
        (out / "commit.txt").write_text(revision + "\n")
        found = sorted(out.glob(f"spec/model/{corner}/psrr_model.txt"))
    if len(found) != 1:
        raise PlotError(f"the model run in {out} left {len(found)} PSRR tables, not one")
    frequency, gain = read_complex(found[0])
    return frequency, -20 * np.log10(np.abs(gain)), (out / "commit.txt").read_text().strip()


def plot_psrr(plt, corner, reuse, current):
    out, deck, revision = signoff_run("psrr", corner, [], reuse, current)
    wave = rerun(out, deck, ["wrdata psrr_wave.txt rejection_db"], reuse)
    figures = bench_figures(out, "psrr", corner, [])
    check_rerun(wave, figures, "psrr_100k_db")
    table = read_table(wave / "psrr_wave.txt")
    model_frequency, model_db, model_revision = model_curve(corner, reuse, current)
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.semilogx(table["frequency"], table["rejection_db"], color="C0", label="transistors (psrr bench)")
    axis.semilogx(model_frequency, model_db, color="C1", linestyle="--", label="state-space model (model bench)")
    source = source_line("psrr", corner, [], revision) + f"; signoff sim {CONFIG} model --corner {corner}, " \
        f"commit {model_revision}"
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title(f"Supply rejection at 5 mA, psrr bench, {corner}\n"
                   f"{figure_of(figures, 'psrr_dc_db'):.1f} dB at DC, "
                   f"{figure_of(figures, 'psrr_100k_db'):.1f} dB at 100 kHz, "
                   f"{figure_of(figures, 'psrr_1m_db'):.1f} dB at 1 MHz", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, DOC / "plot_psrr.png", source)
    plt.close(figure)


def plot_startup(plt, corner, reuse, revision):
    out, deck, revision = signoff_run("startup", corner, [], reuse, revision)
    wave = rerun(out, deck, ["wrdata startup_wave.txt v(vout) v(en) v(done) " + " ".join(TRIM_LINES)], reuse)
    figures = bench_figures(out, "startup", corner, [])
    check_rerun(wave, figures, "t_ready_us")
    table = read_table(wave / "startup_wave.txt")
    vlogic = deck_parameter(deck, "vlogic")
    code = decode_codes(table, vlogic)
    time_us = table["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(time_us, table["v(vout)"], color="C0", linewidth=1, label="VOUT")
    top.plot(time_us, table["v(en)"], color="0.6", linewidth=0.8, label="EN")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=8, loc="lower right")
    top.grid(True, alpha=0.3)
    top.set_title(f"Wake-up with calibration at 1 mA, startup bench, {corner}\n"
                  f"ready {figure_of(figures, 't_ready_us'):.1f} us after EN, error "
                  f"{figure_of(figures, 'vout_error_mv'):.1f} mV, final code "
                  f"{figure_of(figures, 'code'):.0f}", fontsize=10)
    bottom.step(time_us, code, where="post", color="C1", linewidth=1, label="trim code")
    done = table["v(done)"] > vlogic / 2
    if done.any():
        bottom.axvline(time_us[np.argmax(done)], color="C2", linestyle=":", label="done")
    bottom.set_ylim(-1, 32)
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, DOC / "plot_startup.png", source_line("startup", corner, [], revision))
    plt.close(figure)
    print(f"  final code {code[-1]}", flush=True)


def plot_trim(plt, corner, reuse, revision):
    out, deck, revision = signoff_run("trim_span", corner, [], reuse, revision)
    wave = rerun(out, deck, ["setplot const", "print level > trim_levels.txt"], reuse)
    figures = bench_figures(out, "trim_span", corner, [])
    check_rerun(wave, figures, "span_mv")
    path = wave / "trim_levels.txt"
    if not path.is_file():
        raise PlotError("ngspice wrote no trim levels")
    levels = [float(value) for value in re.findall(r"^\s*\d+\s+([-+0-9.eE]+)\s*$", path.read_text(), re.M)]
    if len(levels) != 32:
        raise PlotError(f"read {len(levels)} trim levels, not 32")
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.plot(range(32), np.array(levels), marker="o", markersize=3, color="C0")
    axis.axhline(1.2, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VOUT (V)")
    axis.set_title(f"VOUT against trim code, trim_span bench, {corner}\n"
                   f"span {figure_of(figures, 'span_mv'):.1f} mV from mid-scale, steps "
                   f"{figure_of(figures, 'step_min_mv'):.2f} to {figure_of(figures, 'step_max_mv'):.2f} mV",
                   fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    finish(figure, DOC / "plot_trim.png", source_line("trim_span", corner, [], revision))
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from named runs")
    parser.add_argument("plots", nargs="*", default=["loadstep", "loop", "psrr", "startup", "trim"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--load", default="5e-3", help="load of the loop plot in A")
    parser.add_argument("--reuse", action="store_true", help="take an earlier signoff run from build/plots")
    arguments = parser.parse_args()

    # Load matplotlib without a display
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("error: matplotlib is not installed (python3 -m pip install matplotlib)", flush=True)
        return 1

    revision = commit()
    print(f"plots from commit {revision}", flush=True)
    BUILD.mkdir(parents=True, exist_ok=True)

    # Check the layout picture
    if not LAYOUT_PICTURE.is_file():
        print(f"error: {LAYOUT_PICTURE.relative_to(ROOT)} is missing (make layout-picture)", flush=True)
        return 1
    print(f"layout picture {LAYOUT_PICTURE.relative_to(ROOT)} reused as it is", flush=True)

    # Make each plot
    makers = {
        "loadstep": lambda: plot_loadstep(plt, arguments.corner, arguments.reuse, revision),
        "loop": lambda: plot_loop(plt, arguments.corner, arguments.reuse, revision, arguments.load),
        "psrr": lambda: plot_psrr(plt, arguments.corner, arguments.reuse, revision),
        "startup": lambda: plot_startup(plt, arguments.corner, arguments.reuse, revision),
        "trim": lambda: plot_trim(plt, arguments.corner, arguments.reuse, revision),
    }
    failed = 0
    for name in arguments.plots:
        if name not in makers:
            print(f"error: no plot named {name}", flush=True)
            return 1
        try:
            makers[name]()
        except PlotError as error:
            print(f"error: {name}: {error}", flush=True)
            failed += 1
    print(f"{len(arguments.plots) - failed} of {len(arguments.plots)} plots made", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
