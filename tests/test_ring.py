"""The ring bench's post step on a tank of known decay, and its strict reading of the record."""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ring.sp"

NGSPICE_TIMEOUT = 120  # s, one deck
POST_TIMEOUT = 60  # s, one post step
C_TANK, C_B2, L_TANK, R_TANK = 100e-15, 1e-15, 25.33e-12, 2.5e3
SPAN = 1.395e-9  # s, from the early window's peak to the late window's, roughly

_FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
_NGSPICE_FAILED = re.compile(r"(?im)^\s*error\b|simulation\(s\) aborted|^\s*fatal\b")
NAMES = ["ring_decay_ratio", "ring_freq_ghz", "ring_damping_per_ns", "ring_kick_pp_mv"]

TANK = """\
.param vdd=1.5 iref_bias=0.65m
.subckt tank vss r=2.5k
c1 x vss {c}
l1 x vss {l}
r1 x vss {{r}}
rc x b2 1
c2 b2 vss {cb}
.ends tank
.subckt lna vss r=2.5k
xcore vss tank r={{r}}
.ends lna
.subckt hacvar rfin rfout vdd vss iref glo
xlna vss lna r={r}
riref iref vss 1k
.ends hacvar
"""


def _deck(r: float) -> str:
    text = DECK.read_text()
    for include in ("../spice/hacvar.spice", "../spice/nodesets.spice", "../spice/oppoint.spice"):
        line = f".include {include}\n"
        if line not in text:
            pytest.fail(f"benches/ring.sp has no line '{line.strip()}'; the test must follow the deck")
        text = text.replace(line, TANK.format(c=C_TANK, l=L_TANK, cb=C_B2, r=r)
                            if include.endswith("hacvar.spice") else "")
    supply = ".include ../spice/supply.spice\n"
    if supply not in text:
        pytest.fail("benches/ring.sp has no line '.include ../spice/supply.spice'; the test must follow the deck")
    return text.replace(supply, f".include {ROOT / 'spice' / 'supply.spice'}\n")


def _run(folder: Path, r: float) -> Path:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(_deck(r))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT, env=env)
    text = (folder / "run.log").read_text(errors="replace")
    if proc.returncode != 0 or _NGSPICE_FAILED.search(text):
        pytest.fail(f"ngspice failed on the ring deck (exit {proc.returncode}):\n{text[-2000:]}")
    return folder


def _post(folder: Path):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), OPENBLAS_NUM_THREADS="1")
    proc = subprocess.run([sys.executable, "-m", "hacvar.post", "ring"], cwd=ROOT, capture_output=True,
                          text=True, timeout=POST_TIMEOUT, env=env)
    figures = {}
    for line in proc.stdout.splitlines():
        m = _FIGURE.match(line.strip())
        if not m:
            pytest.fail(f"hacvar.post ring printed a line that does not parse: {line!r}")
        figures[m[1]] = float(m[2])
    return proc, figures


@pytest.fixture(scope="module")
def decaying(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("ring_decay"), R_TANK)


@pytest.fixture(scope="module")
def growing(tmp_path_factory):
    return _run(tmp_path_factory.mktemp("ring_grow"), -R_TANK)


def _tank(r: float):
    c = C_TANK + C_B2
    sigma = -1 / (2 * r * c)
    w0 = 1 / math.sqrt(L_TANK * c)
    return sigma, math.sqrt(w0**2 - sigma**2) / (2 * math.pi)


def test_decay(decaying):
    proc, fig = _post(decaying)
    assert proc.returncode == 0, proc.stderr
    assert sorted(fig) == sorted(NAMES)
    sigma, f = _tank(R_TANK)
    assert fig["ring_decay_ratio"] == pytest.approx(math.exp(sigma * SPAN), rel=0.05)
    assert fig["ring_damping_per_ns"] == pytest.approx(-sigma / 1e9, rel=0.02)
    assert fig["ring_freq_ghz"] == pytest.approx(f / 1e9, rel=0.02)
    assert 1 < fig["ring_kick_pp_mv"] < 60


def test_growth(growing):
    proc, fig = _post(growing)
    assert proc.returncode == 0, proc.stderr
    sigma, f = _tank(-R_TANK)
    assert fig["ring_decay_ratio"] > 10
    assert fig["ring_decay_ratio"] == pytest.approx(math.exp(sigma * SPAN), rel=0.05)
    assert fig["ring_damping_per_ns"] == pytest.approx(-sigma / 1e9, rel=0.02)
    assert fig["ring_damping_per_ns"] < 0
    assert fig["ring_freq_ghz"] == pytest.approx(f / 1e9, rel=0.02)


def _lines(folder: Path):
    return (folder / "ring.txt").read_text().splitlines()


def _write(folder: Path, lines):
    (folder / "ring.txt").write_text("\n".join(lines) + "\n")


def _missing(folder):
    (folder / "ring.txt").unlink()


def _truncated(folder):
    lines = _lines(folder)
    lines[-1] = " ".join(lines[-1].split()[:-1])
    _write(folder, lines)


def _nan(folder):
    lines = _lines(folder)
    words = lines[len(lines) // 2].split()
    words[1] = "nan"
    lines[len(lines) // 2] = " ".join(words)
    _write(folder, lines)


def _header(folder):
    lines = _lines(folder)
    lines[0] = lines[0].replace("v(xdut.xlna.xcore.b2)", "v(xdut.xlna.xcore.b1)")
    _write(folder, lines)


def _long_step(folder):
    lines = _lines(folder)
    mid = len(lines) // 2
    _write(folder, lines[:mid] + lines[mid + 4:])


def _log_error(folder):
    with open(folder / "run.log", "a") as log:
        log.write("Error: timestep too small; time = 1e-09, timestep = 1e-25: trouble with node x\n")


def _no_kick(folder):
    lines = _lines(folder)
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[4] = "0"
        out.append(" ".join(words))
    _write(folder, out)


@pytest.mark.parametrize("breach", [_missing, _truncated, _nan, _header, _long_step, _log_error, _no_kick],
                         ids=lambda f: f.__name__.strip("_"))
def test_strict(decaying, tmp_path, breach):
    folder = tmp_path / "run"
    shutil.copytree(decaying, folder)
    ok, _ = _post(folder)
    assert ok.returncode == 0, f"the good copy must pass first: {ok.stderr}"
    breach(folder)
    proc, fig = _post(folder)
    assert proc.returncode == 1, f"{breach.__name__}: exit {proc.returncode}, stdout {proc.stdout!r}"
    assert not fig, f"{breach.__name__}: printed figures {fig}"
    assert "hacvar.post ring: FAIL" in proc.stderr
