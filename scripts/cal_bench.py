#!/usr/bin/env python3
# Calibration FSM around the regulator model

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim_model import read_figures  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VREF = 1.2
VLOGIC = 1.2
VIN = 1.8
CODES = 32
MID_CODE = 16

EN_RISE = 1e-6
EN_LOW = 1e-6
NORMAL_BOOT = 3e-6
DONE_LIMIT = 25e-6
ERROR_LIMIT = 6e-3
# Window after done in which the comparator must stay off (s)
IDLE_FROM = 0.2e-6
RUN_AFTER_EN = 28e-6

MODELS = ("jorldo.osdi", "jorldo_comparator.osdi")
FSM = "jorldo_cal.vvp"


@dataclasses.dataclass
class Case:
    name: str
    ideal: float
    offset: float
    lsb: float = 2.5e-3
    boot: float = NORMAL_BOOT
    en_drop: float = 0.0

    def en_rises(self):
        if self.en_drop:
            return [EN_RISE, EN_RISE + self.en_drop + EN_LOW]
        return [EN_RISE]


# Boot lengths: 0 is stuck low, math.inf stuck high
STUCK_HIGH = math.inf
STUCK_LOW = 0.0


def quantisation_cases():
    """Every code from 0 to 31, at n + 0.49 and n + 0.99, with plus and minus 0.5 LSB of offset."""
    cases = []
    for n in range(CODES):
        for fraction in (0.49, 0.99):
            for offset in (0.5, -0.5):
                cases.append(Case(f"code {n + fraction:.2f}, offset {offset:+.1f}", n + fraction, offset))
    return cases


CASES = quantisation_cases() + [
    Case("offset +4 LSB", 9.49, 4.0),
    Case("offset -4 LSB", 22.99, -4.0),
    Case("step 3.5 mV, offset +0.5", 5.99, 0.5, lsb=3.5e-3),
    Case("step 3.5 mV, offset -0.5", 26.49, -0.5, lsb=3.5e-3),
    Case("boot 9.6 us", 11.49, 0.5, boot=9.6e-6),
    Case("boot stuck high", 18.99, -0.5, boot=STUCK_HIGH),
    Case("boot stuck low", 14.49, -0.5, boot=STUCK_LOW),
    Case("EN low in the first search", 20.49, 0.5, en_drop=6e-6),
    Case("EN low in the second search", 7.99, -0.5, en_drop=12e-6),
]

CASE_DECK = """\
jorldo calibration case: {name}
* supplies, VREF behind 10 kohm, 1 mA load
vin vin 0 {vin}
vlogic vlogic 0 {vlogic}
vref vref_source 0 {vref}
rref vref_source vref 10k
rload vout 0 1.2k

* EN through 1 kohm with 10 ns edges, and the one-shot's boot pulse after each rise
ven en_source 0 {en}
ren en_source en 1k
vboot boot 0 {boot}

* 10 MHz clock, 2 ns edges, 100 ohm
vclk clk_source 0 pulse(0 {vlogic} 50n 2n 2n 48n 100n)
rclk clk_source clk 100

* regulator and comparator models
nregulator vin 0 vout vout vref vlogic en trim4 trim3 trim2 trim1 trim0 regulator
.model regulator jorldo_model voff={voff:.9g} {steps}
ncomparator vlogic 0 vout vref swap strobe cmp_en dout comparator
.model comparator jorldo_comparator_model offset={offset:.9g}

* calibration FSM in Icarus
abridge_in [clk en boot dout] [clk_d en_d boot_d dout_d] input_bridge
.model input_bridge adc_bridge in_low={half} in_high={half} rise_delay=100p fall_delay=100p
acal [clk_d en_d boot_d dout_d] [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d strobe_d cmp_en_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["./{fsm}"]
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d swap_d strobe_d cmp_en_d done_d]
+ [trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en done] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={half} t_rise=200p t_fall=200p

.control
pre_osdi ./{regulator_model}
pre_osdi ./{comparator_model}
save v(vout) v(en) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(cmp_en) v(strobe)
tran 10n {stop:.6g} 0 20n
let half = {half}

* last EN rise and done rise, each the last time the line was low
let t_en = vecmax(time * (v(en) lt half))
let t_done = vecmax(time * (v(done) lt half))
let last = length(time) - 1
let done_final = v(done)[last] gt half

* final code and VOUT error over the last 0.5 us
let code = 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half) + 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
meas tran vout_final avg v(vout) from={final_from:.6g} to={stop:.6g}
let vout_error_mv = abs(vout_final - {vref}) * 1000

* comparator controls after done
let idle = time gt t_done + {idle_from}
let cmp_en_after = vecmax(v(cmp_en) * idle)
let strobe_after = vecmax(v(strobe) * idle)
print t_en t_done done_final code vout_error_mv cmp_en_after strobe_after
.endc
.end
"""

