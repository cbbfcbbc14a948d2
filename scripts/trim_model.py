#!/usr/bin/env python3
# Trim model on one mismatch sample

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VREF = 1.2
MID_CODE = 16
BITS = 5

# Code sequence of the regulator bench, each code with its hold time (s)
# Code 16 is the operating point, so it needs the least, and the 9 LSB step to code 15 the most.
# Bits 0 to 3 are stepped up from 16 and down from 15. The DAC's step is about 10 % smaller at
# mid-scale than at either end, so steps taken at one end put 0.5 LSB of error into the other.
SEQUENCE = [(16, 1.0e-6), (17, 1.4e-6), (18, 1.4e-6), (20, 1.4e-6), (24, 1.6e-6),
            (15, 1.8e-6), (14, 1.4e-6), (13, 1.4e-6), (11, 1.4e-6), (7, 1.6e-6)]
LOW_CODE = 15

# Every code for the record: up from 16, then down from 15 after a 16 LSB step
SWEEP = [(16, 1.0e-6)] + [(code, 1.2e-6) for code in range(17, 32)] + [(15, 2.0e-6)] + \
        [(code, 1.2e-6) for code in range(14, -1, -1)]
EDGE = 2e-9
WINDOW = 0.2e-6

# A level whose last two windows differ by more than this is not settled (V)
SETTLE_LIMIT = 0.05e-3

REGULATOR_DECK = """\
jorldo trim model, regulator offset and DAC steps
.include "{header}"
.include "{netlist}"
.include "{root}/spice/jorldo_analog.spice"
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies and references, calibration off, 1 mA load
vin vin 0 {{vdd}}
vlogic vlogic 0 {{vlogic}}
xiref vin iref iref_mirror
.include "{root}/bench/iref_mirror.inc"
vref vref_source 0 {vref}
rref vref_source vref 10k
ven en 0 {{vlogic}}
iload vout 0 1m

* trim codes in sequence
{trim_sources}
vswap swap 0 0
vstrobe strobe 0 0
vcmp cmp_en 0 0

* regulator with its loop-break ports joined
xdut vin 0 vout vout gate gate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog

.control
* reach the operating point at code 16 through a 5 us transient, since Newton and stepping fail
* Its step is 2 ns, because a 5 ns step can turn the first steps to NaN (timestep too small at iref).
optran 0 0 0 2n 5u 0
save v(vout)
* The 50 ns step limit is 25 times the default here and moves no settled level by 1 uV.
tran 10n {stop} 0 50n

* average the last two windows of each code
{measures}
.endc
.end
"""

COMPARATOR_DECK = """\
jorldo trim model, comparator trip points behind the swap switches
.include "{header}"
.include "{netlist}"
* reltol 5e-5 as in the comparator bench, where 1e-4 once stalled as the latch resolved
.options method=gear reltol=5e-5

vlogic vlogic 0 {{vlogic}}

* VOUT level under test, through 1 ohm onto 300 pF
vvout vout_source 0 dc {vref}
rvout vout_source vout 1
xcout vout 0 cap_cmim w=447e-6 l=447e-6

* VREF behind 10 kohm
vvref vref_source 0 {vref}
rvref vref_source vref 10k

* strobe at 1.1 us through kit buffers, enable after 0.2 us so the latch starts cleared
vstrobe strobe_source 0 pulse(0 {{vlogic}} 1.1u 2n 2n 98n 1.2u)
rstrobe strobe_source strobe_in 100
xstrobe strobe strobe_in vlogic 0 sg13g2_buf_1
vswap swap_source 0 dc 0
rswap swap_source swap_in 100
xswap_buffer swap swap_in vlogic 0 sg13g2_buf_1
venable enable_source 0 pwl(0 0 0.2u 0 0.202u {{vlogic}})
renable enable_source enable_in 100
xenable cmp_en enable_in vlogic 0 sg13g2_buf_1

xswap vlogic 0 vout vref swap outp outn cmp_en jorldo_swap
xcmp vlogic 0 outp outn strobe cmp_en dout jorldo_comparator
xload dout_load dout vlogic 0 sg13g2_buf_1

.control
save v(dout)
let trips = vector(2)
let state = 0

* bisect VOUT - VREF in each swap state, reading the decision as the strobe ends, as the FSM does
* One strobe a run is enough, because the VREF pin recovers from a kick well within the FSM's 1.2 us.
while state lt 2
  let swap_level = state * {vlogic_value}
  alter vswap dc = $&swap_level
  let low = -{span}
  let high = {span}
  let step = 0
  while step lt {bisections}
    let middle = (low + high) / 2
    let level = {vref} + middle
    alter vvout dc = $&level
    * Cap the step at 2 ns: with the default cap one mismatch sample stopped with a time step
    * too small as the strobe rose.
    tran 10n 1.25u 0 2n
    meas tran decision find v(dout) at=1.19u
    if (decision gt {half}) eq (state eq 0)
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let trips[state] = (low + high) / 2
  let state = state + 1
end

let trip_v = trips[0]
let trip_swapped_v = trips[1]
echo "trip_v = $&trip_v"
echo "trip_swapped_v = $&trip_swapped_v"
.endc
.end
"""

