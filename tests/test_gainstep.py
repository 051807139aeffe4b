"""The gainstep post step against an ideal gain step with known answers, and the records it must refuse."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from hacvar import gainstep, rf  # noqa: E402
from test_rf import run_deck  # noqa: E402

POST_TIMEOUT = 60  # s, one post step
K_BOLTZMANN = 1.380649e-23
T_CIRCUIT = 300.15  # K, ngspice's default 27 C for the case's resistors

_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
AC_NAMES = ["step_db", "s21_high_db", "s21_low_db", "s11_max_db", "k_min", "b1_min", "k_min_sub_ghz",
            "nf_db", "nf_high_db", "power_low_mw", "bs_b2_mv", "vddd_v"]
TRAN_NAMES = ["settle_up_ns", "settle_down_ns", "settle_ns", "step_tran_db"]

# the ideal gain step of tests/cases/gainstep_ideal.lib
R_IN, R_OUT, R_FB, Z0 = 50.0, 50.0, 5e3, 50.0
GAIN_HIGH, GAIN_LOW = 4.0, 1.0
TAU = 1e-9
VDD, R_DD, IREF, VDDD = 1.5, 150.0, 0.833333e-3, 1.2


# ---------------------------------------------------------------- helpers


@pytest.fixture(scope="module", autouse=True)
def _tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")


def run_post(folder: Path, *args: str, **extra) -> subprocess.CompletedProcess:
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1", **extra)
    try:
        return subprocess.run([sys.executable, "-m", "hacvar.gainstep", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=POST_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"hacvar.gainstep took over {POST_TIMEOUT} s")


def figures(done: subprocess.CompletedProcess, names: list[str]) -> dict:
    """Exit 0, exactly these names in this order, each once and a finite number."""
    assert done.returncode == 0, f"post step failed (exit {done.returncode}): {done.stderr}"
    got = {}
    for ln in done.stdout.splitlines():
        m = _FIGURE.match(ln)
        assert m, f"post step printed a line that does not parse: {ln!r}"
        got[m.group(1)] = float(m.group(2))
        assert math.isfinite(got[m.group(1)]), ln
    assert [_FIGURE.match(ln).group(1) for ln in done.stdout.splitlines()] == names
    return got


def rejected(done: subprocess.CompletedProcess, why: str) -> None:
    assert done.returncode != 0, f"post step accepted what it must reject:\n{done.stdout}"
    assert done.stdout == ""
    assert "FAIL" in done.stderr and why in done.stderr, done.stderr


@pytest.fixture(scope="module")
def ideal(tmp_path_factory) -> Path:
    return run_deck("gainstep_ideal", tmp_path_factory.mktemp("ideal"))


def copy_of(folder: Path, tmp_path: Path) -> Path:
    out = tmp_path / "run"
    shutil.copytree(folder, out)
    return out


# ---------------------------------------------------------------- the ideal network


def node_impedance(gain: float) -> np.ndarray:
    """Z of the two nodes (rfin, rfout) with both ports terminated in 50 ohm."""
    y = np.array([[1 / R_IN + 1 / R_FB + 1 / Z0, -1 / R_FB],
                  [-gain / R_OUT - 1 / R_FB, 1 / R_OUT + 1 / R_FB + 1 / Z0]])
    return np.linalg.inv(y)


def s_matrix(gain: float) -> np.ndarray:
    y = np.array([[1 / R_IN + 1 / R_FB, -1 / R_FB],
                  [-gain / R_OUT - 1 / R_FB, 1 / R_OUT + 1 / R_FB]])
    eye = np.eye(2)
    return (eye - Z0 * y) @ np.linalg.inv(eye + Z0 * y)


def nf_db(gain: float) -> float:
    """RIN and ROUT at the circuit's temperature, the source at 290 K."""
    z = node_impedance(gain)
    to_out = abs(z[1, 0]) / Z0  # from the source's EMF to rfout
    out = 4 * K_BOLTZMANN * T_CIRCUIT * (abs(z[1, 0]) ** 2 / R_IN + abs(z[1, 1]) ** 2 / R_OUT)
    return 10 * math.log10(1 + out / to_out**2 / (4 * K_BOLTZMANN * rf.T0 * Z0))