FIGURES = ["t_en", "t_done", "done_final", "code", "vout_error_mv", "cmp_en_after", "strobe_after"]
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"unable to find definition|can't find|unknown model|no such file", re.I | re.M)


class BenchError(Exception):
    pass


def search_result(threshold):
    """Largest code below a search's threshold (in codes), 0 when there is none."""
    return max(0, min(CODES - 1, math.ceil(threshold) - 1))


def expected_code(ideal, offset):
    """Round-half-up mean of the two searches; the offset (LSB) is at the comparator's positive input."""
    first = search_result(ideal - offset)
    second = search_result(ideal + offset)
    return (first + second + 1) // 2


def waveform(points):
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def en_source(case):
    points = [(0.0, 0.0)]
    for rise in case.en_rises():
        points += [(rise, 0.0), (rise + 10e-9, VLOGIC)]
        if case.en_drop and rise == EN_RISE:
            fall = rise + case.en_drop
            points += [(fall, VLOGIC), (fall + 10e-9, 0.0)]
    return waveform(points)


def boot_source(case):
    if case.boot == STUCK_HIGH:
        return f"dc {VLOGIC}"
    if case.boot == STUCK_LOW:
        return "dc 0"
    points = [(0.0, 0.0)]
    for rise in case.en_rises():
        points += [(rise, 0.0), (rise + 10e-9, VLOGIC), (rise + case.boot, VLOGIC), (rise + case.boot + 10e-9, 0.0)]
    return waveform(points)


def case_deck(case):
    steps = " ".join(f"step{i}={case.lsb * 2 ** i:.9g}" for i in range(5))
    stop = case.en_rises()[-1] + RUN_AFTER_EN
    return CASE_DECK.format(
        name=case.name, vin=VIN, vlogic=VLOGIC, vref=VREF, half=VLOGIC / 2, en=en_source(case), boot=boot_source(case),
        voff=(MID_CODE - case.ideal) * case.lsb, steps=steps, offset=case.offset * case.lsb, fsm=FSM,
        regulator_model=MODELS[0], comparator_model=MODELS[1], stop=stop, final_from=stop - 0.5e-6, idle_from=IDLE_FROM)


def judge(case, figures):
    """Reasons for which a case fails, none when it passes."""
    reasons = []
    expected = expected_code(case.ideal, case.offset)
    code = figures["code"]
    if figures["done_final"] < 0.5:
        reasons.append("done never rose")
    elif figures["t_done"] - figures["t_en"] > DONE_LIMIT:
        reasons.append(f"done {(figures['t_done'] - figures['t_en']) * 1e6:.2f} us after EN")
    if code != expected:
        reasons.append(f"code {code:.0f}, expected {expected}")
    if abs(code - case.ideal) > 1.0:
        reasons.append(f"quantisation error {code - case.ideal:+.2f} LSB")
    if figures["vout_error_mv"] > ERROR_LIMIT * 1e3:
        reasons.append(f"VOUT error {figures['vout_error_mv']:.2f} mV")
    if figures["cmp_en_after"] > VLOGIC / 2 or figures["strobe_after"] > VLOGIC / 2:
        reasons.append("comparator still enabled or strobed after done")
    return reasons


def run_case(work, case, index):
    deck = work / f"case{index:02d}.sp"
    log = work / f"case{index:02d}.log"
    deck.write_text(case_deck(case))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    failure = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit code {done.returncode}"
        raise BenchError(f"case {case.name}: simulation failed ({reason}), see {log}")
    try:
        return read_figures(done.stdout, FIGURES)
    except ValueError as error:
        raise BenchError(f"case {case.name}: {error}, see {log}") from None


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "cal_bench"))
    work.mkdir(parents=True, exist_ok=True)

    # Find the tools and the built models
    if shutil.which("ngspice") is None:
        print("error: ngspice is not on PATH")
        return 1
    for name in (*MODELS, FSM):
        built = ROOT / "build" / name
        if not built.is_file():
            print(f"error: {built} is missing; run make model rtl")
            return 1
        shutil.copyfile(built, work / name)

    # Run every case
    failed = []
    for index, case in enumerate(CASES):
        try:
            figures = run_case(work, case, index)
        except BenchError as error:
            print(f"error: {error}")
            return 1
        reasons = judge(case, figures)
        state = "FAIL " + ", ".join(reasons) if reasons else "pass"
        print(f"case {index + 1} {case.name}: code {figures['code']:.0f}, "
              f"done {(figures['t_done'] - figures['t_en']) * 1e6:.2f} us after EN, "
              f"error {figures['vout_error_mv']:.2f} mV: {state}", flush=True)
        if reasons:
            failed.append(case.name)

    # Report
    for name in failed:
        print(f"failed case: {name}")
    print(f"failures = {len(failed)}")
    print(f"cases = {len(CASES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
