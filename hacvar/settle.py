"""The envelope of a tone in a transient record, and how long it takes to settle after an edge."""

from __future__ import annotations

import math

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_PERIOD = 32
FINAL_SHARE = 0.2  # of the record after the edge, averaged for the final value
MIN_PERIODS = 4  # in the record, for the envelope's window and some margin
DRIFT_SHARE = 0.1  # of the band: the most the final stretch's halves may differ by


class SettleError(Exception):
    """The record cannot give a settle time: too short, never settled, or garbled."""


def _as_record(t, v, what: str):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise SettleError(f"{what}: time and values must be one-dimensional")
    if t.size != v.size:
        raise SettleError(f"{what}: {t.size} times but {v.size} values")
    if t.size < 2:
        raise SettleError(f"{what}: fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise SettleError(f"{what}: a time or value is not a finite number")
    if np.any(np.diff(t) <= 0):
        raise SettleError(f"{what}: time does not rise strictly")
    return t, v


def envelope(t, v, f0: float, periods: int = 1):
    """The amplitude of the tone at f0 over time, as (times, amplitudes).

    The record is resampled uniformly at SAMPLES_PER_PERIOD points a period
    through a cubic spline, because linear interpolation on a solver's 30
    points a period reads the tone 0.2% low. It is then demodulated into I and
    Q, and each is averaged twice over a window of whole periods (a triangle).
    That removes the 2 f0 product, any DC and a linear drift of the baseline,
    so a steady tone of amplitude A reads A. Times are the windows' centres.
    """
    if not (math.isfinite(f0) and f0 > 0):
        raise SettleError(f"tone frequency {f0!r} is not a positive number")
    if int(periods) != periods or periods < 1:
        raise SettleError(f"window of {periods!r} periods is not a whole number of at least 1")
    t, v = _as_record(t, v, "envelope")
    period = 1.0 / f0
    if t[-1] - t[0] < MIN_PERIODS * period:
        raise SettleError(
            f"envelope: the record spans {(t[-1] - t[0]) / period:.3g} periods of {f0:.6g} Hz, "
            f"fewer than {MIN_PERIODS}")

    dt = period / SAMPLES_PER_PERIOD
    n = int(math.floor((t[-1] - t[0]) / dt)) + 1
    tu = t[0] + dt * np.arange(n)
    vu = CubicSpline(t, v)(tu)
    phase = 2 * np.pi * f0 * (tu - t[0])
    width = SAMPLES_PER_PERIOD * int(periods)

    def moving_mean(x):
        c = np.concatenate([[0.0], np.cumsum(x)])
        return (c[width:] - c[:-width]) / width

    i_mean = moving_mean(moving_mean(vu * np.cos(phase)))
    q_mean = moving_mean(moving_mean(vu * np.sin(phase)))
    centres = tu[: i_mean.size] + (width - 1) * dt
    return centres, 2.0 * np.hypot(i_mean, q_mean)


def _db(x):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(x)


def final_value(t, env, t_edge: float, share: float = FINAL_SHARE) -> float:
    """The envelope's mean over the last share of the record after t_edge."""
    t, env = _as_record(t, env, "envelope")
    after = np.flatnonzero(t > t_edge)
    if after.size == 0:
        raise SettleError(f"the record ends at {t[-1]:.6g} s, before the edge at {t_edge:.6g} s")
    start = t[-1] - share * (t[-1] - t_edge)
    last = t >= start
    if np.count_nonzero(last) < 2:
        raise SettleError("the final stretch holds fewer than two envelope samples")
    final = float(np.mean(env[last]))
    if not final > 0:
        raise SettleError(f"the final envelope {final:.6g} is not positive: no tone at the output")
    return final


def settle_time(t, env, t_edge: float, tol_db: float = 0.5, share: float = FINAL_SHARE,
                min_final: float = 0.0) -> float:
    """Time after t_edge until env stays within tol_db of its final value, in seconds.

    The final value is the mean over the last share of the record after the
    edge. That stretch must span at least min_final seconds, hold within
    tol_db / 2 of its mean, and its two halves' means must differ by less
    than DRIFT_SHARE of the band, and the envelope must have settled before it
    begins; otherwise the record is too short or the tone never settles. The
    time is interpolated where the envelope last crosses into the band.
    """
    if not (math.isfinite(tol_db) and tol_db > 0):
        raise SettleError(f"tolerance {tol_db!r} dB is not a positive number")
    t, env = _as_record(t, env, "envelope")
    if np.any(env < 0):
        raise SettleError("the envelope goes negative")
    span = t[-1] - t_edge
    if not span > 0:
        raise SettleError(f"the record ends at {t[-1]:.6g} s, before the edge at {t_edge:.6g} s")
    if share * span < min_final:
        raise SettleError(
            f"the final stretch is {share * span:.6g} s, shorter than {min_final:.6g} s: the record is too short")

    final = final_value(t, env, t_edge, share)
    start = t[-1] - share * span
    last = t >= start
    spread = np.max(np.abs(_db(env[last] / final)))
    if spread > 0.5 * tol_db:
        raise SettleError(
            f"the envelope still moves by {spread:.3g} dB over the final stretch: it never settles in the record")
    tail = env[last]
    half = tail.size // 2
    drift = abs(float(_db(np.mean(tail[half:]) / np.mean(tail[:half]))))
    if drift > DRIFT_SHARE * tol_db:
        raise SettleError(
            f"the envelope drifts by {drift:.3g} dB between the halves of the final stretch: "
            "the record is too short, or it never settles")

    after = np.flatnonzero(t >= t_edge)
    dev = np.abs(_db(env[after] / final))
    out = np.flatnonzero(dev > tol_db)
    if out.size == 0:
        return float(t[after[0]] - t_edge)
    k = after[out[-1]]
    if k + 1 >= t.size:
        raise SettleError("the envelope is outside the band at the end of the record: it never settles")
    da, db = dev[out[-1]], dev[out[-1] + 1]
    w = (da - tol_db) / (da - db)
    t_in = t[k] + w * (t[k + 1] - t[k])
    if t_in >= start:
        raise SettleError(
            f"the envelope settles at {t_in:.6g} s, inside the final stretch from {start:.6g} s: "
            "the record is too short")
    return float(t_in - t_edge)


def level_db(t, env, start: float, stop: float) -> float:
    """The envelope's mean from start to stop, in dB of its own unit (dBV for a voltage amplitude)."""
    t, env = _as_record(t, env, "envelope")
    if not stop > start:
        raise SettleError(f"window {start:.6g} to {stop:.6g} s is empty")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than two envelope samples from {start:.6g} to {stop:.6g} s")
    mean = float(np.mean(env[inside]))
    if not mean > 0:
        raise SettleError(f"the envelope's mean {mean:.6g} from {start:.6g} to {stop:.6g} s is not positive")
    return float(_db(mean))


def dbm(amplitude: float, r: float = 50.0) -> float:
    """The power of a tone of the given peak voltage into r ohm, in dBm."""
    if not amplitude > 0:
        raise SettleError(f"amplitude {amplitude!r} is not positive")
    return 10 * math.log10(amplitude**2 / (2 * r) / 1e-3)