def settle_ns(before: float, after: float, tol_db: float = 0.5) -> float:
    """The lag's settle time for |S21| of the gain 4 - 3 c(t), c a first-order lag from before to after."""
    x = np.linspace(0, 20 * TAU, 200001)
    c = after + (before - after) * np.exp(-x / TAU)
    s21 = np.array([abs(s_matrix(GAIN_HIGH - (GAIN_HIGH - GAIN_LOW) * ci)[1, 0]) for ci in c[::100]])
    s21 = np.interp(x, x[::100], s21)
    dev = np.abs(20 * np.log10(s21 / s21[-1]))
    last_out = np.flatnonzero(dev > tol_db)[-1]
    return x[last_out + 1] * 1e9


def db(x: float) -> float:
    return 20 * math.log10(abs(x))


# ---------------------------------------------------------------- known answers


def test_ideal_small_signal(ideal):
    fig = figures(run_post(ideal, "--ac"), AC_NAMES)
    high, low = s_matrix(GAIN_HIGH), s_matrix(GAIN_LOW)
    assert fig["s21_high_db"] == pytest.approx(db(high[1, 0]), abs=1e-5)
    assert fig["s21_low_db"] == pytest.approx(db(low[1, 0]), abs=1e-5)
    assert fig["step_db"] == pytest.approx(db(high[1, 0]) - db(low[1, 0]), abs=1e-5)
    assert fig["s11_max_db"] == pytest.approx(db(low[0, 0]), abs=1e-3)
    loop = abs(low[0, 1] * low[1, 0])
    delta = abs(np.linalg.det(low))
    k = (1 - abs(low[0, 0]) ** 2 - abs(low[1, 1]) ** 2 + delta**2) / (2 * loop)
    assert fig["k_min"] == pytest.approx(k, rel=1e-5)
    assert fig["k_min_sub_ghz"] == pytest.approx(k, rel=1e-5)
    assert fig["b1_min"] == pytest.approx(1 + abs(low[0, 0]) ** 2 - abs(low[1, 1]) ** 2 - delta**2, abs=1e-6)
    assert fig["nf_db"] == pytest.approx(nf_db(GAIN_LOW), abs=1e-3)
    assert fig["nf_high_db"] == pytest.approx(nf_db(GAIN_HIGH), abs=1e-3)
    assert fig["power_low_mw"] == pytest.approx(1e3 * (VDD**2 / R_DD + VDD * IREF), rel=1e-6)
    assert fig["bs_b2_mv"] == pytest.approx(-0.5, abs=1e-6)
    assert fig["vddd_v"] == pytest.approx(VDDD, abs=1e-9)


def test_ideal_transient(ideal):
    fig = figures(run_post(ideal, SIGNOFF_VDDD="1.2"), AC_NAMES + TRAN_NAMES)
    up, down = settle_ns(0.0, 1.0), settle_ns(1.0, 0.0)
    assert up == pytest.approx(3.92, abs=0.02) and down == pytest.approx(2.60, abs=0.02)
    assert fig["settle_up_ns"] == pytest.approx(up, abs=0.03)
    assert fig["settle_down_ns"] == pytest.approx(down, abs=0.03)
    assert fig["settle_ns"] == max(fig["settle_up_ns"], fig["settle_down_ns"])
    assert fig["step_tran_db"] == pytest.approx(fig["step_db"], abs=0.02)


def test_edges_of_the_driver():
    t = np.linspace(0, 10e-9, 1001)
    glo = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    up, down = gainstep.edges(t, glo, 1.2)
    assert 1.99e-9 < up < 2.02e-9 and 5.99e-9 < down < 6.02e-9


@pytest.mark.parametrize("shape, why", [
    ("flat", "crosses it 0 times"),
    ("twice", "crosses it 4 times"),
    ("starts_high", "must start low"),
    ("short", "peaks at"),
])
def test_edges_refused(shape, why):
    t = np.linspace(0, 10e-9, 1001)
    glo = {
        "flat": np.zeros_like(t),
        "twice": np.where(((t > 1e-9) & (t < 3e-9)) | ((t > 5e-9) & (t < 7e-9)), 1.2, 0.0),
        "starts_high": np.where(t < 5e-9, 1.2, 0.0),
        "short": np.where((t > 2e-9) & (t < 6e-9), 1.0, 0.0),
    }[shape]
    with pytest.raises(rf.ContractError, match=why):
        gainstep.edges(t, glo, 1.2)


# ---------------------------------------------------------------- records that must fail


def test_slow_lag_never_settles(tmp_path):
    d = run_deck("gainstep_slow", tmp_path)
    rejected(run_post(d), "gs_tran.txt")
    figures(run_post(d, "--ac"), AC_NAMES)


