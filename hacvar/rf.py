"""Two-port S-parameters, noise figure and supply power from the benches' ngspice output."""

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
SUB_LO, SUB_HI = 0.1e9, 1e9  # Hz, the sub-GHz grid must cover this
MIN_SUB_POINTS = 100
F_CENTER = 24e9  # Hz
S11_BAND = (23e9, 25e9)  # Hz
NOISE_BAND = (20e9, 28e9)  # Hz
MIN_SP_POINTS = 1000
REL_F = 1e-6  # relative frequency tolerance for "at 24 GHz" and band edges

SP_FILES = ("sp_port1.txt", "sp_port2.txt")
SUB_FILES = ("sp_sub_port1.txt", "sp_sub_port2.txt")
SP_VECTORS = ("v(rfin)", "v(rfout)")
NOISE_24G = "noise_24g.txt"
NOISE_SWEEP = "noise_sweep.txt"
NOISE_VECTOR = "inoise_spectrum"  # V/sqrt(Hz), so a deck must not set sqrnoise
POWER_FILE = "power.txt"
POWER_NAMES = ("idd_mean", "vdd_v", "iref_a")
RUN_LOG = "run.log"
DB_FLOOR = -300.0  # dB, the floor of db20: |x| below 1e-15

# ngspice reports a transient-op fallback on stderr only, so run.log must hold both streams.
# Gmin stepping that fails before a successful source stepping still ends at a DC solution.
LOG_REJECT = (
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"source stepping failed", re.IGNORECASE),
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class ContractError(Exception):
    """A deck's output breaks its contract with the post step; the run must fail."""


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


def read_record(path: Path, header: tuple[str, ...], max_step: float, repeats: bool = False) -> np.ndarray:
    """A transient's wrdata file as rows under header, time first: from 0, rising, steps at most max_step.

    With repeats, a row that repeats the time before it is dropped: with XSPICE devices ngspice steps less
    than the printed digits after a breakpoint.
    """
    path = Path(path)
    lines = _read_lines(path)
    head = [h.lower() for h in lines[0].split()]
    if head != list(header):
        raise ContractError(f"{path.name}: header {lines[0].split()} is not {list(header)}")
    if len(lines) < 3:
        raise ContractError(f"{path.name}: too few data rows")
    rows = lines[1:]
    # parsed in one piece, since a logic bench's record runs to a million rows; a bad word is then
    # looked for line by line, for the message
    widths = np.fromiter((len(ln.split()) for ln in rows), dtype=int, count=len(rows))
    if np.any(widths != len(header)):
        i = int(np.flatnonzero(widths != len(header))[0])
        raise ContractError(
            f"{path.name}: line {i + 2} has {widths[i]} columns, not {len(header)} (truncated?)")
    try:
        data = np.array(" ".join(rows).split(), dtype=float).reshape(len(rows), len(header))
        bad = not np.all(np.isfinite(data))
    except ValueError:
        bad = True
    if bad:
        for i, ln in enumerate(rows, start=2):
            for w in ln.split():
                _number(w, f"{path.name}: line {i}")
        raise ContractError(f"{path.name}: the rows do not read as numbers")
    t = data[:, 0]
    if t[0] != 0.0:
        raise ContractError(f"{path.name}: time starts at {t[0]:g} s, not 0")
    step = np.diff(t)
    if np.any(step < 0) or (not repeats and np.any(step == 0)):
        raise ContractError(f"{path.name}: time does not rise strictly")
    if step.max() > max_step * (1 + 1e-6):
        k = int(step.argmax())
        raise ContractError(
            f"{path.name}: a step of {step.max() * 1e12:.4g} ps at {t[k] * 1e9:.4g} ns exceeds "
            f"{max_step * 1e12:g} ps")
    return data[np.concatenate([[True], step > 0])]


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


def read_sparams(folder: Path, files=SP_FILES, band=(F_LO, F_HI), least=MIN_SP_POINTS):
    """(frequency, S) from the two runs' files in folder (sp_port1.txt and sp_port2.txt unless given)."""
    folder = Path(folder)
    f1, va = read_wrdata(folder / files[0], SP_VECTORS, complex_=True)
    f2, vb = read_wrdata(folder / files[1], SP_VECTORS, complex_=True)
    if len(f1) != len(f2) or np.any(np.abs(f1 - f2) > REL_F * np.abs(f1)):
        raise ContractError(f"{files[0]} and {files[1]} have different frequency grids")
    if len(f1) < least:
        raise ContractError(f"S-parameter grid of {files[0]} has {len(f1)} points, fewer than {least}")
    if not _covers(f1, *band):
        raise ContractError(
            f"S-parameter grid of {files[0]} {f1[0]:.6g} to {f1[-1]:.6g} Hz does not cover {band[0]:.6g} to {band[1]:.6g} Hz")
    return f1, sparams_from_ports(va, vb)


def read_sub_sparams(folder: Path):
    """(frequency, S) of the sub-GHz runs, sp_sub_port1.txt and sp_sub_port2.txt."""
    return read_sparams(folder, SUB_FILES, (SUB_LO, SUB_HI), MIN_SUB_POINTS)


def sub_ghz_figures(freq: np.ndarray, s: np.ndarray) -> dict:
    """K's least value from 0.1 to 1 GHz, where the supply line resonates with the macro's capacitors."""
    band = (freq >= SUB_LO * (1 - REL_F)) & (freq <= SUB_HI * (1 + REL_F))
    return {"k_min_sub_ghz": float(np.min(rollett_k(s[band])))}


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
