"""Two-tone measurement: tone phasors from a transient, IIP3 (worst side) and the cubic that gives an intercept."""

import math
from pathlib import Path

import numpy as np

from .rf import R0  # ohm, source and load


class MeasureError(ValueError):
    """A waveform is missing, garbled or too short for the measurement."""


def products(f1, f2):
    """The tones and every product of the two up to the third order (and the fifth-order IM), by name."""
    if not 0 < f1 < f2:
        raise MeasureError(f"the tones must satisfy 0 < f1 < f2, not {f1:g} and {f2:g}")
    d = f2 - f1
    return dict(dc=0.0, im2=d, f1=f1, f2=f2, im3_lo=2 * f1 - f2, im3_hi=2 * f2 - f1,
                h2_1=2 * f1, h2_2=2 * f2, sum2=f1 + f2, h3_1=3 * f1, h3_2=3 * f2,
                sum3_lo=2 * f1 + f2, sum3_hi=2 * f2 + f1, im4=2 * d, im5_lo=3 * f1 - 2 * f2, im5_hi=3 * f2 - 2 * f1)


def read_tran(path, columns=3):
    """(time, [columns-1 signals]) from an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split()[0].lower() != "time" or len(lines[0].split()) != columns:
        raise MeasureError(f"{path.name}: not a transient of {columns - 1} signals with its header")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path.name}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a line has the wrong count of numbers or a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path.name}: time does not rise strictly")
    return data[:, 0], [data[:, k] for k in range(1, columns)]


def phasors(t, v, freqs, t0, t1, min_points_per_period=8):
    """Complex amplitudes (v = sum |X| cos(2 pi f t + arg X)) at freqs over [t0, t1], by least squares.

    Each sample is weighted by its share of the window (trapezoid rule), so that an uneven time step
    weighs as an integral would. The window must hold whole beats of the tones and enough points.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and signal differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a time or a sample is not finite")
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise MeasureError(f"the waveform ({t[0]:g} to {t[-1]:g} s) does not cover the window {t0:g} to {t1:g} s")
    keep = (t >= t0 * (1 - 1e-12)) & (t <= t1 * (1 + 1e-12))
    t, v = t[keep], v[keep]
    fmax = max(freqs.values())
    if np.max(np.diff(t)) * fmax * min_points_per_period > 1:
        raise MeasureError(f"a time step of {np.max(np.diff(t)):g} s is too coarse for {fmax:g} Hz")
    weight = np.zeros_like(t)
    step = np.diff(t)
    weight[:-1] += step / 2
    weight[1:] += step / 2
    columns, names = [], list(freqs)
    for name in names:
        f = freqs[name]
        columns += [np.ones_like(t)] if f == 0 else [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    root = np.sqrt(weight)
    x, *_ = np.linalg.lstsq(np.array(columns).T * root[:, None], v * root, rcond=None)
    out, k = {}, 0
    for name in names:
        if freqs[name] == 0:
            out[name], k = complex(x[k]), k + 1
        else:
            out[name], k = complex(x[k], -x[k + 1]), k + 2
    return out


def dbm(amplitude, r=R0):
    """Power of a sine of that peak amplitude (V) into r, in dBm."""
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude!r} is not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * r) / 1e-3)


def emf_for(pin_dbm, r=R0):
    """The peak EMF whose available power is pin_dbm."""
    return 2 * math.sqrt(2 * r * 1e-3 * 10 ** (pin_dbm / 10))


def iip3(pin_dbm, fund_lo, fund_hi, im3_lo, im3_hi, r=R0):
    """Input-referred third-order intercept (dBm of available power per tone), each side and the worst.

    The lower side sets the output at f1 against the product at 2 f1 - f2, the upper side f2 against
    2 f2 - f1: IIP3 = Pin + (Pout(fundamental) - Pout(IM3)) / 2. The worst side is the lower intercept.
    """
    lo = pin_dbm + (dbm(fund_lo, r) - dbm(im3_lo, r)) / 2
    hi = pin_dbm + (dbm(fund_hi, r) - dbm(im3_hi, r)) / 2
    return dict(iip3_dbm=min(lo, hi), iip3_lo_dbm=lo, iip3_hi_dbm=hi, worst="lo" if lo <= hi else "hi")


def cubic_for_intercept(v_in, pin_dbm, iip3_dbm):
    """a3 (with a1 = 1) of y = x + a3 x^3 whose intercept lies at iip3_dbm, compressive: 1/V^2 or 1/A^2 as x is.

    v_in is the tone's amplitude at the cubic's input (V or A) when the source gives pin_dbm per tone; at the
    intercept it has grown by (iip3_dbm - pin_dbm) dB, where x = A (cos w1 t + cos w2 t) gives the
    fundamental A and the third-order product 3/4 |a3| A^3, equal when A^2 = 4 / (3 |a3|).
    """
    if not v_in > 0 or not math.isfinite(iip3_dbm):
        raise MeasureError(f"no cubic for an input of {v_in!r} V and an intercept of {iip3_dbm!r} dBm")
    a_ip = v_in * 10 ** ((iip3_dbm - pin_dbm) / 20)
    return -4 / (3 * a_ip ** 2)
