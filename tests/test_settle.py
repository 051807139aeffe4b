"""The tone envelope and settle time against synthetic records with known answers."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hacvar import settle  # noqa: E402

F0 = 24e9
PERIOD = 1 / F0
MAX_STEP = 1.5e-12
SEED = 12


def times(stop: float, seed: int = SEED) -> np.ndarray:
    """Uneven steps up to MAX_STEP, like a transient solver's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3 * MAX_STEP, MAX_STEP, size=int(stop / (0.3 * MAX_STEP)) + 10)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def tone(t: np.ndarray, amplitude: np.ndarray, phase: float = 0.7) -> np.ndarray:
    return amplitude * np.sin(2 * np.pi * F0 * t + phase)


def lag(t: np.ndarray, t_edge: float, before: float, after: float, tau: float) -> np.ndarray:
    """The amplitude of a first-order lag from before to after, starting at t_edge."""
    x = np.clip(t - t_edge, 0, None)
    return np.where(t < t_edge, before, after + (before - after) * np.exp(-x / tau))


def lag_settle(before: float, after: float, tau: float, tol_db: float) -> float:
    r = before / after
    if r < 1:
        return tau * math.log((1 - r) / (1 - 10 ** (-tol_db / 20)))
    return tau * math.log((r - 1) / (10 ** (tol_db / 20) - 1))


# steady tone


def test_steady_tone_reads_its_amplitude():
    t = times(5e-9)
    te, env = settle.envelope(t, tone(t, 0.01), F0)
    inner = (te > 0.2e-9) & (te < 4.8e-9)
    assert np.allclose(env[inner], 0.01, rtol=2e-3)


def test_dc_and_slow_drift_are_rejected():
    t = times(5e-9)
    v = tone(t, 0.01) + 0.3 + 0.02 * t / 5e-9
    te, env = settle.envelope(t, v, F0)
    inner = (te > 0.2e-9) & (te < 4.8e-9)
    assert np.allclose(env[inner], 0.01, rtol=5e-3)


def test_level_and_dbm():
    t = times(5e-9)
    amplitude = math.sqrt(2 * 50 * 1e-7)  # -40 dBm into 50 ohm
    te, env = settle.envelope(t, tone(t, amplitude), F0)
    assert settle.level_db(te, env, 1e-9, 4e-9) == pytest.approx(20 * math.log10(amplitude), abs=0.02)
    assert settle.dbm(amplitude) == pytest.approx(-40.0, abs=1e-9)


# steps and lags


@pytest.mark.parametrize("before, after", [(0.01, 0.0025), (0.0025, 0.01)])
def test_abrupt_step_settles_within_a_period(before, after):
    t = times(20e-9)
    t_edge = 5e-9
    amplitude = np.where(t < t_edge, before, after)
    te, env = settle.envelope(t, tone(t, amplitude), F0)
    s = settle.settle_time(te, env, t_edge)
    assert 0 <= s < PERIOD
    assert settle.final_value(te, env, t_edge) == pytest.approx(after, rel=2e-3)


@pytest.mark.parametrize("before, after", [(0.0025, 0.01), (0.01, 0.0025)])
def test_first_order_lag_settles_at_the_known_time(before, after):
    tau = 2e-9
    t_edge = 2e-9
    t = times(t_edge + 20 * tau)
    te, env = settle.envelope(t, tone(t, lag(t, t_edge, before, after, tau)), F0)
    want = lag_settle(before, after, tau, 0.5)
    assert settle.settle_time(te, env, t_edge, tol_db=0.5) == pytest.approx(want, rel=0.02)


def test_tighter_band_takes_longer():
    tau = 1e-9
    t = times(30e-9)
    te, env = settle.envelope(t, tone(t, lag(t, 2e-9, 0.0025, 0.01, tau)), F0)
    loose = settle.settle_time(te, env, 2e-9, tol_db=1.0)
    tight = settle.settle_time(te, env, 2e-9, tol_db=0.1)
    assert tight > loose
    assert tight == pytest.approx(lag_settle(0.0025, 0.01, tau, 0.1), rel=0.03)


# records that must fail


def test_record_too_short_for_the_lag():
    tau = 2e-9
    t = times(2e-9 + 3 * tau)
    te, env = settle.envelope(t, tone(t, lag(t, 2e-9, 0.0025, 0.01, tau)), F0)
    with pytest.raises(settle.SettleError):
        settle.settle_time(te, env, 2e-9)


def test_final_stretch_shorter_than_asked():
    t = times(6e-9)
    te, env = settle.envelope(t, tone(t, np.where(t < 2e-9, 0.0025, 0.01)), F0)
    with pytest.raises(settle.SettleError, match="too short"):
        settle.settle_time(te, env, 2e-9, min_final=2e-9)


def test_growing_tone_never_settles():
    t = times(20e-9)
    te, env = settle.envelope(t, tone(t, 0.001 * np.exp(t / 5e-9)), F0)
    with pytest.raises(settle.SettleError, match="never settles"):
        settle.settle_time(te, env, 2e-9)


def test_record_shorter_than_a_few_periods():
    t = times(2 * PERIOD)
    with pytest.raises(settle.SettleError, match="periods"):
        settle.envelope(t, tone(t, 0.01), F0)


def test_edge_after_the_record():
    t = times(5e-9)
    te, env = settle.envelope(t, tone(t, 0.01), F0)
    with pytest.raises(settle.SettleError, match="before the edge"):
        settle.settle_time(te, env, 6e-9)


def test_no_tone():
    t = times(5e-9)
    te, env = settle.envelope(t, np.zeros_like(t), F0)
    with pytest.raises(settle.SettleError, match="no tone"):
        settle.settle_time(te, env, 1e-9)


@pytest.mark.parametrize("spoil", ["nan_value", "inf_time", "backwards", "short_values"])
def test_garbled_record(spoil):
    t = times(5e-9)
    v = tone(t, 0.01)
    if spoil == "nan_value":
        v[len(v) // 2] = np.nan
    elif spoil == "inf_time":
        t[-1] = np.inf
    elif spoil == "backwards":
        t[100], t[101] = t[101], t[100]
    else:
        v = v[:-1]
    with pytest.raises(settle.SettleError):
        settle.envelope(t, v, F0)


def test_garbled_envelope():
    te = np.linspace(0, 10e-9, 1000)
    env = np.full_like(te, 0.01)
    env[500] = np.nan
    with pytest.raises(settle.SettleError):
        settle.settle_time(te, env, 2e-9)
    with pytest.raises(settle.SettleError):
        settle.level_db(te, env, 1e-9, 9e-9)


@pytest.mark.parametrize("f0", [0.0, -1.0, float("nan")])
def test_bad_frequency(f0):
    t = times(5e-9)
    with pytest.raises(settle.SettleError):
        settle.envelope(t, tone(t, 0.01), f0)
