#!/usr/bin/env python3
# Summary of a trim record

import math
import re
import statistics
import sys
from pathlib import Path

MODEL_FIGURES = ["trimmed_error_mv", "untrimmed_error_mv", "ea_offset_mv", "comparator_trip_mv",
                 "comparator_trip_swapped_mv", "step0_mv", "step1_mv", "step2_mv", "step3_mv", "step4_mv",
                 "carry_mv", "settle_residue_mv", "final_code"]
SWEEP_FIGURES = ["plant_deviation_mv", "plant_deviation_near_mv", "step_min_mv", "step_max_mv", "settle_residue_mv"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def read_samples(folder, names):
    """{sample: {name: value}} from each run's log, and the samples whose log lacks a figure."""
    samples, failed = {}, []
    for log in sorted(folder.glob("*/command.log"), key=lambda path: [int(n) for n in re.findall(r"\d+", path.parent.name)]):
        found = {}
        for line in log.read_text().splitlines():
            match = LINE.match(line.strip())
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    pass
        if all(name in found and math.isfinite(found[name]) for name in names):
            samples[log.parent.name] = found
        else:
            failed.append(log.parent.name)
    return samples, failed


def table(samples, names):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Samples", "     - Least", "     - Mean", "     - Sigma", "     - Greatest"]
    for name in names:
        values = [found[name] for found in samples.values()]
        if not values:
            continue
        sigma = statistics.stdev(values) if len(values) > 1 else 0.0
        lines += [f"   * - {name}", f"     - {len(values)}", f"     - {min(values):.3f}",
                  f"     - {statistics.fmean(values):.3f}", f"     - {sigma:.3f}", f"     - {max(values):.3f}"]
    return lines


def main():
    if len(sys.argv) != 2:
        print("usage: trim_record.py RECORD_FOLDER")
        return 2
    record = Path(sys.argv[1])
    out = []

    # Trim model over the samples
    print(f"reading {record / 'model'}", file=sys.stderr)
    samples, failed = read_samples(record / "model" / "spec" / "trim_model", MODEL_FIGURES)
    out += ["Trim model", "----------", "", f"{len(samples)} samples with every figure, {len(failed)} without.", ""]
    out += table(samples, MODEL_FIGURES)
    if samples:
        worst = max(samples, key=lambda name: samples[name]["trimmed_error_mv"])
        moved = sum(found["final_code"] != 16 for found in samples.values())
        out += ["", f"Worst trimmed error: {samples[worst]['trimmed_error_mv']:.3f} mV ({worst}).",
                f"Samples whose final code is not 16: {moved}."]
    if failed:
        out += ["", "Samples without figures: " + ", ".join(failed) + "."]

    # VOUT against code
    print(f"reading {record / 'sweep'}", file=sys.stderr)
    sweeps, failed = read_samples(record / "sweep" / "spec" / "trim_sweep", SWEEP_FIGURES)
    out += ["", "VOUT against code", "-----------------", "", f"{len(sweeps)} samples with every figure, {len(failed)} without.", ""]
    out += table(sweeps, SWEEP_FIGURES)
    if failed:
        out += ["", "Samples without figures: " + ", ".join(failed) + "."]

    print("\n".join(out))
    return 0 if samples and sweeps else 1


if __name__ == "__main__":
    sys.exit(main())
