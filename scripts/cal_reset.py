#!/usr/bin/env python3
# Calibration FSM reset test in Icarus

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "jorldo_cal.sv", ROOT / "tb" / "jorldo_cal_reset_tb.sv"]
FINISHED = "reset test finished"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")


def fail(message):
    print(f"error: {message}", flush=True)
    return 1


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cal_reset"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "jorldo_cal_reset_tb.vvp"

    # Find the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not on PATH")

    # Compile
    print("compiling " + " ".join(str(source.relative_to(ROOT)) for source in SOURCES), flush=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        return fail(f"iverilog exited with {compiled.returncode}")

    # Simulate
    print("simulating", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    unknown = None
    finished = False
    for line in simulated.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            unknown = int(match.group(1))
            continue
        finished = finished or line.strip() == FINISHED
        print("  " + line, flush=True)
    sys.stdout.write(simulated.stderr)
    if simulated.returncode != 0:
        return fail(f"vvp exited with {simulated.returncode}")
    if not finished or unknown is None:
        return fail("the reset test stopped before its end")

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
