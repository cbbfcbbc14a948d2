"""jorldo model fit"""
import json
import math
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PROBES = {
    "vin": "v(vin)",
    "fb": "v(fb)",
    "set": "v(xdut.set)",
    "a": "v(xdut.xcore.a)",
    "gate": "v(gate)",
    "pgate": "v(pgate)",
    "vout": "v(vout)",
}
OP_NAMES = ["vout", "gate"]
RUNS = ["supply", "outer", "load"]
LOAD_AC = 1e-3
OPTRAN_FAILED = "Transient op failed"
BOLTZMANN_Q = 8.617333262e-5


class FitError(RuntimeError):
    pass


# ngspice decks

FIXTURE = """\
.options method=gear reltol=1e-4
* 1 Tohm from every node to ground keeps Newton away from floating nodes
.options rshunt=1e12

* supplies, references and fixed controls at mid-scale, calibration off
vin vin 0 dc {{vdd}} ac 0
vlogic vlogic 0 {{vlogic}}
xiref vin iref iref_mirror
.include {root}/bench/iref_mirror.inc
vref vref_source 0 1.2
rref vref_source vref 10k
ven en 0 {{vlogic}}
vt4 trim4 0 {{vlogic}}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vswap swap 0 0
vstrobe strobe 0 0
vcmp cmp_en 0 0
iload vout 0 dc {load} ac 0

xdut vin 0 vout fb gate pgate vref iref vlogic en
+ trim4 trim3 trim2 trim1 trim0 swap strobe cmp_en dout boot x x on jorldo_analog
.include {root}/spice/jorldo_analog.spice
"""


def block_deck(header, netlist, load=5e-3, root=ROOT, step="5n"):
    """Deck with the supply, outer-break and load sweeps of the fit."""
    probes = " ".join(PROBES.values())
    op_let = "\n".join(f"let {name}_op = -@dprobe_{name}[vd]" for name in OP_NAMES)
    op_print = " ".join(f"{name}_op" for name in OP_NAMES)
    diodes = "\n".join(f"dprobe_{name} 0 {name} probe_diode" for name in OP_NAMES)
    return f"""jorldo block transfers for the state-space fit
.include {header}
.include {netlist}
{FIXTURE.format(load=load, root=root)}
* outer loop break: a series source at zero volts, for injection only
vinj_outer fb vout dc 0 ac 0
vjoin_inner pgate gate dc 0

* Reverse diodes of 1e-30 A read the operating point, which keepopinfo holds after
* each sweep, to avoid an operating-point transient of its own.
.options keepopinfo
{diodes}
.model probe_diode d is=1e-30

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* reach the operating point through a 12 us transient, since Newton and stepping fail
optran 0 0 0 {step} 12u 0

* supply run
alter vin acmag=1
ac dec 20 10 1g
wrdata supply.txt {probes}
alter vin acmag=0
{op_let}
print {op_print}

* later sweeps redo the operating point from 6 us, as the loop bench does
optran 0 0 0 {step} 6u 0

* outer break, vout to fb
alter vinj_outer acmag=1
ac dec 20 10 1g
wrdata outer.txt {probes}
alter vinj_outer acmag=0

* load current
alter iload acmag={LOAD_AC}
ac dec 20 10 1g
wrdata load.txt {probes}
.endc
.end
"""


def model_psrr_deck(params, corner_temp, vdd, vlogic, load=5e-3):
    """Supply rejection of the compiled model at one load."""
    values = " ".join(f"{name}={value:.10g}" for name, value in sorted(params.items()))
    return f"""jorldo supply rejection, state-space model
.temp {corner_temp}
.model fitted jorldo_model {values}
vin vin 0 dc {vdd} ac 0
vlogic vlogic 0 {vlogic}
vref vref 0 1.2
ven en 0 {vlogic}
vt4 trim4 0 {vlogic}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
iload vout 0 dc {load} ac 0
nreg vin 0 vout vout vref vlogic en trim4 trim3 trim2 trim1 trim0 fitted

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vout)
alter vin acmag=1
ac dec 20 10 10meg
wrdata psrr_model.txt v(vout)
.endc
.end
"""


