"""Figures of the ring bench: does a small kick into X or B2 ring down inside the cascode?"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from . import rf

RING_FILE = "ring.txt"
POLES_FILE = "ring_poles.csv"
HEADER = ("time", "v(xdut.xlna.xcore.x)", "v(xdut.xlna.xcore.b2)", "i(vkx)", "i(vkb)")
NODES = (("x", 1), ("b2", 2))
KICKS = (("x", 3), ("b2", 4))

MAX_STEP = 0.5e-12  # s, the review's bound on the transient's step
EARLY = (5e-12, 105e-12)  # s after the kick
LATE = (1.40e-9, 1.50e-9)  # s after the kick
BEFORE = (-105e-12, -5e-12)  # s after the kick: is the macro at rest when it strikes?
REST = 0.01  # the ring before a kick, as a share of its early ring, below which it strikes at rest
MIN_EARLY_PP = 0.1e-3  # V: the kick reached the node, far above the solver's microvolts
MAX_KICK_PP = 60e-3  # V: the first kick, from rest, stays small-signal (some 2 VT)
KICK_OVER = 0.01  # the kick's current is below this share of its peak when the early window opens
MIN_SAMPLES = 40  # in any window

FIT = (5e-12, 155e-12)  # s after the kick: the matrix-pencil window
PENCIL_STEP = 0.5e-12  # s, every other of ngspice's 0.25 ps steps
PENCIL_REL = 1e-4  # singular values above this share of the largest set the order
PENCIL_ORDER = 20
PENCIL_SHARE = 0.02  # a pole counts when its amplitude is this share of the fit's largest
F_MIN = 5e9  # Hz, the lowest frequency that counts as a ring


def read_ring(path: Path) -> np.ndarray:
    """The record as an array of rows (time, v(x), v(b2), i(vkx), i(vkb))."""
    return rf.read_record(path, HEADER, MAX_STEP)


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


def ring_pp(t: np.ndarray, v: np.ndarray, lo: float, hi: float, where: str) -> float:
    """Peak-to-peak of v less its least-squares quadratic over [lo, hi]."""
    sel = (t >= lo) & (t <= hi)
    if np.count_nonzero(sel) < MIN_SAMPLES:
        raise rf.ContractError(f"{where}: {np.count_nonzero(sel)} samples in "
                               f"{lo * 1e9:.4g} to {hi * 1e9:.4g} ns, fewer than {MIN_SAMPLES}")
    ts, vs = t[sel], v[sel]
    u = (ts - ts[0]) / (ts[-1] - ts[0])  # scaled, for a well-conditioned fit
    ring = vs - np.polyval(np.polyfit(u, vs, 2), u)
    return float(ring.max() - ring.min())


def pencil(t: np.ndarray, y: np.ndarray, lo: float, hi: float):
    """Poles (1/s) and amplitudes (V) of y over [lo, hi] as a sum of complex exponentials.

    The matrix-pencil method: y resampled at PENCIL_STEP (where ngspice's steps are the
    uniform 0.25 ps, the samples themselves), a Hankel matrix of it, its singular values
    above PENCIL_REL of the largest (at most PENCIL_ORDER) as the model's order; the poles
    are the eigenvalues of the shifted pencil, z = exp(p dt), and the amplitudes the least
    squares of y on z^k.
    """
    first = t[t >= lo][0]
    grid = first + PENCIL_STEP * np.arange(int((hi - first) / PENCIL_STEP) + 1)
    y = np.interp(grid, t, y)
    n = len(y)
    m = n // 3
    hankel = np.array([y[i:i + m + 1] for i in range(n - m)])
    _, sv, vh = np.linalg.svd(hankel, full_matrices=False)
    order = min(int(np.count_nonzero(sv > sv[0] * PENCIL_REL)), PENCIL_ORDER)
    if not sv[0] > 0 or order < 1:
        raise rf.ContractError(f"matrix pencil: nothing to fit over {lo * 1e9:.4g} to {hi * 1e9:.4g} ns")
    v = vh[:order].conj().T
    z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:]).astype(complex)
    if np.any(z == 0):
        raise rf.ContractError("matrix pencil: a pole at z = 0")
    amp = np.linalg.lstsq(np.vander(z, n, increasing=True).T, y, rcond=None)[0]
    return np.log(z) / PENCIL_STEP, np.abs(amp)


def least_damped(poles: np.ndarray, amps: np.ndarray):
    """(frequency in Hz, sigma in 1/s) of the least-damped ring that carries a share of the fit."""
    ring = (poles.imag >= 2 * np.pi * F_MIN) & (amps >= PENCIL_SHARE * amps.max())
    if not np.any(ring):
        return None
    k = np.flatnonzero(ring)[np.argmax(poles.real[ring])]
    return float(poles[k].imag / (2 * np.pi)), float(poles[k].real)


def figures(folder: Path) -> dict:
    data = read_ring(folder / RING_FILE)
    t = data[:, 0]
    kicks = sorted(((kick_time(t, data[:, col], name), name, col) for name, col in KICKS))
    worst = None
    found = None  # (sigma, frequency) of the least-damped ring from rest
    kick_pp = None
    rows = []
    for k, (tk, kname, col) in enumerate(kicks):
        i = data[:, col]
        if np.any(i[t >= tk + EARLY[0]] > KICK_OVER * i.max()):
            raise rf.ContractError(f"kick into {kname}: still on when its early window opens "
                                   f"({(tk + EARLY[0]) * 1e9:.4g} ns)")
        late_hi = tk + LATE[1]
        if late_hi > t[-1] * (1 + 1e-9):
            raise rf.ContractError(f"kick into {kname}: its late window ends at {late_hi * 1e9:.4g} ns, "
                                   f"after the record's {t[-1] * 1e9:.4g} ns")
        if k + 1 < len(kicks) and late_hi > kicks[k + 1][0]:
            raise rf.ContractError(f"kick into {kname}: its late window runs into the kick into "
                                   f"{kicks[k + 1][1]}")
        for nname, ncol in NODES:
            v = data[:, ncol]
            where = f"kick into {kname}, v({nname})"
            early = ring_pp(t, v, tk + EARLY[0], tk + EARLY[1], where + ", early")
            late = ring_pp(t, v, tk + LATE[0], tk + LATE[1], where + ", late")
            if early < MIN_EARLY_PP:
                raise rf.ContractError(f"{where}: early swing {early * 1e3:.4g} mV, below "
                                       f"{MIN_EARLY_PP * 1e3:g} mV: the kick did not reach the node")
            if k == 0 and nname == kname:
                if early > MAX_KICK_PP:
                    raise rf.ContractError(f"{where}: early swing {early * 1e3:.4g} mV from rest, above "
                                           f"{MAX_KICK_PP * 1e3:g} mV: the kick is not small-signal")
                kick_pp = early
            ratio = late / early
            worst = ratio if worst is None else max(worst, ratio)
            before = ring_pp(t, v, max(0.0, tk + BEFORE[0]), tk + BEFORE[1], where + ", before")
            # A kick into a circuit already in a limit cycle counts for the ratio only, because
            # its fit describes the cycle rather than a pole.
            at_rest = k == 0 or before < REST * early
            poles, amps = pencil(t, v - v[0], tk + FIT[0], tk + FIT[1])
            for p, a in zip(poles, amps):
                rows.append((kname, nname, int(at_rest), p.imag / (2e9 * np.pi), p.real / 1e9, a))
            if at_rest:
                ring = least_damped(poles, amps)
                if ring is None:
                    raise rf.ContractError(f"{where}: the fit finds no ring above {F_MIN / 1e9:g} GHz")
                if found is None or ring[1] > found[0]:
                    found = (ring[1], ring[0])
    if kick_pp is None:
        raise rf.ContractError("the first kick is not into a node the record holds")
    with open(folder / POLES_FILE, "w") as f:
        f.write("kick,node,at_rest,freq_ghz,sigma_per_ns,amplitude_v\n")
        for r in rows:
            f.write("%s,%s,%d,%.6g,%.6g,%.6g\n" % r)
    sigma, freq = found
    return {"ring_decay_ratio": worst,
            "ring_freq_ghz": freq / 1e9,
            "ring_damping_per_ns": -sigma / 1e9,
            "ring_kick_pp_mv": kick_pp * 1e3}
