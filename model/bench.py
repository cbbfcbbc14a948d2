"""jorldo model bench"""
import json
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT_LOADS = [5e-3, 1e-3, 1e-4, 0.0]
OSDI = fit.ROOT / "build" / "jorldo.osdi"


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_VLOGIC", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise fit.FitError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def crossover(freq, gain):
    """First frequency where |gain| falls through 1, by log interpolation."""
    magnitude = 20 * np.log10(np.abs(gain))
    for k in range(len(freq) - 1):
        if magnitude[k] >= 0 > magnitude[k + 1]:
            share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            return 10 ** (np.log10(freq[k]) + share * np.log10(freq[k + 1] / freq[k]))
    raise fit.FitError("loop gain has no unity crossing in the sweep")


def psrr_error_db(model_freq, model_db, transistor_freq, transistor_db, at=1e5):
    """|model - transistors| of the PSRR at one frequency, in dB."""
    return abs(fit.value_at(model_freq, model_db, at) - fit.value_at(transistor_freq, transistor_db, at))


def loop_gains(freq, blocks, output):
    """Inner (set held) and outer (broken at fb) loop gains from block responses."""
    s = 2j * np.pi * freq
    impedance = 1 / (output["g_out"] + s * output["c_out"])
    forward = output["gm_p"] * blocks["ssf_gain"]
    inner = impedance * forward * blocks["fvf_out"]
    to_vout = impedance * forward * blocks["fvf_gain"] / (1 + inner)
    return inner, blocks["ea_gain"] * to_vout


def fitted_blocks(freq, params):
    s = 2j * np.pi * freq

    def second(c0, c1, feed, tau, zeta):
        return (c0 + c1 * s) / (1 + 2 * zeta * tau * s + (tau * s) ** 2) + feed

    p = params
    return {
        "ea_gain": p["k_ea"] / ((1 + s / p["wp1"]) * (1 + s / p["wp2"])),
        "fvf_gain": second(p["k_a"], p["k_a1"], 0, p["tau_a"], p["zeta_a"]),
        "fvf_out": second(p["k_a"] + p["ff0"], p["k_a1"] + p["ff1"], p["ffd"], p["tau_a"], p["zeta_a"]),
        "ssf_gain": second(p["k_ssf"], 0, 0, p["tau_n"], p["zeta"]),
    }


def check_crossovers(freq, responses, output, params):
    """Model against measured blocks at the inner and outer crossovers, in dB."""
    measured = loop_gains(freq, responses, output)
    model = loop_gains(freq, fitted_blocks(freq, params), output)
    errors = []
    for name, gain_measured, gain_model in zip(["inner", "outer"], measured, model):
        frequency = crossover(freq, gain_measured)
        level = fit.value_at(freq, 20 * np.log10(np.abs(gain_model)), frequency)
        errors.append(abs(level))
        print(f"fit check: {name} crossover of the block responses at {frequency / 1e6:.2f} MHz, "
              f"model loop gain {level:+.2f} dB there", flush=True)
    return errors


def main():
    started = time.time()
    env = environment()
    workdir = Path(env["SIGNOFF_DIR"])
    temp = float(env["SIGNOFF_TEMP"])
    corner = env["SIGNOFF_CORNER"]
    if not OSDI.is_file():
        raise fit.FitError(f"{OSDI} is missing, run make model")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                workdir / ".spiceinit")

    # fit at 5 mA
    print(f"model bench at {corner}: block benches on the extracted core", flush=True)
    freq, responses, output, params = fit.fit_corner(workdir, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], temp,
                                                    float(env["SIGNOFF_VDD"]))
    (workdir / "fit.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    print(f"fit: {len(params)} parameters in fit.json after {time.time() - started:.0f} s", flush=True)
    inner_error, outer_error = check_crossovers(freq, responses, output, params)

    # roots over the loads of the loop rows
    unstable = 0
    for load in ROOT_LOADS:
        a_matrix, _ = fit.state_space(params, load, temp)
        count = fit.unstable_roots(a_matrix)
        slowest = max(np.linalg.eigvals(a_matrix).real)
        print(f"roots at {load * 1e3:g} mA: {count} unstable, largest real part {slowest:.3g} /s", flush=True)
        unstable += count

    # model supply rejection through the compiled model
    print("model PSRR: ngspice with the compiled model", flush=True)
    deck = fit.prepend_osdi(fit.model_psrr_deck(params, temp, env["SIGNOFF_VDD"], env["SIGNOFF_VLOGIC"]),
                            OSDI)
    fit.run_ngspice(deck, "psrr_model", workdir, ["psrr_model.txt"])
    model_freq, model = fit.read_wrdata(workdir / "psrr_model.txt", ["v(vout)"])
    model_db = -20 * np.log10(np.abs(model["v(vout)"]))

    # transistor supply rejection from the block deck's supply sweep
    # A run of its own gave the same PSRR to 0.0001 dB at every corner and cost a fourth operating point.
    print(f"transistor PSRR: supply sweep of the block deck, extracted core at {corner}", flush=True)
    transistor_freq, transistors = fit.read_wrdata(workdir / "supply.txt", ["v(vout)"])
    transistor_db = -20 * np.log10(np.abs(transistors["v(vout)"]))

    model_100k = fit.value_at(model_freq, model_db, 1e5)
    transistor_100k = fit.value_at(transistor_freq, transistor_db, 1e5)
    print(f"PSRR at 100 kHz: model {model_100k:.2f} dB, transistors {transistor_100k:.2f} dB", flush=True)
    print(f"PSRR at 1 MHz: model {fit.value_at(model_freq, model_db, 1e6):.2f} dB, "
          f"transistors {fit.value_at(transistor_freq, transistor_db, 1e6):.2f} dB", flush=True)
    print(f"model bench at {corner} took {time.time() - started:.0f} s", flush=True)
    print(f"psrr_100k_model_db = {model_100k:.3f}")
    print(f"psrr_100k_transistors_db = {transistor_100k:.3f}")
    print(f"fit_inner_crossover_error_db = {inner_error:.3f}")
    print(f"fit_outer_crossover_error_db = {outer_error:.3f}")
    print(f"psrr_100k_error_db = {psrr_error_db(model_freq, model_db, transistor_freq, transistor_db):.3f}")
    print(f"unstable_roots = {unstable}")


if __name__ == "__main__":
    try:
        main()
    except (fit.FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
