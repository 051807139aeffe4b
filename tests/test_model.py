"""The model bench's measurements: two-tone intercept, worst side, the Y fit, the gain states and GLO's lag, and the
agreement rows' power to fail."""

import math
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hacvar import model, spice, twotone, vfit
from hacvar.netlist import read_cell
from hacvar.penalty import SCHEMATICS

ROOT = Path(__file__).resolve().parent.parent
F1, F2 = model.F1, model.F2


def uneven_time(t_stop=6e-9, seed=7):
    """A time axis with uneven steps of 0.2 to 0.5 ps, as ngspice's would be."""
    steps = np.random.default_rng(seed).uniform(0.2e-12, 0.5e-12, int(t_stop / 0.2e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < t_stop - 0.1e-12], t_stop)


def cubic_output(t, amplitude, a3, gain=3.0):
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    return gain * (x + a3 * x ** 3)


def read_intercept(t, y, pin_dbm):
    p = twotone.phasors(t, y, twotone.products(F1, F2), model.T_SETTLE, model.T_STOP)
    return twotone.iip3(pin_dbm, abs(p["f1"]), abs(p["f2"]), abs(p["im3_lo"]), abs(p["im3_hi"]))


# a memoryless cubic with a known intercept

def test_memoryless_cubic_reads_its_intercept():
    pin, known = -35.0, -5.0
    amplitude = twotone.emf_for(pin) / 2  # the port's voltage when a 50 ohm source meets a 50 ohm input
    a3 = twotone.cubic_for_intercept(amplitude, pin, known)
    t = uneven_time()
    got = read_intercept(t, cubic_output(t, amplitude, a3), pin)
    assert abs(got["iip3_dbm"] - known) < 0.1
    assert abs(got["iip3_lo_dbm"] - got["iip3_hi_dbm"]) < 0.02


def test_cubic_twice_as_strong_reads_3_db_lower():
    pin, amplitude = -35.0, twotone.emf_for(-35.0) / 2
    a3 = twotone.cubic_for_intercept(amplitude, pin, -5.0)
    t = uneven_time()
    got = read_intercept(t, cubic_output(t, amplitude, 2 * a3), pin)
    assert abs(got["iip3_dbm"] - (-5.0 - 10 * math.log10(2))) < 0.1


def test_cubic_for_intercept_formula():
    # x = A (cos w1 t + cos w2 t): fundamental A, product 3/4 |a3| A^3; equal at A^2 = 4 / (3 |a3|)
    a3 = twotone.cubic_for_intercept(0.1, -20.0, 0.0)
    assert a3 < 0
    assert abs(0.1 ** 2 * 10 ** 2.0 - 4 / (3 * abs(a3))) < 1e-12


def test_phasor_amplitude_and_phase():
    t = uneven_time()
    v = 0.3 * np.cos(2 * np.pi * F1 * t + 0.5) + 0.02 * np.cos(2 * np.pi * (2 * F1 - F2) * t - 1.0) + 0.1
    p = twotone.phasors(t, v, twotone.products(F1, F2), model.T_SETTLE, model.T_STOP)
    assert abs(p["f1"] - 0.3 * np.exp(0.5j)) < 1e-6
    assert abs(p["im3_lo"] - 0.02 * np.exp(-1.0j)) < 1e-6
    assert abs(p["dc"] - 0.1) < 1e-9
    assert abs(p["f2"]) < 1e-6


# a worst side picked in both orders

@pytest.mark.parametrize("im3_lo, im3_hi, worst", [(2e-3, 1e-3, "lo"), (1e-3, 2e-3, "hi")])
def test_worst_side_in_both_orders(im3_lo, im3_hi, worst):
    got = twotone.iip3(-25.0, 0.1, 0.1, im3_lo, im3_hi)
    assert got["worst"] == worst
    assert got["iip3_dbm"] == min(got["iip3_lo_dbm"], got["iip3_hi_dbm"])
    # the side with the larger product is 3 dB (half of 6 dB) lower
    assert abs(abs(got["iip3_lo_dbm"] - got["iip3_hi_dbm"]) - 10 * math.log10(2)) < 1e-9


def test_worst_side_with_unequal_fundamentals():
    got = twotone.iip3(-25.0, 0.05, 0.1, 1e-3, 1e-3)
    assert got["worst"] == "lo"
    got = twotone.iip3(-25.0, 0.1, 0.05, 1e-3, 1e-3)
    assert got["worst"] == "hi"


