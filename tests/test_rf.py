"""The S-parameter, noise-figure and power extraction against cases with known answers."""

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

from hacvar import post, rf  # noqa: E402

NGSPICE_TIMEOUT = 60  # s, one deck
POST_TIMEOUT = 60  # s, one post step
L_PAD = 2.0  # voltage loss of rf_pad6.lib's pad
T0 = 290.0  # K, the source's noise temperature

_NGSPICE_FAILED = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|^\s*fatal\b")
_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
SPARAM_NAMES = ["s21_db", "s11_max_db", "s22_db", "s12_db", "k_min", "b1_min", "k_min_sub_ghz"]
L_PAD_SUB = 4.0  # rf_pad6_sparams.cir turns its pad into a 12.04 dB pad for the sub-GHz runs


# ---------------------------------------------------------------- helpers


@pytest.fixture(scope="module", autouse=True)
def _tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not found on PATH")


def run_deck(case: str, folder: Path) -> Path:
    """Run tests/cases/<case>.cir in folder (stdout and stderr into run.log); return folder."""
    deck = CASES / f"{case}.cir"
    if not deck.is_file():
        pytest.fail(f"missing test case: {deck}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(deck, folder / deck.name)
    for inc in re.findall(r"(?im)^\s*\.include\s+(\S+)", deck.read_text()):
        src = CASES / inc
        if not src.is_file():
            pytest.fail(f"{deck.name} includes {inc}, which is missing from {CASES}")
        shutil.copy(src, folder / inc)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    env.pop("SPICE_USERINIT_DIR", None)
    with open(folder / rf.RUN_LOG, "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"ngspice took over {NGSPICE_TIMEOUT} s on {deck.name}")
    text = (folder / rf.RUN_LOG).read_text(errors="replace")
    bad = [ln.strip() for ln in text.splitlines() if _NGSPICE_FAILED.search(ln)]
    if done.returncode != 0 or bad:
        pytest.fail(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:3]}\n{text[-2000:]}")
    return folder


def run_post(bench: str, folder: Path, **extra) -> subprocess.CompletedProcess:
    """python3 -m hacvar.post BENCH with SIGNOFF_DIR = folder (and extra SIGNOFF_* variables)."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT), OPENBLAS_NUM_THREADS="1", **extra)
    try:
        return subprocess.run([sys.executable, "-m", "hacvar.post", bench], cwd=ROOT, env=env,
                              capture_output=True, text=True, timeout=POST_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"hacvar.post {bench} took over {POST_TIMEOUT} s")


def figures(done: subprocess.CompletedProcess, names: list[str]) -> dict:
    """The post step's figures: exit 0, exactly these names in this order, each a finite number."""
    assert done.returncode == 0, f"post step failed (exit {done.returncode}): {done.stderr}"
    got = {}
    lines = done.stdout.splitlines()
    for ln in lines:
        m = _FIGURE.match(ln)
        if not m:
            pytest.fail(f"post step printed a line that does not parse: {ln!r}")
        try:
            value = float(m.group(2))
        except ValueError:
            pytest.fail(f"post step printed a value that is not a number: {ln!r}")
        assert math.isfinite(value), ln
        got[m.group(1)] = value
    assert [_FIGURE.match(ln).group(1) for ln in lines] == names, done.stdout
    return got


def rejected(done: subprocess.CompletedProcess, why: str) -> None:
    """The post step failed, printed no figure, and said why (why: a fragment of its message)."""
    assert done.returncode != 0, f"post step accepted what it must reject:\n{done.stdout}"
    assert done.stdout == "", f"a rejected run printed figures:\n{done.stdout}"
    assert "FAIL" in done.stderr and why in done.stderr, \
        f"post step failed for another reason than '{why}': {done.stderr}"


def db(x: float) -> float:
    return 20 * math.log10(x)


# ---------------------------------------------------------------- 1. the matched pad


def test_pad_sparams(tmp_path):
    """6.02 dB pad: S21 = S12 = -6.0206 dB, S11 = S22 = 0, K and B1 from L alone."""
    d = run_deck("rf_pad6_sparams", tmp_path)
    fig = figures(run_post("sparams", d), SPARAM_NAMES)
    k_want = (L_PAD**2 + L_PAD**-2) / 2  # 2.125: |Delta| = L^-2, S11 = S22 = 0
    b1_want = 1 - L_PAD**-4  # 0.9375
    assert fig["s21_db"] == pytest.approx(-db(L_PAD), abs=1e-6)
    assert fig["s12_db"] == pytest.approx(-db(L_PAD), abs=1e-6)
    assert fig["s11_max_db"] < -100 and fig["s22_db"] < -100
    assert fig["k_min"] == pytest.approx(k_want, abs=1e-6)
    assert fig["b1_min"] == pytest.approx(b1_want, abs=1e-6)
    # below 1 GHz the other pad: K from the sub-GHz files alone
    assert fig["k_min_sub_ghz"] == pytest.approx((L_PAD_SUB**2 + L_PAD_SUB**-2) / 2, abs=1e-6)

    # The whole grid, from the files the post step wrote and from rf's reader.
    import skrf

    net = skrf.Network(str(d / "hacvar.s2p"))
    freq, s = rf.read_sparams(d)
    assert len(net.f) == len(freq) == 1000
    assert np.allclose(net.f, freq, rtol=1e-9, atol=0)
    assert np.allclose(net.s, s, rtol=0, atol=1e-9)
    assert np.max(np.abs(s[:, 0, 0])) < 1e-7 and np.max(np.abs(s[:, 1, 1])) < 1e-7
    assert np.max(np.abs(s[:, 1, 0] - 1 / L_PAD)) < 1e-7
    assert np.max(np.abs(s[:, 0, 1] - 1 / L_PAD)) < 1e-7
    stab = np.loadtxt(d / "stability.csv", delimiter=",", skiprows=1)
    assert stab.shape == (1000, 3)
    assert np.allclose(stab[:, 1], k_want, atol=1e-6) and np.allclose(stab[:, 2], b1_want, atol=1e-6)


@pytest.mark.parametrize("case, temp_k", [("rf_pad6_noise_290k", 290.0), ("rf_pad6_noise_400k", 400.0)])
def test_pad_noise(tmp_path, case, temp_k):
    """NF of the pad: its loss at 290 K; at 400 K the source still counts at 290 K.

    A matched passive two-port of available gain 1/L^2 at physical temperature
    T has Te = (L^2 - 1) T, so F = 1 + (L^2 - 1) T / T0: 4 (6.0206 dB) at
    290 K, 5.1379 (7.1079 dB) at 400 K.  Had the source been counted at 400 K
    the pad would read 6.02 dB again.
    """
    d = run_deck(case, tmp_path)
    nf_want = 10 * math.log10(1 + (L_PAD**2 - 1) * temp_k / T0)
    fig = figures(run_post("noise", d), ["nf_db"])
    assert fig["nf_db"] == pytest.approx(nf_want, abs=1e-4)
    sweep = np.loadtxt(d / "nf_sweep.csv", delimiter=",", skiprows=1)
    assert sweep.shape == (81, 2)
    assert sweep[0, 0] == pytest.approx(20e9) and sweep[-1, 0] == pytest.approx(28e9)
    assert np.max(np.abs(sweep[:, 1] - nf_want)) < 1e-4
    if temp_k != T0:
        assert fig["nf_db"] - db(L_PAD) > 1.0  # the pad's own excess noise shows


# ---------------------------------------------------------------- 2. swapped ports


def test_swapped_ports(tmp_path):
    """The asymmetric network and its reverse: S11 <-> S22 and S21 <-> S12 over the grid."""
    fwd = run_deck("rf_asym_fwd", tmp_path / "fwd")
    rev = run_deck("rf_asym_rev", tmp_path / "rev")
    ff, sf = rf.read_sparams(fwd)
    fr, sr = rf.read_sparams(rev)
    assert np.array_equal(ff, fr)
    # The network must be asymmetric and non-reciprocal, or swapping proves nothing.
    assert np.min(np.abs(sf[:, 0, 0] - sf[:, 1, 1])) > 0.05
    assert np.min(np.abs(sf[:, 1, 0] - sf[:, 0, 1])) > 0.3
    for (i, j), (k, m) in {(0, 0): (1, 1), (1, 1): (0, 0), (1, 0): (0, 1), (0, 1): (1, 0)}.items():
        assert np.max(np.abs(sr[:, i, j] - sf[:, k, m])) < 1e-7, f"S{i+1}{j+1} of the reverse"
    gf = figures(run_post("sparams", fwd), SPARAM_NAMES)
    gr = figures(run_post("sparams", rev), SPARAM_NAMES)
    assert gr["s21_db"] == pytest.approx(gf["s12_db"], abs=1e-6)
    assert gr["s12_db"] == pytest.approx(gf["s21_db"], abs=1e-6)
    assert gr["s22_db"] == pytest.approx(float(rf.db20(rf.value_at(ff, sf[:, 0, 0], rf.F_CENTER))), abs=1e-6)
    assert gr["k_min"] == pytest.approx(gf["k_min"], abs=1e-9)  # K is symmetric in the ports


def asym_sparams(freq: np.ndarray) -> np.ndarray:
    """S of rf_asym.lib's network from its nodal equations (nodes a, m, b; m eliminated), 50 ohm."""
    w = 2 * np.pi * freq
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for n, wk in enumerate(w):
        ycm, ycf = 1j * wk * 0.15e-12, 1j * wk * 10e-15
        # rows: currents into a, m, b; gm draws 40 mS v(m) out of b
        y = np.array([[1 / 20, -1 / 20, 0],
                      [-1 / 20, 1 / 20 + ycm + ycf, -ycf],
                      [0, -ycf + 40e-3, 1 / 150 + ycf]])
        yp = y[np.ix_([0, 2], [0, 2])] - np.outer(y[[0, 2], 1], y[1, [0, 2]]) / y[1, 1]
        z0 = np.eye(2) * rf.R0
        s[n] = (np.eye(2) - z0 @ yp) @ np.linalg.inv(np.eye(2) + z0 @ yp)
    return s


def test_sub_ghz_known_network(tmp_path):
    """K from 0.1 to 1 GHz of the asymmetric network, against its nodal equations on the same grid."""
    d = run_deck("rf_asym_fwd", tmp_path)
    fig = figures(run_post("sparams", d), SPARAM_NAMES)
    freq, s = rf.read_sub_sparams(d)
    want = asym_sparams(freq)
    assert np.max(np.abs(s - want)) < 1e-6
    k = rf.rollett_k(want)
    # K changes over the sweep, so a reading at one edge alone, or of the 1 to 60 GHz files, would show
    assert abs(k[0] - k[-1]) > 0.1 * k.min()
    # S12 is some 1e-4 here, so K carries ngspice's own rounding of S to about 1e-4 of itself
    assert fig["k_min_sub_ghz"] == pytest.approx(k.min(), rel=1e-4)
    assert fig["k_min_sub_ghz"] != pytest.approx(fig["k_min"], rel=1e-3)
    stab = np.loadtxt(d / "stability_sub_ghz.csv", delimiter=",", skiprows=1)
    assert stab.shape == (len(freq), 3) and np.allclose(stab[:, 1], k, rtol=1e-4)


@pytest.mark.parametrize("rising", [True, False])
def test_sub_ghz_least_either_order(rising):
    """Matched pads whose loss runs either way across 0.1 to 1 GHz: the least K is the band's, whichever edge
    holds it; points just outside the band, with a lower K, do not count."""
    freq = np.array([0.05e9] + list(np.geomspace(0.1e9, 1e9, 11)) + [1.2e9])
    loss = np.linspace(1.5, 3.0, len(freq))[:: 1 if rising else -1].copy()
    loss[0] = loss[-1] = 1.05  # K 1.0012 outside the band
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 1 / loss
    k = (loss**2 + loss**-2) / 2
    assert rf.sub_ghz_figures(freq, s)["k_min_sub_ghz"] == pytest.approx(k[1:-1].min(), rel=1e-12)
    assert k[1:-1].min() == pytest.approx(k[1] if rising else k[-2], rel=1e-12)


# ---------------------------------------------------------------- 3. ngspice's own .sp


def test_agrees_with_ngspice_sp(tmp_path):
    """The two-sweep extraction against ngspice's sp analysis of the same network and grid."""
    ours = run_deck("rf_asym_fwd", tmp_path / "ac")
    ngsp = run_deck("rf_asym_ngsp", tmp_path / "sp")
    f, s = rf.read_sparams(ours)
    names = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
    fn, v = rf.read_wrdata(ngsp / "sp_ngspice.txt", names, complex_=True)
    assert np.array_equal(f, fn)
    for name in names:
        i, j = int(name[2]) - 1, int(name[4]) - 1
        err = np.max(np.abs(s[:, i, j] - v[name]))
        assert err < 1e-6, f"{name}: largest difference {err:.3g} over the grid"


# ---------------------------------------------------------------- 4. power


def test_power_rload(tmp_path):
    """1.5 V into 150 ohm (10 mA, 15 mW) plus 0.5 mA of iref at 1.5 V (0.75 mW): 15.75 mW."""
    d = run_deck("power_rload", tmp_path)
    p = rf.read_power(d)
    assert p["idd_mean"] == pytest.approx(-1.5 / 150, rel=1e-9)  # sourced current reads negative
    assert p["vdd_v"] == pytest.approx(1.5, rel=1e-12)
    assert p["iref_a"] == pytest.approx(0.5e-3, rel=1e-12)
    assert figures(run_post("power", d), ["power_mw"])["power_mw"] == pytest.approx(15.75, rel=1e-9)
    assert figures(run_post("power", d, SIGNOFF_VDD="1.5"), ["power_mw"])["power_mw"] == pytest.approx(15.75, rel=1e-9)
    rejected(run_post("power", d, SIGNOFF_VDD="1.43"), "SIGNOFF_VDD")


@pytest.mark.parametrize("case, why", [
    ("power_negvdd", "vdd_v = -1.5"),  # would read +14.25 mW without the sign checks
    ("power_light_flipped", "idd_mean = 0.0001"),  # would read +0.6 mW without them
])
def test_power_wrong_sign(tmp_path, case, why):
    d = run_deck(case, tmp_path)
    rejected(run_post("power", d), why)


# ---------------------------------------------------------------- 5. run.log


def test_log_optran_fallback_rejected(tmp_path):
    """A transient-op fallback in run.log fails the run although every output file is good."""
    d = run_deck("log_optran_latch", tmp_path)
    log = (d / rf.RUN_LOG).read_text()
    assert "Transient op started" in log and "source stepping failed" in log, \
        "the case no longer falls back to a transient operating point:\n" + log
    p = rf.read_power(d)
    assert rf.power_mw(p["vdd_v"], p["idd_mean"], p["iref_a"]) == pytest.approx(15.75, rel=1e-9)  # power.txt is good
    with pytest.raises(rf.ContractError, match="(?i)transient op"):
        rf.check_log(d / rf.RUN_LOG)
    rejected(run_post("power", d), "run.log")


def test_log_clean_accepted(tmp_path):
    """The same power contract without the latch: a clean log, accepted."""
    d = run_deck("power_rload", tmp_path)
    log = (d / rf.RUN_LOG).read_text()
    assert "gmin" not in log.lower() and "transient op" not in log.lower()
    rf.check_log(d / rf.RUN_LOG)
    figures(run_post("power", d), ["power_mw"])


# ---------------------------------------------------------------- 6. strict readers


def _cut_mid_row(path: Path) -> None:
    """Cut the file in the middle of a row (half its bytes)."""
    text = path.read_text()
    cut = len(text) // 2
    while text[cut - 1] in " \n":
        cut += 1
    path.write_text(text[:cut])


def _cut_last_number(path: Path) -> None:
    """Cut the file inside its last number, 'e-04' -> 'e-0', which still parses as a float."""
    text = path.read_text().rstrip()
    assert re.search(r"e[+-]\d\d$", text), text[-40:]
    path.write_text(text[:-1])


def _keep_rows(n: int):
    def cut(path: Path) -> None:
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[: 1 + n]))
    return cut


