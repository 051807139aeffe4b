"""Two-port S-parameters, noise figure and supply power from ngspice bench output.

This module is the contract between a bench deck and its post step
(``python3 -m hacvar.post BENCH``).  The deck runs in its own folder
($SIGNOFF_DIR), writes the files named below there, and its printed output
(stdout and stderr) lands in ``run.log`` in the same folder.  Every reader
here is strict: a missing file, a file whose last line has no newline (a
write cut short), a header that is not the one named here, a row with the
wrong number of columns, a word that is not a number, a NaN or an infinity,
or a frequency grid that misses its band raises ContractError, and the post
step then exits non-zero.  Nothing is skipped or defaulted.

Common to every deck
--------------------
* ``set wr_singlescale`` and ``set wr_vecnames`` before any ``wrdata``, so a
  file is one header line, then rows of: the scale (frequency), then each
  vector's real and imaginary part (a complex vector) or its value (a real
  one).  The header repeats a complex vector's name over its two columns.
* Ports are 50 ohm; nodes ``rfin`` (port 1) and ``rfout`` (port 2).
* Do not ``set sqrnoise``: the noise readers expect V/sqrt(Hz).

1. sparams (post prints s21_db, s12_db, s22_db at 24 GHz, s11_max_db over
   23 to 25 GHz, k_min and b1_min over 1 to 60 GHz; writes hacvar.s2p and
   stability.csv)
-------------------------------------------------------------------------
Port i is an ideal source ``vp<i>`` (EMF E = 1 V, its acmag) behind
``rp<i>`` = 50 ohm; the other port's source has acmag 0, so its resistor is
the 50 ohm termination.  Two AC sweeps, the second after ``alter`` of both
sources' acmag (ngspice 45 accepts ``alter vp1 acmag=0`` inside .control; no
``reset`` is needed).  Each file: ``frequency v(rfin) v(rfin) v(rfout)
v(rfout)`` (header), then f, Re V1, Im V1, Re V2, Im V2.  The grid must
reach from 1 GHz to 60 GHz with at least 1000 points, the same in both files.
With V_i the port node voltages:

    S_ii = 2 V_i / E - 1,    S_ji = 2 V_j / E        (port i driven)

Netlist and control lines (copy-paste)::

    vp1 ep1 0 dc 0 ac 1
    rp1 ep1 rfin 50
    vp2 ep2 0 dc 0 ac 0
    rp2 ep2 rfout 50
    .control
    set wr_singlescale
    set wr_vecnames
    ac lin 1000 1e9 60e9
    wrdata sp_port1.txt v(rfin) v(rfout)
    alter vp1 acmag=0
    alter vp2 acmag=1
    ac lin 1000 1e9 60e9
    wrdata sp_port2.txt v(rfin) v(rfout)
    .endc

The sources are ``dc 0``: at DC each port sees 50 ohm to ground, so a DUT
without its own DC blocks needs them in the deck.

Stability: Delta = S11 S22 - S12 S21,
K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|),
B1 = 1 + |S11|^2 - |S22|^2 - |Delta|^2.  A point with S12 S21 = 0 has no K
and fails the run.  Values at 24 GHz are interpolated linearly in magnitude
and in unwrapped phase between the two nearest grid points (or taken at a
grid point that lies within 1 ppm of 24 GHz).  s11_max_db is the worst of
the grid points inside 23 to 25 GHz and the values interpolated at both
band edges.  A magnitude in dB is floored at DB_FLOOR = -300 dB (|S| below
1e-15), so that an exact zero (a perfectly matched port, S11 = 0 to the
printed digits) reads as a number, not as minus infinity.

2. noise (post prints nf_db at 24 GHz; writes nf_sweep.csv)
----------------------------------------------------------
Source ``vin`` (ac 1) behind a noiseless 50 ohm ``rsrc`` (resistor instance
parameter ``noisy=0``, which ngspice 45 honours: a matched attenuator then
reads NF equal to its loss), and a noiseless 50 ohm load.  ngspice's
``inoise_spectrum`` is the output noise referred to the EMF of ``vin``, in
V/sqrt(Hz).  With the source at T0 = 290 K whatever the simulation
temperature (the DUT's own noise follows the simulation temperature):

    F = 1 + inoise^2 / (4 k T0 R0),   R0 = 50 ohm,   NF = 10 log10 F

A one-point ``noise`` leaves one plot (the spectrum).  A sweep leaves two,
the spectrum and then the integrated noise, which becomes the current plot,
so ``setplot previous`` must come before its ``wrdata``.  Files: header
``frequency inoise_spectrum``, then f and inoise.  noise_24g.txt holds one
row at 24 GHz; noise_sweep.txt must reach from 20 GHz to 28 GHz.

Netlist and control lines (copy-paste)::

    vin ein 0 dc 0 ac 1
    rsrc ein rfin 50 noisy=0
    rload rfout 0 50 noisy=0
    .control
    set wr_singlescale
    set wr_vecnames
    noise v(rfout) vin lin 1 24e9 24e9
    wrdata noise_24g.txt inoise_spectrum
    noise v(rfout) vin lin 81 20e9 28e9
    setplot previous
    wrdata noise_sweep.txt inoise_spectrum
    .endc

3. power (post prints power_mw)
-------------------------------
Supply ``vdd`` (from node vdd to 0, so ngspice reports the current it
sources as negative) and an ideal reference current ``iref`` from node 0
into the reference pin.  An operating point with every source at its value
(no ramp, no uic), then a transient; ``meas`` takes the time average of
i(vdd) over a late window (its own printout is redirected to a file so that
the run log holds no stray ``name = number`` line), and ``print`` writes
the three scalars to power.txt, one ``name = number`` line each, exactly
these names::

    idd_mean = -1.00000000000e-02
    vdd_v = 1.500000000000e+00
    iref_a = 5.000000000000e-04

    power_mw = 1e3 * (vdd_v * (-idd_mean) + vdd_v * iref_a)

A vdd_v that is not positive (the source written the other way round), an
idd_mean that is not negative (vdd not sourcing current, or its sign flipped
in the deck), a negative iref_a, a power that is not positive, or (when
SIGNOFF_VDD is set) a vdd_v that differs from it by more than 1 ppm fails the
run.  The sign checks come first: a flipped idd_mean on a light load can
still give a positive total when iref's share is the larger.

Netlist and control lines (copy-paste; the window is the deck's choice)::

    vdd vdd 0 dc {vdd}
    iref 0 ref dc 0.5m
    .control
    set numdgt=12
    op
    tran 10p 20n
    meas tran idd_mean avg i(vdd) from=10n to=20n > power_meas.log
    let vdd_v = @vdd[dc]
    let iref_a = @iref[dc]
    print idd_mean vdd_v iref_a > power.txt
    .endc

4. run.log (every powered bench: sparams, noise, power)
-------------------------------------------------------
The run fails when run.log is missing or any line matches one of
LOG_REJECT.  ngspice 45, when plain Newton finds no operating point, prints
(to stderr, so run.log must hold stderr as well as stdout)::

    Note: Starting dynamic gmin stepping
    Warning: Dynamic gmin stepping failed
    Note: Starting true gmin stepping
    Warning: True gmin stepping failed
    Note: Starting source stepping
    Warning: source stepping failed
    Note: Transient op started
    Note: Transient op finished successfully

(tests/cases/log_optran_latch.cir produces such a log; tests/test_rf.py
runs it and checks that the post step rejects it).  Rejected: any mention
of "transient op", "source stepping failed" (the transient op is the only
step left after it), a line that starts with "Error", and
"simulation(s) aborted".  Gmin stepping that
fails and is followed by a successful source stepping is accepted: that
ends at a true DC solution, not at the end of a transient.  ngspice's stdout
alone cannot tell a fallback apart ("Reference value" lines also appear in
any long transient), which is why stderr must reach the log.
"""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23  # J/K, exact (SI 2019)
T0 = 290.0  # K, the standard noise temperature of the source
R0 = 50.0  # ohm, port reference impedance
E_PORT = 1.0  # V, EMF of the driven port's source (its acmag)