# the Y fit

def known_two_port(f):
    poles = [complex(-0.03, 0.77), complex(-0.25, 0.88)]
    coef = np.array([[4e-3, -1.4e-3, 5e-3, 3e-3, 6e-4, 2.3e-2],
                     [2e-4, -4e-5, -2e-4, -9e-5, -2e-4, -1.4e-4],
                     [4.6e-2, 1e-2, -5.9e-2, -2.5e-2, 6e-3, -7e-4],
                     [1.6e-3, 7e-4, 2.3e-3, 4e-4, 2e-3, 1.1e-2]])
    return poles, coef, vfit.evaluate(f, poles, coef)


def test_fit_recovers_a_known_two_port():
    f = np.linspace(20e9, 28e9, 81)
    poles, coef, Y = known_two_port(f)
    got_poles, got_coef = vfit.fit(f, Y)
    assert np.allclose(sorted(got_poles, key=lambda p: p.imag), poles, atol=1e-6)
    assert np.max(np.abs(vfit.evaluate(f, got_poles, got_coef) - Y)) < 1e-9


def test_fit_with_two_real_poles():
    """Two real poles beside a resonance: the fit holds them as one damped pair and still meets 1%."""
    f = np.linspace(19e9, 29e9, 101)
    s = 1j * f / 24e9
    resonance = 0.05 / (s - complex(-0.03, 0.77)) + 0.05 / (s - complex(-0.03, -0.77))
    F = (resonance + 0.3 / (s + 1.5) + 0.2 / (s + 3.0) + 0.01)[:, None]
    poles, coef = vfit.fit_entries(f, F, 24e9, 2)
    assert np.max(np.abs(vfit.evaluate_entries(f, poles, coef) - F)) < 0.01 * np.max(np.abs(F))
    assert min(abs(p - complex(-0.03, 0.77)) for p in poles) < 1e-6


def test_card_transfer_reads_the_fit():
    f = np.linspace(20e9, 28e9, 5)
    poles, coef, Y = known_two_port(f)
    params = dict(f0=24e9)
    for k, pole in enumerate(poles, start=1):
        params[f"p{k}_re"], params[f"p{k}_im"] = pole.real, pole.imag
    for name, value in zip(("a1", "b1", "a2", "b2", "d", "e"), coef[2]):
        params[f"y21_{name}"] = value
    assert np.allclose([model.card_transfer(params, "y21", x) for x in f], Y[:, 1, 0])


def test_inner_transfers_from_three_runs():
    """Runs made from known H1, H2, T1 and T2 (two driven ports, then a current beside Q1) give them back."""
    f = np.linspace(20e9, 28e9, 5)
    Y = known_two_port(f)[2]
    rng = np.random.default_rng(3)
    known = rng.normal(size=(len(f), 4)) + 1j * rng.normal(size=(len(f), 4))
    h1, h2, t1, t2 = known.T
    va = {"v(rfin)": rng.normal(size=len(f)) + 0.5, "v(rfout)": rng.normal(size=len(f)) * 1j + 2}
    vb = {"v(rfin)": rng.normal(size=len(f)) * 0.1j, "v(rfout)": rng.normal(size=len(f)) + 0.4}
    xa, xb = (h1 * v["v(rfin)"] + h2 * v["v(rfout)"] for v in (va, vb))
    # the third run: both ports on 50 ohm, one ampere beside Q1
    v = np.array([np.linalg.solve(y + np.eye(2) / 50, -np.array([a, b])) for y, a, b in zip(Y, t1, t2)])
    vc = {"v(rfin)": v[:, 0], "v(rfout)": v[:, 1]}
    assert np.allclose(model.inner_transfers(Y, va, vb, xa, xb, vc), known)


def test_s_and_y_are_inverse():
    f = np.linspace(20e9, 28e9, 5)
    Y = known_two_port(f)[2]
    assert np.allclose(vfit.s_to_y(vfit.y_to_s(Y)), Y)


def test_s_to_y_uses_the_whole_matrix():
    # a reverse term changes Y11 taken from the whole S, where S11 alone would not see it
    S = np.array([[[0.2, 0.0], [3.0, 0.1]]], complex)
    S_fed = S.copy()
    S_fed[0, 0, 1] = 0.1
    assert abs(vfit.s_to_y(S)[0, 0, 0] - vfit.s_to_y(S_fed)[0, 0, 0]) > 1e-3