def prepend_osdi(deck, osdi):
    lines = deck.split("\n")
    control = lines.index(".control")
    lines.insert(control + 1, f"pre_osdi {osdi}")
    return "\n".join(lines)


def run_ngspice(deck_text, name, workdir, outputs, stop_on=None):
    """Run one deck in workdir and check that it wrote every output file.

    A line holding stop_on ends the run at once, since ngspice goes on through every later
    sweep after a failed operating point."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(workdir / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, env=env, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if stop_on is not None and stop_on in line:
                process.kill()
                process.wait()
                log.flush()
                raise FitError(f"ngspice reported '{stop_on}' on {name}, see {name}.log")
        returncode = process.wait()
    text = (workdir / f"{name}.log").read_text(errors="replace")
    if returncode != 0:
        raise FitError(f"ngspice stopped on {name} with code {returncode}, see {name}.log")
    for marker in ("Error", "simulation(s) aborted", "Timestep too small", "doAnalyses"):
        if marker in text:
            raise FitError(f"ngspice reported '{marker}' on {name}, see {name}.log")
    for output in outputs:
        if not (workdir / output).is_file():
            raise FitError(f"{name} wrote no {output}")
    return text


def read_op(log_text):
    """Operating-point values printed as NAME_op = VALUE."""
    values = {}
    for line in log_text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().endswith("_op"):
            values[parts[0].strip()[:-3]] = float(parts[1])
    if not all(math.isfinite(value) for value in values.values()):
        raise FitError("operating point is not finite")
    missing = [name for name in OP_NAMES if name not in values]
    if missing:
        raise FitError(f"operating point lacks {', '.join(missing)}")
    return values


def read_wrdata(path, names):
    """Frequency and complex vectors from a wrdata file with a header line."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FitError(f"{path} holds no sweep")
    header = lines[0].split()
    if header[0] != "frequency":
        raise FitError(f"{path} has no frequency column")
    columns = header[1:]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise FitError(f"{path} is garbled")
    vectors = {}
    for name in names:
        index = [i for i, column in enumerate(columns) if column == name]
        if len(index) != 2:
            raise FitError(f"{path} lacks {name}")
        vectors[name] = data[:, 1 + index[0]] + 1j * data[:, 1 + index[1]]
    return data[:, 0], vectors


# per-frequency block responses

def regress(runs, target, regressors):
    """Least-squares coefficients of target on regressors, frequency by frequency."""
    count = len(runs[0][target])
    result = np.zeros((count, len(regressors)), complex)
    for k in range(count):
        matrix = np.array([[run[name][k] for name in regressors] for run in runs])
        values = np.array([run[target][k] for run in runs])
        result[k], *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return result


def block_responses(runs):
    ea = regress(runs, "set", ["fb", "vin"])
    fvf = regress(runs, "a", ["set", "vout", "vin"])
    ssf = regress(runs, "gate", ["a", "vin"])
    return {
        "ea_gain": -ea[:, 0], "ea_supply": ea[:, 1],
        "fvf_gain": -fvf[:, 0], "fvf_out": fvf[:, 1], "fvf_supply": fvf[:, 2],
        "ssf_gain": ssf[:, 0], "ssf_supply": ssf[:, 1],
    }


