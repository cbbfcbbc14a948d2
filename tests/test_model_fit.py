# State-space fit and eigenvalue check against known answers
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402
import fit  # noqa: E402

FREQ = np.logspace(1, 9, 161)


def second_order_matrix(real, imag):
    """Companion matrix of the pair real +- j imag."""
    return np.array([[0.0, 1.0], [-(real ** 2 + imag ** 2), 2 * real]])


def test_stable_pair_has_no_unstable_root():
    print("pair at -1e6 +- j 6e6 rad/s")
    assert fit.unstable_roots(second_order_matrix(-1e6, 6e6)) == 0


def test_unstable_pair_counts_two():
    print("pair at +1e5 +- j 6e6 rad/s")
    assert fit.unstable_roots(second_order_matrix(1e5, 6e6)) == 2


def test_one_real_unstable_root():
    print("real roots at +2e3 and -5e7 rad/s")
    assert fit.unstable_roots(np.diag([2e3, -5e7])) == 1


def test_non_finite_matrix_fails():
    print("state matrix with a NaN")
    with pytest.raises(Exception):
        fit.unstable_roots(np.array([[np.nan, 0.0], [0.0, -1.0]]))


def test_fit_recovers_pole_zero_doublet():
    print("node-a shape: 2.66, poles 0.45 and 28 MHz, zero 0.6 MHz")
    s = 2j * np.pi * FREQ
    response = 2.66 * (1 + s / (2 * np.pi * 0.6e6)) / ((1 + s / (2 * np.pi * 0.45e6)) * (1 + s / (2 * np.pi * 28e6)))
    den, (num,) = fit.fit_common_denominator(FREQ, [(response, 1, FREQ <= 100e6)], 2)
    poles = sorted(-np.roots(den[::-1]).real / (2 * np.pi))
    assert abs(num[0] - 2.66) < 1e-6
    assert abs(poles[0] / 0.45e6 - 1) < 0.03
    assert abs(poles[1] / 28e6 - 1) < 0.03
    assert abs(num[0] / num[1] / (2 * np.pi * 0.6e6) - 1) < 0.03


def test_fit_recovers_follower_pair():
    print("follower shape: 0.96, 158 MHz, damping 0.42")
    s = 2j * np.pi * FREQ
    omega = 2 * np.pi * 158e6
    response = 0.96 / (1 + 2 * 0.42 * s / omega + (s / omega) ** 2)
    den, (num,) = fit.fit_common_denominator(FREQ, [(response, 0, FREQ <= 180e6)], 2)
    tau, zeta = fit.second_order(den)
    assert abs(num[0] - 0.96) < 1e-6
    assert abs(1 / (2 * np.pi * tau) / 158e6 - 1) < 0.03
    assert abs(zeta / 0.42 - 1) < 0.03


def test_regression_separates_blocks():
    print("three runs with known block gains 2.5 from set and 0.5 from vin")
    rng = np.random.default_rng(1)
    runs = []
    for _ in range(3):
        run = {name: rng.normal(size=4) + 1j * rng.normal(size=4) for name in ("set", "vout", "vin")}
        run["a"] = -2.5 * run["set"] + 2.5 * run["vout"] + 0.5 * run["vin"]
        runs.append(run)
    gains = fit.regress(runs, "a", ["set", "vout", "vin"])
    assert np.allclose(gains, [[-2.5, 2.5, 0.5]] * 4)


def test_ekv_inverse_gives_the_gm():
    print("pass law through 5.06 mA with 46 mS at VSG 0.78 V")
    thermal = fit.BOLTZMANN_Q * 300.15
    ispec, vt_p = fit.ekv_from_gm(5.06e-3, 46e-3, 0.78, 1.3, thermal)
    current = fit.ekv_current(0.78, ispec, vt_p, 1.3, thermal)
    step = 1e-6
    gm = (fit.ekv_current(0.78 + step, ispec, vt_p, 1.3, thermal)
          - fit.ekv_current(0.78 - step, ispec, vt_p, 1.3, thermal)) / (2 * step)
    assert abs(current / 5.06e-3 - 1) < 1e-6
    assert abs(gm / 46e-3 - 1) < 1e-3


def test_ekv_inverse_rejects_gm_over_weak_inversion():
    print("gm/I above 1/(n UT) has no solution")
    with pytest.raises(fit.FitError):
        fit.ekv_from_gm(1e-3, 1.0, 0.7, 1.3, 0.0259)


def test_missing_sweep_fails(tmp_path):
    print("reading a sweep that was never written")
    with pytest.raises((fit.FitError, OSError)):
        fit.read_wrdata(tmp_path / "supply.txt", ["v(vout)"])


@pytest.mark.parametrize("case, text", [
    ("a broken number", " frequency v(vout) v(vout)\n 1.0e1 1.0 0.0\n 1.0e2 1.0 abc\n 1.0e3 1.0 0.0\n"),
    ("no column of the probe", " frequency v(fb) v(fb)\n 1.0e1 1.0 0.0\n 1.0e2 1.0 0.0\n 1.0e3 1.0 0.0\n"),
    ("a line cut off", " frequency v(vout) v(vout)\n 1.0e1 1.0 0.0\n 1.0e2 1.0 0.0\n 1.0e3 1.0\n"),
])
def test_garbled_sweep_fails(tmp_path, case, text):
    print(f"reading a sweep with {case}")
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(path, ["v(vout)"])