def _nan_at(row: int, col: int, word: str = "nan"):
    def put(path: Path) -> None:
        lines = path.read_text().splitlines(keepends=True)
        words = lines[row].split()
        words[col] = word
        lines[row] = " ".join(words) + "\n"
        path.write_text("".join(lines))
    return put


def _power_nan(path: Path) -> None:
    path.write_text(re.sub(r"(?m)^(idd_mean = ).*$", r"\1nan", path.read_text()))


def _delete(path: Path) -> None:
    path.unlink()


STRICT = {
    # id: (case, bench, file, mutation, fragment of the post step's message)
    "sp_cut_mid_row": ("rf_pad6_sparams", "sparams", "sp_port1.txt", _cut_mid_row, "truncated"),
    "sp_cut_in_last_number": ("rf_pad6_sparams", "sparams", "sp_port2.txt", _cut_last_number, "truncated"),
    "sp_rows_lost": ("rf_pad6_sparams", "sparams", "sp_port2.txt", _keep_rows(500), "different frequency grids"),
    "noise_rows_lost": ("rf_pad6_noise_290k", "noise", "noise_sweep.txt", _keep_rows(40), "does not cover"),
    "noise_header_only": ("rf_pad6_noise_290k", "noise", "noise_24g.txt", _keep_rows(0), "no data rows"),
    "power_cut_in_last_number": ("power_rload", "power", "power.txt", _cut_last_number, "truncated"),
    "sp_nan": ("rf_pad6_sparams", "sparams", "sp_port1.txt", _nan_at(500, 3), "not a finite number"),
    "sp_minus_nan": ("rf_pad6_sparams", "sparams", "sp_port2.txt", _nan_at(1000, 4, "-nan"), "not a finite number"),
    "noise_nan": ("rf_pad6_noise_290k", "noise", "noise_24g.txt", _nan_at(1, 1), "not a finite number"),
    "noise_inf": ("rf_pad6_noise_290k", "noise", "noise_sweep.txt", _nan_at(41, 1, "inf"), "not a finite number"),
    "power_nan": ("power_rload", "power", "power.txt", _power_nan, "not a finite number"),
    "sp_missing": ("rf_pad6_sparams", "sparams", "sp_port2.txt", _delete, "sp_port2.txt: missing"),
    "noise_missing": ("rf_pad6_noise_290k", "noise", "noise_sweep.txt", _delete, "noise_sweep.txt: missing"),
    "power_missing": ("power_rload", "power", "power.txt", _delete, "power.txt: missing"),
    "log_missing": ("rf_pad6_sparams", "sparams", "run.log", _delete, "run.log: missing"),
    "sp_short_grid": ("rf_pad6_short", "sparams", None, None, "does not cover"),
    "sub_short_grid": ("rf_pad6_sub_short", "sparams", None, None, "sp_sub_port1.txt 2e+08 to 9.909e+08 Hz does not cover 1e+08"),
    "sub_missing": ("rf_pad6_sparams", "sparams", "sp_sub_port2.txt", _delete, "sp_sub_port2.txt: missing"),
    "sub_rows_lost": ("rf_pad6_sparams", "sparams", "sp_sub_port1.txt", _keep_rows(150), "different frequency grids"),
    "sub_nan": ("rf_pad6_sparams", "sparams", "sp_sub_port2.txt", _nan_at(100, 2), "not a finite number"),
}


@pytest.mark.parametrize("key", list(STRICT))
def test_strict_readers(tmp_path, key):
    case, bench, name, mutate, why = STRICT[key]
    d = run_deck(case, tmp_path)
    if mutate is not None:
        # The run as ngspice left it passes: what fails below is the damage alone.
        post.run(bench, {"SIGNOFF_DIR": str(d)})
        path = d / name
        assert path.is_file(), f"{case} wrote no {name}"
        mutate(path)
    rejected(run_post(bench, d), why)