def output_node(freq, runs, top):
    """Conductances and capacitance of the output node from every run below top.

    Solves (g_out + s c_out) vout = gm_p (vin - pgate) + gds_p vin - iload for real
    constants, each equation scaled by its own vout. A term in set (the control
    device's gm at VOUT) was tried and left out, because it came out negative.
    """
    mask = freq <= top
    s = 2j * np.pi * freq[mask]
    rows, rhs = [], []
    for run in runs:
        vout, vin, pgate = (run[name][mask] for name in ("vout", "vin", "pgate"))
        weight = 1 / np.abs(vout)
        rows.append(np.array([vout, s * vout * 1e-9, -(vin - pgate), -vin]).T * weight[:, None])
        rhs.append(-run["iload"][mask] * weight)
    matrix = np.vstack(rows)
    vector = np.concatenate(rhs)
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([vector.real, vector.imag]), rcond=None)
    g_out, c_scaled, gm_p, gds_p = solution
    if g_out <= 0 or c_scaled <= 0 or gm_p <= 0:
        raise FitError(f"output node fit is not physical: g_out {g_out:.3g} S, c_out {c_scaled * 1e-9:.3g} F, "
                       f"gm_p {gm_p:.3g} S")
    return {"g_out": g_out, "c_out": c_scaled * 1e-9, "gm_p": gm_p, "gds_p": gds_p}


# rational fits

def fit_numerator(freq, response, den, order, mask):
    """Numerator over a fixed denominator, its constant term held at the response's DC level.

    Returns the coefficients in powers of s and the squared log error, which weighs
    magnitude (nepers) and phase (radians) alike.
    """
    s = 2j * np.pi * freq[mask]
    values = response[mask]
    den_value = np.polyval(np.asarray(den)[::-1], s)
    level = values[0].real
    weight = 1 / np.abs(values)
    num = np.array([level])
    if order > 0:
        matrix = np.array([s ** j / den_value for j in range(1, order + 1)]).T * weight[:, None]
        vector = (values - level / den_value) * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([vector.real, vector.imag]), rcond=None)
        num = np.concatenate([num, solution])
    ratio = np.polyval(num[::-1], s) / den_value / values
    if np.any(ratio == 0) or not np.all(np.isfinite(ratio)):
        return num, math.inf
    return num, float(np.sum(np.abs(np.log(ratio)) ** 2))


def denominator(order, frequency, zeta=None):
    omega = 2 * np.pi * frequency
    if order == 1:
        return np.array([1.0, 1 / omega])
    return np.array([1.0, 2 * zeta / omega, 1 / omega ** 2])


def fit_common_denominator(freq, paths, order, low=1e2, high=1e10):
    """Common denominator of order 1 or 2 for several responses, by grid search.

    paths is a list of (response, numerator order, frequency mask). The search runs
    over the pole frequency (order 1) or over the natural frequency and damping
    (order 2, real or complex poles), then again on a finer grid around the best.
    Coefficients are in powers of s, with den[0] = 1.
    """
    def cost(frequency, zeta):
        den = denominator(order, frequency, zeta)
        fits = [fit_numerator(freq, response, den, num_order, mask) for response, num_order, mask in paths]
        return sum(error for _, error in fits), den, [num for num, _ in fits]

    frequencies = np.logspace(math.log10(low), math.log10(high), 81)
    zetas = np.logspace(-1.5, 3, 46) if order == 2 else [None]
    best = min((cost(f, z)[0], f, z) for f in frequencies for z in zetas)
    for _ in range(2):
        _, center, zeta_center = best
        frequencies = center * np.logspace(-0.1, 0.1, 21)
        zetas = zeta_center * np.logspace(-0.1, 0.1, 21) if order == 2 else [None]
        best = min([best] + [(cost(f, z)[0], f, z) for f in frequencies for z in zetas])
    error, den, nums = cost(best[1], best[2])
    if not math.isfinite(error):
        raise FitError("no finite fit of the block responses")
    return den, nums


def fixed_denominator_fit(freq, response, den, bases, mask):
    """Real coefficients c so that sum c_i basis_i(s) / den(s) fits response."""
    s = 2j * np.pi * freq[mask]
    den_value = np.polyval(np.asarray(den)[::-1], s)
    weight = 1 / np.abs(response[mask])
    matrix = np.array([basis(s) / den_value for basis in bases]).T * weight[:, None]
    vector = response[mask] * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([vector.real, vector.imag]), rcond=None)
    return solution