def test_missing_operating_point_fails():
    print("operating point without the gate")
    log = "vout_op = 1.2\n"
    with pytest.raises(fit.FitError):
        fit.read_op(log)


def test_value_outside_sweep_fails():
    print("PSRR asked for beyond the sweep")
    with pytest.raises(fit.FitError):
        fit.value_at(FREQ[:50], np.zeros(50), 1e9)


def test_failed_simulation_fails(tmp_path):
    print("ngspice on a deck with an unknown subcircuit")
    deck = "broken deck\nx1 a 0 nosuchcell\n.control\nop\nwrdata out.txt v(a)\n.endc\n.end\n"
    with pytest.raises(fit.FitError):
        fit.run_ngspice(deck, "broken", tmp_path, ["out.txt"])


def test_loop_rows_unstable_when_amplifier_pole_moves_up():
    print("fitted tt parameters with the amplifier's first pole 100 times higher")
    params = fit.load_parameters(Path(__file__).parent / "cases" / "model_tt.json")
    a_matrix, _ = fit.state_space(params, 5e-3, 27)
    assert fit.unstable_roots(a_matrix) == 0
    params["wp1"] *= 100
    a_matrix, _ = fit.state_space(params, 5e-3, 27)
    assert fit.unstable_roots(a_matrix) > 0


def test_model_psrr_matches_transistors_at_low_frequency():
    print("PSRR of the fitted tt parameters at 10 Hz against the transistors' 108.16 dB")
    params = fit.load_parameters(Path(__file__).parent / "cases" / "model_tt.json")
    point = fit.operating_point(params, 5e-3, 27)
    assert abs(point["vsg"] - (params["vin0"] - params["gate0"])) < 1e-6
    psrr = fit.model_psrr_db(params, [10.0], 27)[0]
    assert abs(psrr - 108.16) < 1.0


def test_crossover_of_an_integrator():
    print("integrator with unity gain at 1 MHz")
    gain = 2 * np.pi * 1e6 / (2j * np.pi * FREQ)
    assert abs(bench.crossover(FREQ, gain) / 1e6 - 1) < 1e-3


def test_crossover_missing_fails():
    print("loop gain that stays under unity")
    with pytest.raises(fit.FitError):
        bench.crossover(FREQ, np.full(len(FREQ), 0.5 + 0j))


def test_psrr_error_in_both_orders():
    print("model 3.5 dB over and then under the transistors at 100 kHz")
    base = np.linspace(100, 20, len(FREQ))
    assert abs(bench.psrr_error_db(FREQ, base + 3.5, FREQ, base) - 3.5) < 1e-9
    assert abs(bench.psrr_error_db(FREQ, base - 3.5, FREQ, base) - 3.5) < 1e-9


def fake_ngspice(workdir, failing_log):
    """A stand-in for run_ngspice whose first run writes failing_log and fails on it."""
    decks = []

    def run(deck_text, name, folder, outputs, stop_on=None):
        decks.append(deck_text)
        if len(decks) == 1:
            (Path(folder) / f"{name}.log").write_text(failing_log)
            if stop_on is not None and stop_on in failing_log:
                raise fit.FitError(f"ngspice reported '{stop_on}' on {name}, see {name}.log")
            raise fit.FitError(f"ngspice stopped on {name} with code 1, see {name}.log")
        return "vout_op = 1.2\n"
    return run, decks


def test_blocks_rerun_with_a_smaller_step(tmp_path, monkeypatch):
    print("first run: operating-point transient fails at 5 ns")
    run, decks = fake_ngspice(tmp_path, "Error: Transient op failed, timestep too small\n")
    monkeypatch.setattr(fit, "run_ngspice", run)
    assert fit.run_blocks("header.spice", "cells.spice", tmp_path, log=print) == "vout_op = 1.2\n"
    assert len(decks) == 2
    assert "optran 0 0 0 5n 12u 0" in decks[0] and "optran 0 0 0 2n 12u 0" in decks[1]
    assert "optran 0 0 0 2n 6u 0" in decks[1]
    assert (tmp_path / "blocks-5n.log").is_file()


def test_blocks_other_failure_is_not_rerun(tmp_path, monkeypatch):
    print("first run: a netlist error, which a smaller step cannot cure")
    run, decks = fake_ngspice(tmp_path, "Error on line 12: unknown subckt\n")
    monkeypatch.setattr(fit, "run_ngspice", run)
    with pytest.raises(fit.FitError):
        fit.run_blocks("header.spice", "cells.spice", tmp_path, log=print)
    assert len(decks) == 1


def test_run_stops_on_marker(tmp_path):
    print("deck echoes a marker, then runs a transient of 10 million steps")
    deck = """stop test
r1 a 0 1k
c1 a 0 1n
i1 0 a pulse(0 1m 0 1n 1n 1u 2u)
.control
echo Transient op failed here
tran 1n 10m 0 1n
echo not reached
.endc
.end
"""
    with pytest.raises(fit.FitError, match="Transient op failed"):
        fit.run_ngspice(deck, "stop", tmp_path, [], stop_on="Transient op failed")
    assert "not reached" not in (tmp_path / "stop.log").read_text()
