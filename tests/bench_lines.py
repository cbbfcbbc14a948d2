# Bench measure lines run on known waveforms
import re
import subprocess


def bench_lines(bench, first, last):
    """The bench's lines from the one starting with first to the next one starting with last."""
    lines = bench.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(first))
    end = next(i for i, line in enumerate(lines) if i > start and line.startswith(last))
    return "\n".join(lines[start:end + 1])


def run_deck(text, tmp_path, pattern=r"^(\w+) = ([-+0-9.eE]+)$"):
    """Run a case deck in ngspice and read its printed figures."""
    deck = tmp_path / "case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    figures = {name: float(value) for name, value in re.findall(pattern, result.stdout, re.M)}
    return result, figures