@pytest.mark.parametrize("garble", ["nan", "shape", "order", "few"])
def test_fit_refuses_garbled_data(garble):
    f = np.linspace(20e9, 28e9, 81)
    Y = known_two_port(f)[2]
    if garble == "nan":
        Y[10, 1, 0] = np.nan
    elif garble == "shape":
        Y = Y[:, 0, :]
    elif garble == "order":
        f = f[::-1].copy()
    else:
        f, Y = f[:3], Y[:3]
    with pytest.raises(vfit.FitError):
        vfit.fit(f, Y)


# missing or garbled inputs of the bench

@pytest.mark.parametrize("text", ["", "time v(rfin) v(rfout)\n1e-12 0.1\n", "time v(rfin) v(rfout)\n1e-12 0.1 x\n2e-12 0.1 0.2\n",
                                  "time v(rfin) v(rfout)\n2e-12 0.1 0.2\n1e-12 0.1 0.2\n3e-12 0 0\n",
                                  "frequency v(rfin) v(rfout)\n1 2 3\n2 3 4\n3 4 5\n"])
def test_garbled_transient_fails(tmp_path, text):
    path = tmp_path / "tones.txt"
    path.write_text(text)
    with pytest.raises(twotone.MeasureError):
        twotone.read_tran(path)


def test_missing_transient_fails(tmp_path):
    with pytest.raises(twotone.MeasureError):
        twotone.read_tran(tmp_path / "tones.txt")


def test_short_or_coarse_waveform_fails():
    t = uneven_time(3e-9)
    with pytest.raises(twotone.MeasureError):
        read_intercept(t, cubic_output(t, 0.01, -10.0), -25.0)
    t = np.linspace(0, 6e-9, 600)
    with pytest.raises(twotone.MeasureError):
        read_intercept(t, cubic_output(t, 0.01, -10.0), -25.0)


def test_netlist_without_the_core_fails():
    with pytest.raises(model.ModelError):
        model.level_of("* cells\n.subckt esd_clamp VDD VSS\n.ends\n")
    assert model.level_of("* lna_core, extracted by the project\n.subckt lna_core A\n.ends\n") == "extracted"


def test_missing_compiled_model_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.check_osdi(tmp_path / "hacvar.osdi")


# the compiled model in the bench's own decks

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    out = tmp_path_factory.mktemp("osdi") / "hacvar.osdi"
    subprocess.run(["openvaf", str(model.VA), "-o", str(out)], check=True, capture_output=True)
    return out


def test_compiled_memoryless_cubic_reads_its_intercept(osdi, tmp_path):
    """The Verilog-A with Y21 a plain conductance, x = v1 and q = k3 x^3 at the output: the bench reads the intercept.

    At -25 dBm, 30 dB under this intercept, the cubic's own share of the fundamental reads it 0.013 dB low; 20 dB
    under, 0.13 dB.
    """
    pin, known, y21 = -25.0, 5.0, -0.2
    a3 = twotone.cubic_for_intercept(twotone.emf_for(pin) / 2, pin, known)  # the input is matched: v1 = EMF / 2
    params = dict(y11_d=0.02, y21_d=y21, y22_d=0.02, h1_d=1.0, t2_d=1.0, k3=y21 * a3)
    got = model.run_tones(tmp_path, spice.header("tt"), model.model_card(params), model.MODEL_DUT, 1.5, 1e-3, pin,
                          model.osdi_control(osdi))
    assert abs(got["iip3_dbm"] - known) < 0.1


@pytest.fixture(scope="module")
def transistors_tt(tmp_path_factory):
    """The schematic's AC bench at tt and the model's parameters fitted to it."""
    netlist = read_cell(SCHEMATICS["lna_core"], "lna_core") + read_cell(SCHEMATICS["esd_clamp"], "esd_clamp")
    header, iref = spice.header("tt"), model.level_above()["iref"]
    folder = tmp_path_factory.mktemp("transistors")
    ac = model.run_ac(folder, header, model.transistors_circuit(netlist), model.TRANSISTORS_DUT, 1.5, iref, model.NODESETS)
    params, _ = model.parameters(ac["f"], ac["S"], ac["nf_db"], ac["idd_a"], ac["viref_v"], iref)
    return header, iref, ac, params