def second_order(den):
    """tau and zeta of 1 + a1 s + a2 s^2."""
    if den[2] <= 0 or den[1] <= 0:
        raise FitError(f"fitted denominator {den} is not stable")
    tau = math.sqrt(den[2])
    return tau, den[1] / (2 * tau)


def observer_terms(num, den):
    """Numerator c0 + c1 s plus feed-through d over den, from a numerator of order 2 or less."""
    num = list(num) + [0.0] * (3 - len(num))
    feed = num[2] / den[2]
    return num[0] - feed, num[1] - feed * den[1], feed


# pass device

def ekv_current(vsg, ispec, vt_p, n_pass, thermal):
    x = (vsg - vt_p) / (2 * n_pass * thermal)
    soft = np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))
    return ispec * soft ** 2


def ekv_from_gm(current, gm, vsg, n_pass, thermal):
    """ispec and vt_p that give current and gm at vsg."""
    ratio = gm * n_pass * thermal / current
    if not 0 < ratio < 1:
        raise FitError(f"pass gm/I of {gm / current:.3g} /V has no EKV solution")
    low, high = 1e-6, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (1 - math.exp(-middle)) / middle > ratio:
            low = middle
        else:
            high = middle
    soft = math.sqrt(low * high)
    ispec = current / soft ** 2
    vt_p = vsg - 2 * n_pass * thermal * math.log(math.expm1(soft))
    return ispec, vt_p


# the fit

BANDS = {"ea": 10e6, "fvf_gain": 20e6, "fvf": 100e6, "ssf": 180e6, "out": 10e6}


def fit_parameters(freq, responses, output, op, temp, load=5e-3, n_pass=1.3, i_fvf=60e-6):
    band = {name: freq <= top for name, top in BANDS.items()}
    params = {"vin0": op["vin"], "vout0": op["vout"], "gate0": op["gate"]}

    # error amplifier, two real poles
    den, (num,) = fit_common_denominator(freq, [(responses["ea_gain"], 0, band["ea"])], 2)
    poles = np.roots(den[::-1])
    if np.any(poles.real >= 0) or np.any(np.abs(poles.imag) > 1e-6 * np.abs(poles)):
        raise FitError(f"error amplifier poles came out at {poles / (2 * np.pi)} Hz")
    roots = np.sort(-poles.real)
    params.update(k_ea=num[0], wp1=roots[0], wp2=roots[1])
    ea_den = np.array([1, 1 / roots[0] + 1 / roots[1], 1 / (roots[0] * roots[1])])
    psr_in_k, psr_set = fixed_denominator_fit(
        freq, responses["ea_supply"], ea_den,
        [lambda s: np.ones_like(s), lambda s: np.polyval(ea_den[::-1], s)], band["ea"])
    params.update(psr_ea_in=psr_in_k / num[0], psr_ea=psr_set)

    # FVF block: gain below 20 MHz, vout and supply paths to 100 MHz
    den, (gain, out, supply) = fit_common_denominator(
        freq, [(responses["fvf_gain"], 1, band["fvf_gain"]), (responses["fvf_out"], 2, band["fvf"]),
               (responses["fvf_supply"], 2, band["fvf"])], 2)
    tau_a, zeta_a = second_order(den)
    out = np.asarray(out) - np.concatenate([gain, [0.0]])
    ff0, ff1, ffd = observer_terms(out, den)
    psr_a, psr_a1, psr_ad = observer_terms(supply, den)
    params.update(tau_a=tau_a, zeta_a=zeta_a, k_a=gain[0], k_a1=gain[1], ff0=ff0, ff1=ff1, ffd=ffd,
                  psr_a=psr_a, psr_a1=psr_a1, psr_ad=psr_ad)

    # super source follower, poles from the gain path alone
    den, (gain,) = fit_common_denominator(freq, [(responses["ssf_gain"], 0, band["ssf"])], 2)
    supply, _ = fit_numerator(freq, responses["ssf_supply"], den, 2, band["ssf"])
    tau_n, zeta = second_order(den)
    psr_ssf, psr_ssf1, psr_ssfd = observer_terms(supply, den)
    params.update(tau_n=tau_n, zeta=zeta, k_ssf=gain[0], psr_ssf=psr_ssf, psr_ssf1=psr_ssf1,
                  psr_ssfd=psr_ssfd)

    # output node
    c_out, gm_p, gds_p, g_out = output["c_out"], output["gm_p"], output["gds_p"], output["g_out"]
    current = load + i_fvf
    thermal = BOLTZMANN_Q * (temp + 273.15)
    ispec, vt_p = ekv_from_gm(current, gm_p, op["vin"] - op["gate"], n_pass, thermal)
    params.update(c_out=c_out, ispec=ispec, vt_p=vt_p, n_pass=n_pass, lambda_p=gds_p / current,
                  i_fvf=i_fvf, g_x=g_out - gds_p)
    return params