F_LO, F_HI = 1e9, 60e9  # Hz, the S-parameter grid must cover this
F_CENTER = 24e9  # Hz
S11_BAND = (23e9, 25e9)  # Hz
NOISE_BAND = (20e9, 28e9)  # Hz
MIN_SP_POINTS = 1000
REL_F = 1e-6  # relative frequency tolerance for "at 24 GHz" and band edges

SP_FILES = ("sp_port1.txt", "sp_port2.txt")
SP_VECTORS = ("v(rfin)", "v(rfout)")
NOISE_24G = "noise_24g.txt"
NOISE_SWEEP = "noise_sweep.txt"
NOISE_VECTOR = "inoise_spectrum"
POWER_FILE = "power.txt"
POWER_NAMES = ("idd_mean", "vdd_v", "iref_a")
RUN_LOG = "run.log"
DB_FLOOR = -300.0  # dB, the floor of db20: |x| below 1e-15

LOG_REJECT = (
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class ContractError(Exception):
    """A deck's output breaks the contract above; the run must fail."""


# ---------------------------------------------------------------- reading


def _number(word: str, where: str) -> float:
    try:
        x = float(word)
    except ValueError:
        raise ContractError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(x):
        raise ContractError(f"{where}: '{word}' is not a finite number")
    return x


def _read_lines(path: Path) -> list[str]:
    """The non-blank lines of a file the deck wrote; missing, empty or cut short fails."""
    path = Path(path)
    if not path.is_file():
        raise ContractError(f"{path.name}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ContractError(f"{path.name}: empty")
    if not text.endswith("\n"):
        raise ContractError(f"{path.name}: last line has no newline (truncated?)")
    return [ln for ln in text.splitlines() if ln.strip()]


def read_wrdata(path: Path, vectors: tuple[str, ...], complex_: bool):
    """Read one wrdata file written with wr_singlescale and wr_vecnames.

    Returns (frequency, {vector: values}); values are complex when
    complex_ is true (two columns a vector), else real (one column).
    """
    path = Path(path)
    lines = _read_lines(path)
    width = 2 if complex_ else 1
    want = ["frequency"] + [v for v in vectors for _ in range(width)]
    head = lines[0].split()
    if [h.lower() for h in head] != want:
        raise ContractError(f"{path.name}: header {head} is not {want}")
    rows = lines[1:]
    if not rows:
        raise ContractError(f"{path.name}: no data rows")
    data = np.empty((len(rows), len(want)))
    for i, ln in enumerate(rows, start=2):
        words = ln.split()
        if len(words) != len(want):
            raise ContractError(
                f"{path.name}: line {i} has {len(words)} columns, not {len(want)} (truncated?)")
        data[i - 2] = [_number(w, f"{path.name}: line {i}") for w in words]
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ContractError(f"{path.name}: frequencies do not rise strictly")
    out = {}
    for k, name in enumerate(vectors):
        col = 1 + width * k
        out[name] = data[:, col] + 1j * data[:, col + 1] if complex_ else data[:, col]
    return freq, out


def check_log(path: Path) -> None:
    """Fail when run.log is missing or shows a transient-op fallback or an error."""
    path = Path(path)
    if not path.is_file():
        raise ContractError(f"{path.name}: missing")
    bad = [ln.strip() for ln in path.read_text(errors="replace").splitlines()
           if any(p.search(ln) for p in LOG_REJECT)]
    if bad:
        shown = "; ".join(bad[:4]) + ("; ..." if len(bad) > 4 else "")
        raise ContractError(f"{path.name}: no clean operating point or an ngspice failure: {shown}")


def _covers(freq: np.ndarray, lo: float, hi: float) -> bool:
    return freq[0] <= lo * (1 + REL_F) and freq[-1] >= hi * (1 - REL_F)


# ---------------------------------------------------------------- S-parameters


def sparams_from_ports(v_port1: dict, v_port2: dict) -> np.ndarray:
    """S (n, 2, 2) from the port voltages of the two runs (port 1 driven, port 2 driven)."""
    v1a, v2a = v_port1["v(rfin)"], v_port1["v(rfout)"]
    v1b, v2b = v_port2["v(rfin)"], v_port2["v(rfout)"]
    s = np.empty((len(v1a), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1a / E_PORT - 1
    s[:, 1, 0] = 2 * v2a / E_PORT
    s[:, 0, 1] = 2 * v1b / E_PORT
    s[:, 1, 1] = 2 * v2b / E_PORT - 1
    return s


def read_sparams(folder: Path):
    """(frequency, S) from sp_port1.txt and sp_port2.txt in folder."""
    folder = Path(folder)
    f1, va = read_wrdata(folder / SP_FILES[0], SP_VECTORS, complex_=True)
    f2, vb = read_wrdata(folder / SP_FILES[1], SP_VECTORS, complex_=True)
    if len(f1) != len(f2) or np.any(np.abs(f1 - f2) > REL_F * np.abs(f1)):
        raise ContractError("sp_port1.txt and sp_port2.txt have different frequency grids")
    if len(f1) < MIN_SP_POINTS:
        raise ContractError(f"S-parameter grid has {len(f1)} points, fewer than {MIN_SP_POINTS}")
    if not _covers(f1, F_LO, F_HI):
        raise ContractError(
            f"S-parameter grid {f1[0]:.6g} to {f1[-1]:.6g} Hz does not cover {F_LO:.6g} to {F_HI:.6g} Hz")
    return f1, sparams_from_ports(va, vb)


def delta(s: np.ndarray) -> np.ndarray:
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(s: np.ndarray) -> np.ndarray:
    s11, s22 = np.abs(s[:, 0, 0]), np.abs(s[:, 1, 1])
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        raise ContractError("S12*S21 is zero at some frequency: Rollett K is undefined there")
    return (1 - s11**2 - s22**2 + np.abs(delta(s)) ** 2) / (2 * loop)


def b1(s: np.ndarray) -> np.ndarray:
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(delta(s)) ** 2


def value_at(freq: np.ndarray, y: np.ndarray, f0: float) -> complex:
    """y at f0: a grid point within 1 ppm, else linear in magnitude and unwrapped phase."""
    if not freq[0] * (1 - REL_F) <= f0 <= freq[-1] * (1 + REL_F):
        raise ContractError(f"{f0:.6g} Hz lies outside the grid {freq[0]:.6g} to {freq[-1]:.6g} Hz")
    hit = np.flatnonzero(np.abs(freq - f0) <= REL_F * f0)
    if hit.size:
        return complex(y[hit[0]])
    j = int(np.searchsorted(freq, f0))
    fa, fb = freq[j - 1], freq[j]
    w = (f0 - fa) / (fb - fa)
    mag = (1 - w) * abs(y[j - 1]) + w * abs(y[j])
    pa, pb = np.unwrap([np.angle(y[j - 1]), np.angle(y[j])])
    return complex(mag * np.exp(1j * ((1 - w) * pa + w * pb)))


def db20(x):
    """20 log10 |x|, floored at DB_FLOOR (an exact zero reads DB_FLOOR, not -inf)."""
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(np.abs(x)), DB_FLOOR)


def sparam_figures(freq: np.ndarray, s: np.ndarray) -> dict:
    """The sparams bench's figures, in the order post prints them."""
    lo, hi = S11_BAND
    band = (freq >= lo) & (freq <= hi)
    s11_band = np.concatenate([s[band, 0, 0],
                               [value_at(freq, s[:, 0, 0], lo), value_at(freq, s[:, 0, 0], hi)]])
    full = (freq >= F_LO * (1 - REL_F)) & (freq <= F_HI * (1 + REL_F))
    return {
        "s21_db": float(db20(value_at(freq, s[:, 1, 0], F_CENTER))),
        "s11_max_db": float(np.max(db20(s11_band))),
        "s22_db": float(db20(value_at(freq, s[:, 1, 1], F_CENTER))),
        "s12_db": float(db20(value_at(freq, s[:, 0, 1], F_CENTER))),
        "k_min": float(np.min(rollett_k(s[full]))),
        "b1_min": float(np.min(b1(s[full]))),
    }


def network(freq: np.ndarray, s: np.ndarray, comment: str = ""):
    """The scikit-rf Network of the two-port (50 ohm)."""
    import skrf  # imported here: only the sparams bench needs it

    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s,
                        z0=R0, name="hacvar", comments=comment)


def write_touchstone(folder: Path, freq: np.ndarray, s: np.ndarray, comment: str = "") -> Path:
    network(freq, s, comment).write_touchstone(filename="hacvar", dir=str(folder), form="ri")
    path = Path(folder) / "hacvar.s2p"
    if not path.is_file():
        raise ContractError("hacvar.s2p was not written")
    return path


# ---------------------------------------------------------------- noise


def noise_factor(inoise: np.ndarray) -> np.ndarray:
    """F from the input-referred noise (V/sqrt(Hz) at the source EMF), source at 290 K."""
    return 1 + np.asarray(inoise) ** 2 / (4 * K_BOLTZMANN * T0 * R0)


def nf_db(inoise) -> np.ndarray:
    return 10 * np.log10(noise_factor(inoise))


def read_noise(folder: Path):
    """(nf_db at 24 GHz, sweep frequency, sweep NF in dB) from the noise files."""
    folder = Path(folder)
    f0, v0 = read_wrdata(folder / NOISE_24G, (NOISE_VECTOR,), complex_=False)
    if len(f0) != 1 or abs(f0[0] - F_CENTER) > REL_F * F_CENTER:
        raise ContractError(f"{NOISE_24G}: must hold one row at {F_CENTER:.6g} Hz, has {f0.tolist()}")
    fs, vs = read_wrdata(folder / NOISE_SWEEP, (NOISE_VECTOR,), complex_=False)
    if not _covers(fs, *NOISE_BAND):
        raise ContractError(
            f"{NOISE_SWEEP}: {fs[0]:.6g} to {fs[-1]:.6g} Hz does not cover "
            f"{NOISE_BAND[0]:.6g} to {NOISE_BAND[1]:.6g} Hz")
    for name, v in ((NOISE_24G, v0[NOISE_VECTOR]), (NOISE_SWEEP, vs[NOISE_VECTOR])):
        if np.any(v < 0):
            raise ContractError(f"{name}: negative {NOISE_VECTOR}")
    return float(nf_db(v0[NOISE_VECTOR])[0]), fs, nf_db(vs[NOISE_VECTOR])


# ---------------------------------------------------------------- power

_POWER_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_power(folder: Path) -> dict:
    """{idd_mean, vdd_v, iref_a} from power.txt: each name once, nothing else."""
    path = Path(folder) / POWER_FILE
    _read_lines(path)  # missing, empty or cut short fails
    got: dict = {}
    for i, ln in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not ln.strip():
            continue
        m = _POWER_LINE.match(ln)
        if not m or m.group(1) not in POWER_NAMES:
            raise ContractError(f"{POWER_FILE}: line {i} is not one of '{' = , '.join(POWER_NAMES)} = number'")
        if m.group(1) in got:
            raise ContractError(f"{POWER_FILE}: {m.group(1)} given twice")
        got[m.group(1)] = _number(m.group(2), f"{POWER_FILE}: line {i}")
    missing = [n for n in POWER_NAMES if n not in got]
    if missing:
        raise ContractError(f"{POWER_FILE}: missing {', '.join(missing)}")
    return got


def power_mw(vdd_v: float, idd_mean: float, iref_a: float) -> float:
    """Power drawn from VDD and by the reference current, in mW (positive when consumed)."""
    return 1e3 * (vdd_v * (-idd_mean) + vdd_v * iref_a)