def model_s21_diff(osdi, folder, transistors, params):
    header, iref, ac, _ = transistors
    got = model.run_ac(folder, header, model.model_card(params), model.MODEL_DUT, 1.5, iref, model.osdi_control(osdi))
    return model.s21_db(got["f"], got["S"]) - model.s21_db(ac["f"], ac["S"]), got


def test_fitted_model_agrees(osdi, tmp_path, transistors_tt):
    diff, got = model_s21_diff(osdi, tmp_path, transistors_tt, transistors_tt[3])
    assert abs(diff) < 0.05
    assert abs(got["nf_db"] - transistors_tt[2]["nf_db"]) < 0.05


def test_gm_30_percent_high_fails_the_row(osdi, tmp_path, transistors_tt):
    """The specification's agreement is within 1 dB: a forward transconductance 30% high must read outside it."""
    params = dict(transistors_tt[3])
    for key in [k for k in params if k.startswith("y21_")]:
        params[key] *= 1.3
    diff, _ = model_s21_diff(osdi, tmp_path, transistors_tt, params)
    assert diff > 1.0


# the gain step: both states, and the lag of each edge

TT_VDDD = next(c["params"]["vddd"] for c in tomllib.loads((ROOT / "signoff" / "hacvar.limits.toml").read_text())["corner"]
               if c["name"] == "tt")


@pytest.fixture(scope="module")
def low_tt(tmp_path_factory, transistors_tt):
    """The schematic's AC bench at tt with GLO high, and the card of both states fitted to the two benches."""
    header, iref, _, params = transistors_tt
    netlist = read_cell(SCHEMATICS["lna_core"], "lna_core") + read_cell(SCHEMATICS["esd_clamp"], "esd_clamp")
    folder = tmp_path_factory.mktemp("transistors_low")
    ac = model.run_ac(folder, header, model.transistors_circuit(netlist), model.TRANSISTORS_DUT, 1.5, iref, model.NODESETS,
                      glo=TT_VDDD)
    low, _ = model.parameters(ac["f"], ac["S"], ac["nf_db"], ac["idd_a"], ac["viref_v"], iref)
    return ac, low, {**params, **model.low_gain(low)}


def model_s21(osdi, folder, transistors, params, glo):
    header, iref = transistors[:2]
    got = model.run_ac(folder, header, model.model_card(params), model.MODEL_DUT, 1.5, iref, model.osdi_control(osdi), glo=glo)
    return model.s21_db(got["f"], got["S"])


def test_glo_changes_the_model_s21_by_the_fitted_step(osdi, tmp_path, transistors_tt, low_tt):
    ac, ac_low, both = transistors_tt[2], low_tt[0], low_tt[2]
    step = model.s21_db(ac["f"], ac["S"]) - model.s21_db(ac_low["f"], ac_low["S"])
    assert step > 6.0
    high = model_s21(osdi, tmp_path / "high", transistors_tt, both, 0.0)
    low = model_s21(osdi, tmp_path / "low", transistors_tt, both, TT_VDDD)
    assert abs(high - model.s21_db(ac["f"], ac["S"])) < 0.05
    assert abs((high - low) - step) < 0.05


@pytest.mark.parametrize("fitted", ["high", "low"])
def test_model_fitted_in_one_state_fails_the_other_states_row(osdi, tmp_path, transistors_tt, low_tt, fitted):
    """A card whose two sets are both one state's fit, judged in the other state: outside the row's 1 dB."""
    one = transistors_tt[3] if fitted == "high" else low_tt[1]
    card = {**one, **model.low_gain(one)}
    judged, glo = (low_tt[0], TT_VDDD) if fitted == "high" else (transistors_tt[2], 0.0)
    diff = model_s21(osdi, tmp_path, transistors_tt, card, glo) - model.s21_db(judged["f"], judged["S"])
    assert abs(diff) > 1.0


def lag_record(taus, high=0.02, low=0.005, times=model.STEP_TIMES, delay=0.0):
    """A 24 GHz tone whose amplitude follows a first-order lag of each edge's tau, delay after each of GLO's edges."""
    t = np.arange(0.0, times["stop"], times["step"])
    up, down = times["up"] + delay, times["down"] + delay
    fall = low + (high - low) * np.exp(-np.clip(t - up, 0, None) / taus["up"])
    at_down = low + (high - low) * np.exp(-(down - up) / taus["up"])
    rise = high + (at_down - high) * np.exp(-np.clip(t - down, 0, None) / taus["down"])
    amplitude = np.where(t < up, high, np.where(t < down, fall, rise))
    return t, amplitude * np.sin(2 * np.pi * model.F0 * t + 0.3)