# closed-loop state space

STATES = ["ea1", "ea2", "node_a", "track", "ssf1", "ssf2", "vout"]
REQUIRED = ["vin0", "vout0", "gate0", "k_ea", "wp1", "wp2", "psr_ea_in", "psr_ea", "tau_a", "zeta_a", "k_a",
            "k_a1", "ff0", "ff1", "ffd", "psr_a", "psr_a1", "psr_ad", "tau_n", "zeta", "k_ssf", "psr_ssf",
            "psr_ssf1", "psr_ssfd", "c_out", "ispec", "vt_p", "n_pass", "lambda_p", "i_fvf", "g_x"]


def operating_point(params, load, temp):
    """Pass current, gm and gds of the model at a DC load."""
    thermal = BOLTZMANN_Q * (temp + 273.15)
    vsg0 = params["vin0"] - params["gate0"]
    current = load + params["i_fvf"]

    def pass_current(vsg):
        return float(ekv_current(vsg, params["ispec"], params["vt_p"], params["n_pass"], thermal))

    low, high = vsg0 - 2.0, vsg0 + 2.0
    if pass_current(low) > current or pass_current(high) < current:
        raise FitError(f"no model operating point at {load * 1e3:g} mA")
    for _ in range(200):
        middle = (low + high) / 2
        if pass_current(middle) > current:
            high = middle
        else:
            low = middle
    vsg = (low + high) / 2
    step = 1e-6
    gm_p = (pass_current(vsg + step) - pass_current(vsg - step)) / (2 * step)
    return {"vsg": vsg, "gm_p": gm_p, "gds_p": params["lambda_p"] * current, "current": current}


def derivatives(params, point, x, vin, vref):
    """Time derivatives of the linear model at an operating point."""
    p = params
    ea1, ea2, node_a, track, ssf1, ssf2, vout = x
    set_dev = ea2 + p["psr_ea"] * vin
    u = vout - set_dev
    a_dev = node_a + p["ffd"] * vout + p["psr_ad"] * vin
    gate_dev = ssf1 + p["psr_ssfd"] * vin
    current = point["gm_p"] * (vin - gate_dev) + point["gds_p"] * (vin - vout) - p["g_x"] * vout
    return np.array([
        p["wp1"] * (p["k_ea"] * (vref - vout + p["psr_ea_in"] * vin) - ea1),
        p["wp2"] * (ea1 - ea2),
        (track + (p["k_a1"] * u + p["ff1"] * vout + p["psr_a1"] * vin) / p["tau_a"]
         - 2 * p["zeta_a"] * node_a) / p["tau_a"],
        (p["k_a"] * u + p["ff0"] * vout + p["psr_a"] * vin - node_a) / p["tau_a"],
        (ssf2 + p["psr_ssf1"] * vin / p["tau_n"] - 2 * p["zeta"] * ssf1) / p["tau_n"],
        (p["k_ssf"] * a_dev + p["psr_ssf"] * vin - ssf1) / p["tau_n"],
        current / p["c_out"],
    ])


