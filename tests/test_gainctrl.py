"""The gain_ctrl bench's level measurement, record reader, script, rule and judgement on synthetic records."""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hacvar import gainctrl, settle  # noqa: E402

F0 = gainctrl.F0
CLOCK = gainctrl.CLOCK
VDDD = 1.2
LEVELS = {0: -23.2, 1: -35.5}  # dBm, the high and the low gain's tone
SEED = 16


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def uneven(start, stop, largest=1.5e-12, seed=SEED):
    """Steps of a third to all of largest, like a transient solver's."""
    steps = np.random.default_rng(seed).uniform(largest / 3, largest, int((stop - start) / (largest / 3)) + 10)
    t = start + np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]


def tone(t, amp, phase=0.4):
    return amp * np.sin(2 * np.pi * F0 * t + phase)


def write_record(path, columns, names=gainctrl.RECORD):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{x:.10e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# the level of a tone

def test_steady_tone_reads_its_level():
    t = uneven(0, 8e-9)
    assert gainctrl.tone_level(t, tone(t, amplitude(-30.0)), 2e-9, 6e-9) == pytest.approx(-30.0, abs=0.01)


@pytest.mark.parametrize("before, after", [(-23.2, -35.5), (-35.5, -23.2)])
def test_step_in_both_orders(before, after):
    t = uneven(0, 20e-9)
    edge = 9e-9
    v = tone(t, np.where(t < edge, amplitude(before), amplitude(after)))
    assert gainctrl.tone_level(t, v, 2e-9, 7e-9) == pytest.approx(before, abs=0.01)
    assert gainctrl.tone_level(t, v, 11e-9, 18e-9) == pytest.approx(after, abs=0.01)
    # a window across the step reads neither level
    across = gainctrl.tone_level(t, v, 7e-9, 11e-9)
    assert min(before, after) + 1 < across < max(before, after) - 1


@pytest.mark.parametrize("start, stop", [(17e-9, 22e-9), (25e-9, 30e-9), (0.0, 4e-9), (6e-9, 6e-9)])
def test_missing_window_fails(start, stop):
    t = uneven(0, 20e-9)
    with pytest.raises(gainctrl.LevelError):
        gainctrl.tone_level(t, tone(t, amplitude(-30.0)), start, stop)


def test_window_in_a_silent_record_fails():
    t = uneven(0, 10e-9)
    with pytest.raises(gainctrl.LevelError):
        gainctrl.tone_level(t, np.zeros_like(t), 2e-9, 6e-9)


# the record

def steady_columns(t, dbm=-30.0):
    logic = np.zeros_like(t)
    return [t, tone(t, amplitude(dbm))] + [logic] * (len(gainctrl.RECORD) - 2)


def test_record_reads_back(tmp_path):
    t = uneven(0, 8e-9)
    write_record(tmp_path / "r.txt", steady_columns(t))
    record = gainctrl.read_record(tmp_path / "r.txt")
    assert list(record) == list(gainctrl.RECORD)
    assert record["time"] == pytest.approx(t, rel=1e-9)
    assert gainctrl.tone_level(record["time"], record["v(rfout)"], 2e-9, 6e-9) == pytest.approx(-30.0, abs=0.01)


def test_repeated_time_is_dropped(tmp_path):
    t = uneven(0, 8e-9)
    t = np.insert(t, 100, t[100])
    write_record(tmp_path / "r.txt", steady_columns(t))
    assert len(gainctrl.read_record(tmp_path / "r.txt")["time"]) == len(t) - 1


def garble(text, how):
    lines = text.splitlines(keepends=True)
    if how == "word":
        lines[500] = lines[500].replace("e", "x", 1)
    elif how == "column":
        lines[500] = " ".join(lines[500].split()[:-1]) + "\n"
    elif how == "cut":
        return "".join(lines)[:-40]
    elif how == "header":
        lines[0] = lines[0].replace("v(glo)", "v(glo_out)")
    elif how == "back":
        words = lines[500].split()
        words[0] = lines[400].split()[0]
        lines[500] = " ".join(words) + "\n"
    elif how == "nan":
        words = lines[500].split()
        words[1] = "nan"
        lines[500] = " ".join(words) + "\n"
    elif how == "empty":
        return ""
    return "".join(lines)


@pytest.mark.parametrize("how", ["word", "column", "cut", "header", "back", "nan", "empty"])
def test_garbled_record_fails(tmp_path, how):
    t = uneven(0, 8e-9)
    write_record(tmp_path / "r.txt", steady_columns(t))
    path = tmp_path / "r.txt"
    path.write_text(garble(path.read_text(), how))
    with pytest.raises(gainctrl.LevelError):
        gainctrl.read_record(path)


def test_missing_record_and_long_step_fail(tmp_path):
    with pytest.raises(gainctrl.LevelError):
        gainctrl.read_record(tmp_path / "none.txt")
    t = np.concatenate([uneven(0, 4e-9), [4.1e-9]])
    write_record(tmp_path / "r.txt", steady_columns(t))
    with pytest.raises(gainctrl.LevelError):
        gainctrl.read_record(tmp_path / "r.txt")


# the script and the rule

def test_script_covers_the_cases():
    held, chirps, resets = gainctrl.script_inputs()
    expected = gainctrl.rule(held)
    assert len(chirps) >= 12
    states = [int(expected[c - 1][0]) for c in chirps]
    assert states == [1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 1, 0, 0]
    # the short gap before chirp 8 sets late; the reset in chirp 10 clears it, and its release inside that
    # chirp sets it again at the first edge out of reset, with ready low; it holds through chirp 12
    late = expected[:, 2]
    assert not late[chirps[7] - 1] and late[chirps[7]]
    assert late[resets[0]] == 0 and expected[resets[0] - 1][0] == 1
    release = resets[0] + int(np.flatnonzero(held["rst_n"][resets[0]:])[0])
    assert not late[release + 1] and late[release + 2] and not held["chirp_gap"][release + 2]
    assert not expected[release + 2][1]
    assert late[chirps[11]] and not expected[chirps[11] - 1][1]
    # every glo change of the rule comes in a gap
    for k in np.flatnonzero(np.diff(expected[:, 0])) + 1:
        assert held["chirp_gap"][k] or not held["rst_n"][k]


def test_idle_gap_takes_a_late_request():
    """G1: a request that arrives after the take window is taken once the gap has lasted past GAP_MAX."""
    cycles = 60
    held = dict(rst_n=np.ones(cycles, dtype=int), gain_req=np.zeros(cycles, dtype=int), chirp_gap=np.ones(cycles, dtype=int))
    held["rst_n"][:2] = 0
    held["chirp_gap"][5:10] = 0
    held["gain_req"][20:] = 1
    glo = gainctrl.rule(held)[:, 0]
    first = int(np.flatnonzero(glo)[0])
    assert first == 10 + gainctrl.IDLE  # the gap's first edge counts from 0
    assert held["chirp_gap"][first]


def test_reset_is_at_once_and_released_after_two_edges():
    cycles = 30
    held = dict(rst_n=np.ones(cycles, dtype=int), gain_req=np.ones(cycles, dtype=int), chirp_gap=np.ones(cycles, dtype=int))
    held["rst_n"][:3] = 0
    held["rst_n"][15] = 0
    out = gainctrl.rule(held)
    # released at edge 4, the request synchronised at 5 and 6, taken at once in the idle gap at 7
    assert out[6, 0] == 0 and out[7, 0] == 1 and out[7 + gainctrl.SETTLE, 1] == 1 and out[7 + gainctrl.SETTLE - 1, 1] == 0
    assert list(out[15]) == [0, 0, 0]


def test_inputs_clear_the_clock():
    held, _, _ = gainctrl.script_inputs()
    for name in gainctrl.INPUTS:
        for cycle, _ in gainctrl.input_changes(held[name]):
            rising = (np.arange(len(held[name])) + 0.5) * CLOCK
            assert np.min(np.abs(rising - cycle * CLOCK)) >= gainctrl.INPUT_CLEARANCE


# the judgement on synthetic records that follow the rule

def ramp(t, times, values, start, edge=gainctrl.EDGE):
    """A logic waveform from 0 or vddd, moving to each value at each time with a linear edge."""
    v = np.full_like(t, start * VDDD)
    for when, new in zip(times, values):
        v = np.where(t < when - edge / 2, v, np.where(t > when + edge / 2, new * VDDD,
                                                      v + (new * VDDD - v) * (t - when + edge / 2) / edge))
    return v


def synthetic(shift_glo=None, end=None, reset_delay=0.16e-9):
    """A record as a right controller and model would write it: outputs 0.16 ns after each edge, or reset_delay
    after rst_n's fall, and the tone at the level of glo's state. shift_glo moves glo's edges by that many
    seconds."""
    held, chirps, resets = gainctrl.script_inputs()
    expected = gainctrl.rule(held)
    cycles = len(expected)
    delay = 0.16e-9
    stop = cycles * CLOCK if end is None else end
    windows = gainctrl.windows(chirps, resets)
    t = np.unique(np.concatenate([np.arange(0, stop, 20e-12)] + [uneven(a - 1e-9, b + 1e-9) for _, a, b in windows]
                                 + [[stop]]))
    t = t[t <= stop]
    record = {"time": t}
    when = np.concatenate([[0.0], (np.arange(cycles) + 0.5) * CLOCK + delay])
    rows = np.vstack([np.zeros((1, 3), dtype=int), expected])
    for k in range(cycles):
        if not held["rst_n"][k] and (k == 0 or held["rst_n"][k - 1]):
            when[k + 1] = k * CLOCK + reset_delay  # reset acts at once
    for column, name in enumerate(("glo", "ready", "late")):
        change = np.flatnonzero(np.diff(rows[:, column])) + 1
        times = when[change] + (shift_glo or 0.0) * (name == "glo")
        record[f"v({name})"] = ramp(t, times, rows[change, column], rows[0, column])
    state = record["v(glo)"] > VDDD / 2
    record["v(rfout)"] = tone(t, np.where(state, amplitude(LEVELS[1]), amplitude(LEVELS[0])))
    record["v(clk)"] = np.where(np.mod(t, CLOCK) < CLOCK / 2, 0.0, VDDD)
    for name in gainctrl.INPUTS:
        changes = gainctrl.input_changes(held[name])
        record[f"v({name})"] = ramp(t, [c * CLOCK for c, _ in changes], [v for _, v in changes], held[name][0])
    return record, held, chirps, resets


def test_a_right_record_passes():
    record, held, chirps, resets = synthetic()
    verdict = gainctrl.judge(record, held, chirps, resets, LEVELS, VDDD)
    assert verdict["failures"] == 0, verdict["failed"]
    assert verdict["level_checks"] == len(chirps) + len(resets)
    assert verdict["checks"] > 3 * len(held["rst_n"])
    assert verdict["reset_fall"] == pytest.approx(0.16e-9, abs=0.02e-9)


def test_glo_moving_into_a_chirp_fails():
    """glo's edges a cycle late: the first chirp after each change starts in the old gain, and glo moves in it."""
    record, held, chirps, resets = synthetic(shift_glo=2.8e-9)
    verdict = gainctrl.judge(record, held, chirps, resets, LEVELS, VDDD)
    assert verdict["failures"] > 0
    assert any("in a chirp" in line for line in verdict["failed"])


def test_reset_through_the_clock_fails():
    """G5: glo falling at the clock edge after rst_n's fall, as a register with a synchronous reset would."""
    record, held, chirps, resets = synthetic(reset_delay=2.5e-9 + 0.16e-9)
    verdict = gainctrl.judge(record, held, chirps, resets, LEVELS, VDDD)
    assert any(line.startswith("glo falls within 1 ns of rst_n's fall") for line in verdict["failed"])
    assert any("in a chirp" in line for line in verdict["failed"])


def test_wrong_level_fails():
    record, held, chirps, resets = synthetic()
    verdict = gainctrl.judge(record, held, chirps, resets, {0: LEVELS[0], 1: LEVELS[1] + 0.6}, VDDD)
    assert verdict["failures"] == sum(1 for _, state, _, _ in verdict["levels"] if state == 1)


def test_transient_ending_before_the_script_fails():
    """G4: a record cut at chirp 9 of 13 gives no figures at all."""
    _, chirps, _ = gainctrl.script_inputs()
    record, held, chirps, resets = synthetic(end=chirps[8] * CLOCK)
    with pytest.raises(gainctrl.BenchError):
        gainctrl.judge(record, held, chirps, resets, LEVELS, VDDD)


def test_level_window_past_the_record_fails():
    record, held, chirps, resets = synthetic()
    with pytest.raises(gainctrl.LevelError):
        gainctrl.level_checks(record, gainctrl.rule(held), chirps + [len(held["rst_n"]) - 1], resets, LEVELS)