# Bisection range and depth of the comparator bench (V): 9 halvings of 51.2 mV leave 0.1 mV
TRIP_SPAN = 25.6e-3
BISECTIONS = 9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to find definition|can't find|unknown model", re.I | re.M)


class BenchError(Exception):
    pass


def bit(code, index):
    return (code >> index) & 1


def plant_levels(offset, steps, carry, low_steps):
    """VOUT - VREF at each code (V).

    offset is the level at code 16, steps[i] the rise as bit i of codes 16 to 31 goes high, carry
    the fall from 16 to 15, and low_steps[i] the fall as bit i of codes 0 to 15 goes low.
    """
    if len(steps) != BITS - 1 or len(low_steps) != BITS - 1:
        raise ValueError(f"{len(steps)} and {len(low_steps)} steps given, {BITS - 1} each expected")
    for value in (offset, carry, *steps, *low_steps):
        if not math.isfinite(value):
            raise ValueError(f"plant value {value} is not finite")
    levels = []
    for code in range(2 ** BITS):
        if bit(code, BITS - 1):
            levels.append(offset + sum(steps[i] * bit(code, i) for i in range(BITS - 1)))
        else:
            levels.append(offset - carry - sum(low_steps[i] * (1 - bit(code, i)) for i in range(BITS - 1)))
    return levels


def offset_and_steps(levels):
    """Offset at code 16, the steps up from there, the carry to 15 and the steps down from 15 (V)."""
    missing = [code for code, _ in SEQUENCE if code not in levels]
    if missing:
        raise ValueError(f"no level for code {missing[0]}")
    middle = levels[MID_CODE]
    steps = [levels[MID_CODE + (1 << i)] - middle for i in range(BITS - 1)]
    low_steps = [levels[LOW_CODE] - levels[LOW_CODE - (1 << i)] for i in range(BITS - 1)]
    return middle - VREF, steps, middle - levels[LOW_CODE], low_steps