def state_space(params, load, temp):
    """A and the supply column B of the closed loop (fb joined to vout) at a load."""
    point = operating_point(params, load, temp)
    size = len(STATES)
    a_matrix = np.zeros((size, size))
    for j in range(size):
        unit = np.zeros(size)
        unit[j] = 1.0
        a_matrix[:, j] = derivatives(params, point, unit, 0.0, 0.0)
    b_supply = derivatives(params, point, np.zeros(size), 1.0, 0.0)
    return a_matrix, b_supply


def unstable_roots(a_matrix):
    """Count of eigenvalues with a positive real part."""
    eigenvalues = np.linalg.eigvals(np.asarray(a_matrix, float))
    if not np.all(np.isfinite(eigenvalues)):
        raise FitError("state matrix has non-finite eigenvalues")
    return int(np.sum(eigenvalues.real > 0))


def model_psrr_db(params, freq, temp, load=5e-3):
    a_matrix, b_supply = state_space(params, load, temp)
    out = STATES.index("vout")
    result = []
    for f in freq:
        x = np.linalg.solve(2j * np.pi * f * np.eye(len(STATES)) - a_matrix, b_supply)
        result.append(-20 * np.log10(abs(x[out])))
    return np.array(result)


def value_at(freq, values, target):
    """Log-frequency interpolation of a real vector."""
    if not freq[0] <= target <= freq[-1]:
        raise FitError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(target), np.log10(freq), values))


def progress(line):
    print(line, flush=True)


def run_blocks(header, netlist, workdir, log=progress):
    """Run the block deck, again with a 2 ns step if the operating-point transient fails at 5 ns."""
    workdir = Path(workdir)
    outputs = [f"{run}.txt" for run in RUNS]
    try:
        return run_ngspice(block_deck(header, netlist), "blocks", workdir, outputs, stop_on=OPTRAN_FAILED)
    except FitError as error:
        if OPTRAN_FAILED not in str(error):
            raise
        (workdir / "blocks.log").rename(workdir / "blocks-5n.log")
        log("fit: the operating-point transient failed with a 5 ns step (blocks-5n.log), rerunning with 2 ns")
        return run_ngspice(block_deck(header, netlist, step="2n"), "blocks", workdir, outputs)


def fit_corner(workdir, header, netlist, temp, vdd, log=progress):
    """Run the block benches in workdir and fit the model at 5 mA."""
    log("fit: block benches at 5 mA, sweeps of VIN, the outer break and the load current")
    text = run_blocks(header, netlist, workdir, log)
    op = read_op(text)
    log("fit: operating point " + ", ".join(f"{name} {op[name]:.4f} V" for name in OP_NAMES))
    op["vin"] = vdd
    runs, freq = [], None
    for run in RUNS:
        run_freq, vectors = read_wrdata(Path(workdir) / f"{run}.txt", PROBES.values())
        if freq is not None and not np.allclose(freq, run_freq):
            raise FitError(f"{run} sweep has other frequencies")
        freq = run_freq
        values = {name: vectors[probe] for name, probe in PROBES.items()}
        values["iload"] = np.full(len(freq), LOAD_AC if run == "load" else 0.0, complex)
        runs.append(values)
    responses = block_responses(runs)
    output = output_node(freq, runs, BANDS["out"])
    params = fit_parameters(freq, responses, output, op, temp)
    return freq, responses, output, params


def load_parameters(path):
    """Parameters from a fit.json, or from a test case that holds them under params."""
    data = json.loads(Path(path).read_text())
    params = data.get("params", data)
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise FitError(f"{path} lacks {', '.join(missing)}")
    return {name: float(value) for name, value in params.items()}