def lag_settle(before, after, tau, tol_db=0.5):
    """A first-order lag's settle time from amplitude before to after, within tol_db."""
    if after < before:
        return tau * math.log((before / after - 1) / (10 ** (tol_db / 20) - 1))
    return tau * math.log((1 - before / after) / (1 - 10 ** (-tol_db / 20)))


def test_lag_settle_is_not_its_tau():
    """G2: for a 12 dB step a lag settles in about 3.9 tau when the gain falls and 2.6 tau when it rises."""
    t, v = lag_record(dict(up=1e-9, down=1e-9))
    got = model.edge_settles(t, v)
    assert abs(got["up"] - lag_settle(1, 0.25, 1e-9)) < 0.05e-9
    assert abs(got["down"] - lag_settle(0.25, 1, 1e-9)) < 0.05e-9
    assert abs(got["up"] / 1e-9 - 3.9) < 0.1 and abs(got["down"] / 1e-9 - 2.6) < 0.1


@pytest.mark.parametrize("delay", [0.0, 1.5e-9])
def test_lag_fit_recovers_a_known_tau(delay):
    """Settle times from a known lag, then the fit from its first guess: it finds each edge's tau again. With a
    delay in the targets only (as the transistors' input stage gives), it still matches their settle times."""
    known = dict(up=1.3e-9, down=2.1e-9)
    targets = model.edge_settles(*lag_record(known, delay=delay))
    runs = []

    def measure(taus, run):
        runs.append(run)
        return model.edge_settles(*lag_record(taus))

    taus, got, count = model.fit_lag(measure, targets)
    assert count == len(runs) <= model.LAG_RUNS
    assert all(abs(got[edge] - targets[edge]) <= model.LAG_MATCH for edge in known)
    if delay == 0:
        assert all(abs(taus[edge] / known[edge] - 1) < 0.02 for edge in known)


def test_compiled_lag_settles_as_a_first_order_lag(osdi, tmp_path):
    """The Verilog-A's two states differ only in Y21 (12 dB apart, ports matched): each edge settles in its own tau."""
    taus = dict(up=1e-9, down=2e-9)
    params = dict(y11_d=0.02, y22_d=0.02, y21_d=-0.2, lo_y11_d=0.02, lo_y22_d=0.02, lo_y21_d=-0.05,
                  tau_rise=taus["up"], tau_fall=taus["down"])
    got = model.run_step(tmp_path, spice.header("tt"), model.model_card(params), model.MODEL_DUT, 1.5, 1e-3, TT_VDDD,
                         model.osdi_control(osdi))
    # GLO's 100 ps edge and the smoothstep start the lag up to some 50 ps late
    assert abs(got["up"] - lag_settle(1, 0.25, taus["up"])) < 0.1e-9
    assert abs(got["down"] - lag_settle(0.25, 1, taus["down"])) < 0.1e-9


def one_port_card(y11_d, y11_e, prefix=""):
    """A card state whose only terms are the input's conductance and capacitance (e s), with one idle pole pair."""
    card = {f"{prefix}p1_re": -0.1, f"{prefix}p1_im": 0.8}
    for entry in ("y11", "y12", "y21", "y22"):
        card.update({f"{prefix}{entry}_{part}": 0.0 for part in ("a1", "b1", "d", "e")})
    card.update({f"{prefix}y11_d": y11_d, f"{prefix}y11_e": y11_e})
    return card


def test_blend_check_fails_an_unstable_middle():
    """On 50 ohm the input's natural frequency is s = -(d + 0.02) / e. The second pair of states is stable alone
    (s = -2 and -4), but blended, with the low gain's negative conductance and capacitance, s lies in the right
    half-plane from g = 0.5 to 0.67."""
    model.check_blend({**one_port_card(0.02, 0.02), **one_port_card(0.01, 0.01, "lo_")})
    with pytest.raises(model.ModelError):
        model.check_blend({**one_port_card(0.02, 0.02), **one_port_card(-0.06, -0.01, "lo_")})