def read_figures(text, names):
    """The value of each name from 'name = number' lines; a missing, repeated or garbled one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} is given twice")
        if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
            raise ValueError(f"{match[1]} = {match[2]} is not a number")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return found


def code_ends(sequence):
    ends, time = [], 0.0
    for code, hold in sequence:
        time += hold
        ends.append((code, time))
    return ends


def trim_sources(sequence):
    """One PWL source a trim bit, stepping through the codes with 2 ns edges."""
    lines = []
    for i in reversed(range(BITS)):
        points = [(0.0, bit(sequence[0][0], i))]
        for (code, _), (_, start) in zip(sequence[1:], code_ends(sequence)):
            if bit(code, i) != points[-1][1]:
                points += [(start, points[-1][1]), (start + EDGE, bit(code, i))]
        text = " ".join(f"{time:.6g} " + ("{vlogic}" if level else "0") for time, level in points)
        lines.append(f"vt{i} trim{i} 0 pwl({text})")
    return "\n".join(lines)


def level_measures(sequence):
    lines = []
    for code, end in code_ends(sequence):
        for name, stop in ((f"level{code}", end), (f"early{code}", end - WINDOW)):
            lines.append(f"meas tran {name} avg v(vout) from={stop - WINDOW:.4g} to={stop:.4g}")
    return "\n".join(lines)


def run_ngspice(deck, work, name):
    path = work / f"{name}.sp"
    log = work / f"{name}.log"
    path.write_text(deck)
    print(f"{name}: ngspice -b {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    failed = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERRORS.search(line)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {done.returncode}"
        raise BenchError(f"{name} simulation failed ({reason}), see {log}")
    return done.stdout


def measure_regulator(work, header, netlist, sequence=SEQUENCE):
    deck = REGULATOR_DECK.format(header=header, netlist=netlist, root=ROOT, vref=VREF,
                                 stop=f"{code_ends(sequence)[-1][1]:.4g}", trim_sources=trim_sources(sequence),
                                 measures=level_measures(sequence))
    names = [f"{kind}{code}" for code, _ in sequence for kind in ("level", "early")]
    values = read_figures(run_ngspice(deck, work, "regulator"), names)
    residue = max(abs(values[f"level{code}"] - values[f"early{code}"]) for code, _ in sequence)
    if residue > SETTLE_LIMIT:
        raise BenchError(f"VOUT still moved by {residue * 1e3:.3f} mV in the last window of a code")
    return {code: values[f"level{code}"] for code, _ in sequence}, residue


def measure_comparator(work, header, netlist, vlogic):
    deck = COMPARATOR_DECK.format(header=header, netlist=netlist, vref=VREF, vlogic_value=vlogic,
                                  half=vlogic / 2, span=TRIP_SPAN, bisections=BISECTIONS)
    values = read_figures(run_ngspice(deck, work, "comparator"), ["trip_v", "trip_swapped_v"])
    edge = TRIP_SPAN * (1 - 2.0 ** -(BISECTIONS - 1))
    for name, value in values.items():
        if abs(value) >= edge:
            raise BenchError(f"{name} = {value} reached the end of the +-{TRIP_SPAN * 1e3:g} mV search")
    return values["trip_v"], values["trip_swapped_v"]


def run_search(work, levels, trip, trip_swapped):
    plant = work / "plant.txt"
    plant.write_text("".join(f"{value:.9e}\n" for value in (*levels, trip, trip_swapped)))
    image = work / "jorldo_trim_tb.vvp"
    sources = [ROOT / "rtl" / "jorldo_cal.sv", ROOT / "tb" / "jorldo_trim_tb.sv"]
    print("search: iverilog and vvp on the plant", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}")
    simulated = subprocess.run(["vvp", "-n", str(image), f"+plant={plant}"], capture_output=True, text=True, cwd=work)
    (work / "search.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0 or re.search(r"(?m)^error:", simulated.stdout):
        raise BenchError(f"the search in Icarus failed, see {work / 'search.log'}")
    codes = read_figures(simulated.stdout, ["first_search_code", "second_search_code", "final_code"])
    code = codes["final_code"]
    if code != int(code) or not 0 <= code < 2 ** BITS:
        raise BenchError(f"final code {code} is out of range")
    return {name: int(value) for name, value in codes.items()}


def sweep(work, header, netlist):
    """VOUT at every code against the plant built from the ten codes of the short bench."""
    try:
        levels, residue = measure_regulator(work, header, netlist, SWEEP)
        plant = plant_levels(*offset_and_steps(levels))
    except (BenchError, ValueError) as error:
        print(f"error: {error}")
        return 1
    for code in range(2 ** BITS):
        print(f"vout_code{code}_mv = {(levels[code] - VREF) * 1e3:.4f}")
    deviation = max(abs(levels[code] - VREF - plant[code]) for code in range(2 ** BITS))
    near = max(abs(levels[code] - VREF - plant[code]) for code in range(MID_CODE - 4, MID_CODE + 5))
    steps_all = [levels[code + 1] - levels[code] for code in range(2 ** BITS - 1)]
    print(f"settle_residue_mv = {residue * 1e3:.4f}")
    print(f"step_min_mv = {min(steps_all) * 1e3:.4f}")
    print(f"step_max_mv = {max(steps_all) * 1e3:.4f}")
    print(f"plant_deviation_mv = {deviation * 1e3:.4f}")
    print(f"plant_deviation_near_mv = {near * 1e3:.4f}")
    return 0


def main():
    # Find the run's files
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vlogic = float(os.environ["SIGNOFF_VLOGIC"])
    except (KeyError, ValueError) as error:
        print(f"error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VLOGIC must be set ({error})")
        return 1
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"error: {tool} is not on PATH")
            return 1
    work.mkdir(parents=True, exist_ok=True)
    print(f"trim model at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', 'none')}",
          flush=True)

    if "--sweep" in sys.argv[1:]:
        return sweep(work, header, netlist)

    try:
        # Measure the regulator and the comparator
        levels, residue = measure_regulator(work, header, netlist)
        offset, steps, carry, low_steps = offset_and_steps(levels)
        trip, trip_swapped = measure_comparator(work, header, netlist, vlogic)

        # Run the FSM against the plant
        plant = plant_levels(offset, steps, carry, low_steps)
        codes = run_search(work, plant, trip, trip_swapped)
    except (BenchError, ValueError) as error:
        print(f"error: {error}")
        return 1

    # Report
    print(f"ea_offset_mv = {offset * 1e3:.4f}")
    for i, step in enumerate(steps):
        print(f"step{i}_mv = {step * 1e3:.4f}")
    print(f"step4_mv = {(plant[MID_CODE] - plant[0]) * 1e3:.4f}")
    print(f"carry_mv = {carry * 1e3:.4f}")
    for i, step in enumerate(low_steps):
        print(f"step{i}_low_mv = {step * 1e3:.4f}")
    print(f"comparator_trip_mv = {trip * 1e3:.4f}")
    print(f"comparator_trip_swapped_mv = {trip_swapped * 1e3:.4f}")
    print(f"settle_residue_mv = {residue * 1e3:.4f}")
    for name, value in codes.items():
        print(f"{name} = {value}")
    print(f"trimmed_error_mv = {abs(plant[codes['final_code']]) * 1e3:.4f}")
    print(f"untrimmed_error_mv = {abs(plant[MID_CODE]) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
