"""Post step of the ring bench: ``python3 -m hacvar.ring``.

Does ringing inside the cascode decay?  benches/ring.sp holds the powered
macro at its operating point with 50 ohm ports, kicks X and then B2 with a
short current pulse, and writes ring.txt in $SIGNOFF_DIR.  This step reads it
and prints, each once as ``name = number``:

    ring_decay_ratio   the worst, over both kicks and both nodes (X, B2), of
                       late p-p / early p-p; below 1 the ring decays, above 1
                       it grows
    ring_freq_ghz      the dominant frequency of that worst ring (in its
                       larger window)
    ring_kick_pp_mv    the largest early swing, to show the kicks are small

For each kick at t_k (where its current first reaches half its peak) and each
node v, the ring is v less a least-squares quadratic over the window (the
bias's slow settling, such as CB2 charging through RB2, is no ring), and

    early = p-p of the ring over t_k + 5 ps   ... t_k + 105 ps
    late  = p-p of the ring over t_k + 1.40 ns ... t_k + 1.50 ns
    ratio = late / early

A mode that decays as exp(-sigma t) gives about exp(-sigma 1.4 ns): the row's
0.5 asks sigma > 0.5 /ns (a loaded Q below 800 at 130 GHz, 160 at 27 GHz).
A growing mode passes 1 once it outgrows the kick's early swing.  The
frequency is the peak above 10 GHz of the Hann-windowed ring resampled at
0.25 ps and padded sixteen-fold.

Contract (anything else prints one message on stderr, no figure, and exits
1): run.log is clean (hacvar.rf.check_log); ring.txt has the header
``time v(xdut.xcore.x) v(xdut.xcore.b2) i(vkx) i(vkb)`` (wr_singlescale,
wr_vecnames) and rows of five finite numbers with time rising strictly from
0; no step exceeds 0.5 ps; each ammeter column carries one positive pulse
that is over (below 1 % of its peak) before its early window and whose late
window lies inside the record and ends before the next kick; every early
swing lies between 1 mV (the kick reached the node) and 60 mV (it stays
small-signal).
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import rf

RING_FILE = "ring.txt"
HEADER = ("time", "v(xdut.xcore.x)", "v(xdut.xcore.b2)", "i(vkx)", "i(vkb)")
NODES = (("x", 1), ("b2", 2))
KICKS = (("x", 3), ("b2", 4))

MAX_STEP = 0.5e-12  # s, the review's bound on the transient's step
EARLY = (5e-12, 105e-12)  # s after the kick
LATE = (1.40e-9, 1.50e-9)  # s after the kick
MIN_EARLY_PP, MAX_EARLY_PP = 1e-3, 60e-3  # V: the kick reached the node, and stays small-signal
KICK_OVER = 0.01  # the kick's current is below this share of its peak when the early window opens
RESAMPLE = 0.25e-12  # s, grid for the frequency estimate
F_MIN = 10e9  # Hz, the lowest ringing frequency the estimate looks at
PAD = 16


def read_ring(path: Path) -> np.ndarray:
    """The record as an array of rows (time, v(x), v(b2), i(vkx), i(vkb))."""
    path = Path(path)
    if not path.is_file():
        raise rf.ContractError(f"{path.name}: missing")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if not lines:
        raise rf.ContractError(f"{path.name}: empty")
    head = [h.lower() for h in lines[0].split()]
    if head != list(HEADER):
        raise rf.ContractError(f"{path.name}: header {lines[0].split()} is not {list(HEADER)}")
    if len(lines) < 3:
        raise rf.ContractError(f"{path.name}: too few data rows")
    data = np.empty((len(lines) - 1, len(HEADER)))
    for i, ln in enumerate(lines[1:], start=2):
        words = ln.split()
        if len(words) != len(HEADER):
            raise rf.ContractError(
                f"{path.name}: line {i} has {len(words)} columns, not {len(HEADER)} (truncated?)")
        data[i - 2] = [rf._number(w, f"{path.name}: line {i}") for w in words]
    t = data[:, 0]
    if t[0] != 0.0:
        raise rf.ContractError(f"{path.name}: time starts at {t[0]:g} s, not 0")
    step = np.diff(t)
    if np.any(step <= 0):
        raise rf.ContractError(f"{path.name}: time does not rise strictly")
    if step.max() > MAX_STEP * (1 + 1e-6):
        k = int(step.argmax())
        raise rf.ContractError(
            f"{path.name}: a step of {step.max() * 1e12:.4g} ps at {t[k] * 1e9:.4g} ns exceeds "
            f"{MAX_STEP * 1e12:g} ps")
    return data


def kick_time(t: np.ndarray, i: np.ndarray, name: str) -> float:
    """When the kick's current first reaches half its peak; the kick must be one positive pulse."""
    peak = i.max()
    if not peak > 0:
        raise rf.ContractError(f"kick into {name}: no positive current in the record")
    if i.min() < -KICK_OVER * peak:
        raise rf.ContractError(f"kick into {name}: the current goes negative ({i.min():g} A)")
    on = np.flatnonzero(i >= 0.5 * peak)
    if np.any(np.diff(on) != 1):
        raise rf.ContractError(f"kick into {name}: more than one pulse in the record")
    return float(t[on[0]])