def test_transient_op_fallback(tmp_path):
    d = run_deck("gainstep_optran", tmp_path)
    assert "transient op" in (d / rf.RUN_LOG).read_text().lower(), "the latch no longer forces the fallback"
    rejected(run_post(d), "no clean operating point")
    rejected(run_post(d, "--ac"), "no clean operating point")


def test_wrong_vddd(ideal, tmp_path):
    rejected(run_post(ideal, SIGNOFF_VDDD="1.08"), "SIGNOFF_VDDD")


@pytest.mark.parametrize("name", ["gs_tran.txt", "gs_low_op.txt", "gs_low_port2.txt",
                                  "gs_high_port1.txt", "gs_low_sub_port1.txt", "gs_low_noise.txt",
                                  rf.RUN_LOG])
def test_missing_file(ideal, tmp_path, name):
    d = copy_of(ideal, tmp_path)
    (d / name).unlink()
    rejected(run_post(d), f"{name}: missing")


@pytest.mark.parametrize("name", ["gs_tran.txt", "gs_low_port1.txt", "gs_high_sub_port2.txt"])
@pytest.mark.parametrize("where", ["mid_line", "at_a_row"])
def test_cut_short(ideal, tmp_path, name, where):
    d = copy_of(ideal, tmp_path)
    lines = (d / name).read_text().splitlines(keepends=True)
    kept = "".join(lines[: len(lines) // 2])
    (d / name).write_text(kept[:-7] if where == "mid_line" else kept)
    rejected(run_post(d), name)


@pytest.mark.parametrize("spoil, why", [
    ("nan", "not a finite number"),
    ("header", "header"),
    ("step", "exceeds"),
])
def test_garbled_transient(ideal, tmp_path, spoil, why):
    d = copy_of(ideal, tmp_path)
    path = d / "gs_tran.txt"
    lines = path.read_text().splitlines()
    if spoil == "nan":
        words = lines[5000].split()
        lines[5000] = f" {words[0]}  nan  {words[2]}"
    elif spoil == "header":
        lines[0] = " time v(rfin) v(eglo)"
    else:
        del lines[5000:5003]
    path.write_text("\n".join(lines) + "\n")
    rejected(run_post(d), why)


def test_repeated_time_in_the_transient(ideal, tmp_path):
    """With the logic's d_cosim, ngspice steps less than wrdata's digits after a breakpoint and prints a time twice:
    such a row is dropped, while time that falls back still fails."""
    want = figures(run_post(ideal, SIGNOFF_VDDD="1.2"), AC_NAMES + TRAN_NAMES)
    d = copy_of(ideal, tmp_path)
    path = d / "gs_tran.txt"
    lines = path.read_text().splitlines()
    time, *values = lines[5000].split()
    lines.insert(5001, " ".join([time] + [f"{float(v) * (1 + 1e-9):.10e}" for v in values]))
    path.write_text("\n".join(lines) + "\n")
    assert figures(run_post(d, SIGNOFF_VDDD="1.2"), AC_NAMES + TRAN_NAMES) == pytest.approx(want, rel=1e-6)
    lines[5001] = " ".join([lines[4000].split()[0]] + values)
    path.write_text("\n".join(lines) + "\n")
    rejected(run_post(d), "time does not rise strictly")


@pytest.mark.parametrize("text, why", [
    ("vddd_v = 1.2\nvdd_v = 1.5\nidd_mean = -0.01\niref_a = 0.0008\n", "missing bs_b2_mv"),
    ("vddd_v = 1.2\nvddd_v = 1.2\n", "given twice"),
    ("vddd_v = 1.2\nvdd_v = 1.5\nidd_mean = 0.01\niref_a = 0.0008\nbs_b2_mv = 0\n", "must source current"),
    ("vddd_v = 1.2\nvdd_v = 1.5\nidd_mean = -0.01\niref_a = 0.0008\nbs_b2_mv = 0\nglo = 1\n", "line 6"),
])
def test_garbled_operating_point(ideal, tmp_path, text, why):
    d = copy_of(ideal, tmp_path)
    (d / "gs_low_op.txt").write_text(text)
    rejected(run_post(d, "--ac"), why)


def test_usage(ideal):
    done = run_post(ideal, "--tran")
    assert done.returncode != 0 and "usage" in done.stderr
    rejected(run_post(ideal / "absent"), "is not a folder")