def ring_pp(t: np.ndarray, v: np.ndarray, lo: float, hi: float, where: str):
    """(p-p of v less its quadratic fit over [lo, hi], (times, ring)) with at least 40 samples."""
    sel = (t >= lo) & (t <= hi)
    if np.count_nonzero(sel) < 40:
        raise rf.ContractError(f"{where}: {np.count_nonzero(sel)} samples in "
                               f"{lo * 1e9:.4g} to {hi * 1e9:.4g} ns, fewer than 40")
    ts, vs = t[sel], v[sel]
    u = (ts - ts[0]) / (ts[-1] - ts[0])  # scaled, for a well-conditioned fit
    ring = vs - np.polyval(np.polyfit(u, vs, 2), u)
    return float(ring.max() - ring.min()), (ts, ring)


def dominant_freq(ts: np.ndarray, ring: np.ndarray) -> float:
    grid = np.arange(ts[0], ts[-1], RESAMPLE)
    y = np.interp(grid, ts, ring)
    y = (y - y.mean()) * np.hanning(len(y))
    n = PAD * len(y)
    spec = np.abs(np.fft.rfft(y, n=n))
    f = np.fft.rfftfreq(n, RESAMPLE)
    band = f >= F_MIN
    if not np.any(band) or not spec[band].max() > 0:
        raise rf.ContractError("no ringing above 10 GHz to take a frequency from")
    return float(f[band][spec[band].argmax()])


def figures(folder: Path) -> dict:
    rf.check_log(folder / rf.RUN_LOG)
    data = read_ring(folder / RING_FILE)
    t = data[:, 0]
    starts = [(name, kick_time(t, data[:, col], name), col) for name, col in KICKS]
    starts.sort(key=lambda s: s[1])
    worst = None
    kick_pp = 0.0
    for k, (kname, tk, col) in enumerate(starts):
        i = data[:, col]
        early_lo = tk + EARLY[0]
        if np.any(i[t >= early_lo] > KICK_OVER * i.max()):
            raise rf.ContractError(f"kick into {kname}: still on when its early window opens "
                                   f"({early_lo * 1e9:.4g} ns)")
        late_hi = tk + LATE[1]
        if late_hi > t[-1] * (1 + 1e-9):
            raise rf.ContractError(f"kick into {kname}: its late window ends at {late_hi * 1e9:.4g} ns, "
                                   f"after the record's {t[-1] * 1e9:.4g} ns")
        if k + 1 < len(starts) and late_hi > starts[k + 1][1]:
            raise rf.ContractError(f"kick into {kname}: its late window runs into the kick into "
                                   f"{starts[k + 1][0]}")
        for nname, ncol in NODES:
            where = f"kick into {kname}, v({nname})"
            early, ew = ring_pp(t, data[:, ncol], tk + EARLY[0], tk + EARLY[1], where + ", early")
            late, lw = ring_pp(t, data[:, ncol], tk + LATE[0], tk + LATE[1], where + ", late")
            if not MIN_EARLY_PP <= early <= MAX_EARLY_PP:
                raise rf.ContractError(f"{where}: early swing {early * 1e3:.4g} mV lies outside "
                                       f"{MIN_EARLY_PP * 1e3:g} to {MAX_EARLY_PP * 1e3:g} mV")
            kick_pp = max(kick_pp, early)
            ratio = late / early
            if worst is None or ratio > worst[0]:
                worst = (ratio, lw if late > early else ew)
    ratio, (ts, ring) = worst
    return {"ring_decay_ratio": ratio,
            "ring_freq_ghz": dominant_freq(ts, ring) / 1e9,
            "ring_kick_pp_mv": kick_pp * 1e3}


def main(argv=None, environ=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if environ is None else environ
    if argv:
        print("usage: python3 -m hacvar.ring (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        if not env.get("SIGNOFF_DIR"):
            raise rf.ContractError("SIGNOFF_DIR is not set")
        folder = Path(env["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise rf.ContractError(f"SIGNOFF_DIR {folder} is not a folder")
        result = figures(folder)
        for name, value in result.items():
            if not math.isfinite(value):
                raise rf.ContractError(f"{name} is {value}")
    except rf.ContractError as e:
        print(f"hacvar.ring: FAIL: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
