"""The gain_ctrl command bench: the controller's RTL in Icarus drives the fitted model's GLO through ngspice's d_cosim."""

import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, rf, settle, spice, twotone, vfit
from .evaluate import SUPPLY
from .penalty import level_above

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gain_ctrl.sv"

# bench parameters: the sequencer's clock, and gaps short enough for a transient at 24 GHz.
# SETTLE keeps the RTL's default, so that the level checks judge it against the model's lag (G2),
# and TAKE is left to the RTL's own expression.
CLOCK = 5e-9
SETTLE, GAP_MIN, GAP_MAX = 5, 12, 24
TAKE = GAP_MIN - SETTLE - 2
IDLE = GAP_MAX + 1  # the gap counter's saturated value

# the logic's edges and delays, each set here because XSPICE defaults them to 1 ns
EDGE = 100e-12  # every input's and every bridged output's rise and fall
BRIDGE_DELAY = 10e-12  # adc_bridge, from the inputs' crossing of vddd/2
LOGIC_DELAY = 100e-12  # d_cosim, standing for the flops' clock-to-output
RGLO = 1e3  # the core-logic driver's source resistance into GLO

F0 = model.F0
TONE_DBM = -40.0
# the transient's largest step, as the model bench steps GLO: at 2 ps the levels read 0.05 dB lower
STEP = model.STEP_TIMES["step"]
LEVEL_WINDOW = (1e-9, 5e-9)  # after chirp_gap falls: the chirp's first nanoseconds
RESET_LEVEL_DELAY = 20e-9  # after rst_n falls, the gain_settle row's limit
LEVEL_TOLERANCE = 0.5  # dB
RESET_FALL = 1e-9  # glo's fall after rst_n's fall, at most
INPUT_CLEARANCE = 1e-9  # every input edge from every rising clock edge, at least
LOW, HIGH = 0.2, 0.8  # of vddd: a logic level is below LOW or above HIGH, else unknown

INPUTS = ("rst_n", "gain_req", "chirp_gap")
RECORD = ("time", "v(rfout)", "v(glo)", "v(ready)", "v(late)", "v(clk)", "v(rst_n)", "v(gain_req)", "v(chirp_gap)")
RECORD_FILE = "gain_ctrl.txt"
# what is kept of the record (some 180 MB) once it is judged: the tone's envelope and the logic, for plots
TRACE_FILE, TRACE_STEP = "gain_ctrl_trace.txt", 50e-12


class BenchError(RuntimeError):
    """The bench could not run or read its transient."""


class LevelError(ValueError):
    """A tone level cannot be read: its window is missing from the record, or the record is garbled."""


# the script

@dataclass(frozen=True)
class Chirp:
    """One gap (cycles of chirp_gap high) and the chirp after it, with input changes at whole cycles into each."""

    case: str
    gap: int
    length: int
    in_gap: tuple = ()
    in_chirp: tuple = ()


START = dict(rst_n=0, gain_req=1, chirp_gap=1)
TAIL = 4  # cycles of gap after the last chirp
# rst_n starts high and falls this long after the start, because Icarus sees no edge on an input that
# d_cosim holds low from time 0: held low, the reset would act only through the first clock edge
POWER_UP = 1e-9

SCRIPT = (
    Chirp("power-up counts as idle: the request held through reset is taken at once; a request early in the chirp",
          16, 8, in_gap=(("rst_n", 4, 1),), in_chirp=(("gain_req", 1, 0),)),
    Chirp("the early request taken at the gap's start; a request late in the chirp",
          13, 8, in_chirp=(("gain_req", 7, 1),)),
    Chirp("the late request taken inside the take window", 13, 8),
    Chirp("a request inside the take window", 13, 8, in_gap=(("gain_req", 1, 0),)),
    Chirp("a request after the take window waits for the next gap", 13, 8, in_gap=(("gain_req", 6, 1),)),
    Chirp("the waiting request taken; a request that returns before its gap",
          13, 8, in_chirp=(("gain_req", 2, 0), ("gain_req", 5, 1))),
    Chirp("the returned request leaves the gain", 13, 8),
    Chirp("a gap shorter than GAP_MIN sets late", 8, 8),
    Chirp("a request in an idle gap, after it turned idle (G1)", 38, 8, in_gap=(("gain_req", 28, 0),)),
    Chirp("a request after the window, taken once the gap turns idle; a reset in the low-gain chirp (G5), whose "
          "release inside the chirp sets late",
          34, 16, in_gap=(("gain_req", 10, 1),), in_chirp=(("rst_n", 3, 0), ("rst_n", 6, 1))),
    Chirp("the request held through the reset taken at the gap's start; a request late in the chirp",
          13, 8, in_chirp=(("gain_req", 7, 0),)),
    Chirp("a short gap with a change in it: the chirp starts while ready is low, late already set", 6, 8),
    Chirp("the gain holds after late", 13, 8),
)


def script_inputs(script=SCRIPT, start=START, tail=TAIL):
    """Each input's value in every clock cycle ({name: array}), the cycles at which chirps start, and reset's falls."""
    changes = {name: [] for name in INPUTS}
    at, chirps = 0, []
    for chirp in script:
        for name, cycle, value in chirp.in_gap:
            changes[name].append((at + cycle, value))
        at += chirp.gap
        changes["chirp_gap"] += [(at, 0), (at + chirp.length, 1)]
        chirps.append(at)
        for name, cycle, value in chirp.in_chirp:
            changes[name].append((at + cycle, value))
        at += chirp.length
    cycles = at + tail
    held = {}
    for name in INPUTS:
        values = np.full(cycles, start[name], dtype=int)
        for cycle, value in sorted(changes[name]):
            if not 0 < cycle < cycles:
                raise BenchError(f"the script changes {name} at cycle {cycle}, outside its {cycles} cycles")
            values[cycle:] = value
        held[name] = values
    resets = [int(k) for k in np.flatnonzero(np.diff(held["rst_n"]) < 0) + 1]
    return held, chirps, resets


# the rule

def rule(held, settle_cycles=SETTLE, gap_min=GAP_MIN, gap_max=GAP_MAX):
    """glo, ready and late after each rising clock edge (rows), from the inputs held in each cycle.

    Reset is asserted at once and released after two edges with rst_n high. A change of the twice-synchronised
    request is taken in a gap's first TAKE cycles or once the gap has lasted past gap_max, and ready rises
    settle_cycles edges after the last change. late is set when a chirp starts while ready is low or after a gap
    shorter than gap_min; reset leaves the last sample of chirp_gap high, so a chirp still running at the release
    counts as started then.
    """
    take_cycles, idle = gap_min - settle_cycles - 2, gap_max + 1
    out = np.zeros((len(held["rst_n"]), 3), dtype=int)
    released = 0
    for k in range(len(out)):
        if not held["rst_n"][k] or released < 2:
            released = released + 1 if held["rst_n"][k] else 0
            meta = sync = glo = ready = late = since = 0
            gap_last, count = 1, idle
        else:
            gap = held["chirp_gap"][k]
            if gap_last and not gap and (not ready or count < gap_min):
                late = 1
            if sync != glo and gap and (count < take_cycles or count == idle):
                glo, since, ready = sync, 0, 0
            else:
                since = min(since + 1, settle_cycles)
                ready = int(since >= settle_cycles)
            count = min(count + 1, idle) if gap else 0
            gap_last = gap
            meta, sync = held["gain_req"][k], meta
        out[k] = glo, ready, late
    return out


# the deck

def pwl(changes, start, vddd, clock=CLOCK, edge=EDGE, fall=None):
    """A PWL source's points for a logic input at vddd that starts at start and changes at (cycle, value); with
    fall, it starts high and falls to start at that time."""
    points, value = [(0.0, start)], start
    if fall is not None:
        points = [(0.0, 1), (fall - edge / 2, 1), (fall + edge / 2, start)]
    for cycle, new in changes:
        if new != value:
            points += [(cycle * clock - edge / 2, value), (cycle * clock + edge / 2, new)]
            value = new
    return " ".join(f"{t:.6g} {v * vddd:.6g}" for t, v in points)


def input_changes(values):
    return [(int(k), int(values[k])) for k in np.flatnonzero(np.diff(values)) + 1]


def deck(header, card, vdd, vddd, iref, held, vvp, clock=CLOCK):
    """The transient: the tone into the model, the sequencer's inputs at vddd, the RTL in d_cosim, glo into GLO."""
    cycles = len(held["rst_n"])
    emf = twotone.emf_for(TONE_DBM)
    sources = []
    for name in INPUTS:
        points = pwl(input_changes(held[name]), int(held[name][0]), vddd, fall=POWER_UP if name == "rst_n" else None)
        sources.append(f"v{name} {name} 0 pwl({points})")
    half = vddd / 2
    return f"""* hacvar gain_ctrl bench: gain_ctrl's RTL drives the model's GLO under a {TONE_DBM:g} dBm tone at {F0:.6g} Hz
{header}
{card}
{SUPPLY.read_text()}Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref:.6g}
vt1 ep1 0 dc 0 sin(0 {emf:.9g} {F0:.9g})
rp1 ep1 rfin 50
rp2 rfout 0 50
{model.MODEL_DUT}

* the sequencer: clock rising at half cycles, inputs changing at whole ones
vclk clk 0 pulse(0 {vddd:.6g} {clock / 2 - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {clock / 2 - EDGE:.6g} {clock:.6g})
{chr(10).join(sources)}

aline [clk rst_n gain_req chirp_gap] [clk_d rst_n_d gain_req_d chirp_gap_d] logic_in
.model logic_in adc_bridge in_low={half:.6g} in_high={half:.6g} rise_delay={BRIDGE_DELAY:.6g} fall_delay={BRIDGE_DELAY:.6g}
actrl [clk_d rst_n_d gain_req_d chirp_gap_d] [glo_d ready_d late_d] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:.6g}
aout [glo_d ready_d late_d] [glo_out ready late] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd:.6g} out_undef={half:.6g} input_load=1e-15
+ t_rise={EDGE:.6g} t_fall={EDGE:.6g}
Rglo glo_out glo {RGLO:g}
Rready ready 0 1meg
Rlate late 0 1meg
{model.osdi_control(model.OSDI)}
.control
set wr_singlescale
set wr_vecnames
save {" ".join(RECORD[1:])}
tran {STEP:.6g} {cycles * clock:.6g} 0 {STEP:.6g}
wrdata {RECORD_FILE} {" ".join(RECORD[1:])}
.endc
"""


def compile_rtl(folder, rtl=RTL, settle_cycles=SETTLE, gap_min=GAP_MIN, gap_max=GAP_MAX):
    """gain_ctrl.vvp in folder, with the bench's parameters; TAKE keeps the RTL's expression."""
    if shutil.which("iverilog") is None:
        raise BenchError("iverilog is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    # d_cosim steps Icarus by its time unit, so the default of 1 s would never let an input through
    (folder / "gain_ctrl.cmd").write_text(f"+timescale+1ps/1ps\n{rtl}\n")
    command = ["iverilog", "-g2012", "-s", "gain_ctrl", f"-Pgain_ctrl.SETTLE={settle_cycles}",
               f"-Pgain_ctrl.GAP_MIN={gap_min}", f"-Pgain_ctrl.GAP_MAX={gap_max}",
               "-o", "gain_ctrl.vvp", "-c", "gain_ctrl.cmd"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "gain_ctrl.vvp").is_file():
        raise BenchError(f"iverilog failed on {Path(rtl).name}: {(done.stderr or done.stdout).strip()[:300]}")
    return folder / "gain_ctrl.vvp"


# reading the record

def read_record(path, names=RECORD, max_step=STEP):
    """{vector: values} of a transient's wrdata file (wr_singlescale, wr_vecnames), time first.

    A missing, cut or garbled file fails, and so does time that does not start at 0, falls back or steps further
    than max_step. A row that repeats the time before it is dropped: ngspice steps less than the printed digits
    after a breakpoint.
    """
    try:
        data = rf.read_record(Path(path), names, max_step, repeats=True)
    except rf.ContractError as error:
        raise LevelError(str(error)) from None
    return {name: data[:, k] for k, name in enumerate(names)}


def tone_level(t, v, start, stop, f0=F0):
    """The tone's mean amplitude at f0 from start to stop, in dBm into 50 ohm.

    The record must reach two periods past both ends of the window, which the envelope's triangle spans.
    """
    margin = 2 / f0
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.size != v.size:
        raise LevelError("the record holds no waveform")
    if not stop > start:
        raise LevelError(f"the window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns is empty")
    if start - margin < t[0] or stop + margin > t[-1]:
        raise LevelError(f"the window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns is missing: the record runs from "
                         f"{t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns")
    near = (t >= start - 2 * margin) & (t <= stop + 2 * margin)
    try:
        centres, env = settle.envelope(t[near], v[near], f0)
        return settle.dbm(10 ** (settle.level_db(centres, env, start, stop) / 20))
    except settle.SettleError as error:
        raise LevelError(f"the window from {start * 1e9:.4g} to {stop * 1e9:.4g} ns: {error}") from None


def write_trace(path, record, step=TRACE_STEP):
    """The output tone's envelope in dBm and the logic's signals every step, as columns under a header."""
    centres, env = settle.envelope(record["time"], record["v(rfout)"], F0)
    grid = np.arange(centres[0], centres[-1], step)
    with np.errstate(divide="ignore"):
        tone = 10 * np.log10(np.interp(grid, centres, env) ** 2 / (2 * 50) / 1e-3)
    columns = [grid, tone] + [np.interp(grid, record["time"], record[name]) for name in RECORD[2:]]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", comments="", header=" ".join(("time", "tone_dbm") + RECORD[2:]))


def crossings(t, v, level):
    """The times at which v crosses level, linearly interpolated, and whether each is a rise."""
    above = v > level
    k = np.flatnonzero(above[1:] != above[:-1])
    times = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    return times, above[k + 1]


def logic(values, vddd):
    """1 above HIGH of vddd, 0 below LOW, -1 between (unknown)."""
    return np.where(values > HIGH * vddd, 1, np.where(values < LOW * vddd, 0, -1))


# the checks

def windows(chirps, resets, clock=CLOCK):
    """Each level window as (name, start, stop): one at every chirp's start, and one RESET_LEVEL_DELAY after
    every reset (G5)."""
    span = LEVEL_WINDOW[1] - LEVEL_WINDOW[0]
    found = [(f"chirp {n + 1}", c * clock + LEVEL_WINDOW[0], c * clock + LEVEL_WINDOW[1]) for n, c in enumerate(chirps)]
    found += [(f"reset at cycle {r}", r * clock + RESET_LEVEL_DELAY, r * clock + RESET_LEVEL_DELAY + span) for r in resets]
    return sorted(found, key=lambda w: w[1])


def state_at(expected, time, clock=CLOCK):
    """The rule's row in force at time: that of the last rising edge before it (none before the first edge)."""
    k = int(math.floor(time / clock - 0.5))
    return expected[k] if k >= 0 else np.zeros(3, dtype=int)


def level_checks(record, expected, chirps, resets, levels, clock=CLOCK):
    """[(window, expected glo, level in dBm, miss in dB)], one for each window; a missing window fails."""
    found = []
    for name, start, stop in windows(chirps, resets, clock):
        first, last = state_at(expected, start, clock), state_at(expected, stop, clock)
        if first[0] != last[0]:
            raise BenchError(f"the rule moves glo inside the level window of {name}: the script is wrong")
        got = tone_level(record["time"], record["v(rfout)"], start, stop)
        found.append((name, int(first[0]), got, got - levels[int(first[0])]))
    return found


def reset_falls(record, expected, vddd, clock=CLOCK):
    """[(time, delay)] for each fall of rst_n where the rule has glo high: the delay to glo's next fall (inf if
    none)."""
    t, half = record["time"], vddd / 2
    glo_edges, glo_rises = crossings(t, record["v(glo)"], half)
    rst_edges, rst_rises = crossings(t, record["v(rst_n)"], half)
    found = []
    for when in rst_edges[~rst_rises]:
        if state_at(expected, when, clock)[0]:
            later = glo_edges[~glo_rises & (glo_edges >= when)]
            found.append((float(when), float(later[0] - when) if later.size else math.inf))
    return found


def logic_checks(record, expected, vddd, clock=CLOCK):
    """[(check, passed)] on the logic's outputs and the inputs' timing.

    glo, ready and late against the rule a quarter cycle after every rising edge (and before the first); every glo
    edge inside a gap, or a fall within RESET_FALL of rst_n's fall, which every reset of a high glo must give;
    every input edge at least INPUT_CLEARANCE from every rising clock edge.
    """
    t = record["time"]
    found = []
    cycles = len(expected)
    samples = np.concatenate([[clock / 4], (np.arange(cycles) + 0.75) * clock])
    rows = np.vstack([np.zeros((1, 3), dtype=int), expected])
    for column, name in enumerate(("glo", "ready", "late")):
        got = logic(np.interp(samples, t, record[f"v({name})"]), vddd)
        found += [(f"{name} at {s * 1e9:.4g} ns is {g}, the rule gives {w}", g == w)
                  for s, g, w in zip(samples, got, rows[:, column])]

    half = vddd / 2
    glo_edges, glo_rises = crossings(t, record["v(glo)"], half)
    rst_edges, rst_rises = crossings(t, record["v(rst_n)"], half)
    rst_falls = rst_edges[~rst_rises]
    gap = np.interp(glo_edges, t, record["v(chirp_gap)"]) > half
    for when, rise, in_gap in zip(glo_edges, glo_rises, gap):
        by_reset = not rise and np.any((rst_falls <= when) & (when - rst_falls <= RESET_FALL))
        where = "in a gap" if in_gap else "in a chirp, after rst_n" if by_reset else "in a chirp"
        found.append((f"glo {'rises' if rise else 'falls'} at {when * 1e9:.4g} ns {where}", bool(in_gap or by_reset)))
    for when, delay in reset_falls(record, expected, vddd, clock):
        found.append((f"glo falls within {RESET_FALL * 1e9:g} ns of rst_n's fall at {when * 1e9:.4g} ns",
                      delay <= RESET_FALL))

    clock_edges, clock_rises = crossings(t, record["v(clk)"], half)
    rising = clock_edges[clock_rises]
    for name in INPUTS:
        for when in crossings(t, record[f"v({name})"], half)[0]:
            clear = np.min(np.abs(rising - when)) if rising.size else math.inf
            found.append((f"{name} changes at {when * 1e9:.4g} ns, {clear * 1e9:.3g} ns from a rising clock edge",
                          bool(clear >= INPUT_CLEARANCE)))
    return found


def judge(record, held, chirps, resets, levels, vddd, clock=CLOCK):
    """level_checks, checks, failures and the lists behind them, from the record against the script and the rule."""
    cycles = len(held["rst_n"])
    end = cycles * clock
    if record["time"][-1] < end * (1 - 1e-9):
        raise BenchError(f"the transient ends at {record['time'][-1] * 1e9:.4g} ns, before the script's end at "
                         f"{end * 1e9:.4g} ns")
    starts = crossings(record["time"], record["v(chirp_gap)"], vddd / 2)
    if np.count_nonzero(~starts[1]) != len(chirps):
        raise BenchError(f"the record holds {np.count_nonzero(~starts[1])} chirp starts, the script {len(chirps)}")
    expected = rule(held)
    levels_found = level_checks(record, expected, chirps, resets, levels, clock)
    logic_found = logic_checks(record, expected, vddd, clock)
    level_failures = [w for w in levels_found if not abs(w[3]) <= LEVEL_TOLERANCE]
    logic_failures = [c for c, passed in logic_found if not passed]
    delays = [delay for _, delay in reset_falls(record, expected, vddd, clock)]
    failed = [f"level of {w[0]}: {w[2]:.3f} dBm, {w[3]:+.3f} dB off" for w in level_failures] + logic_failures
    return dict(level_checks=len(levels_found), checks=len(logic_found), failures=len(failed), failed=failed,
                levels=levels_found, reset_fall=max(delays, default=math.nan))


# the bench

def transient(folder, header, card, vdd, vddd, rtl=RTL):
    """Run the script through the RTL into the model card's device; the record that the deck wrote."""
    held, _, _ = script_inputs()
    vvp = compile_rtl(folder, rtl)
    spice.run(deck(header, card, vdd, vddd, level_above()["iref"], held, vvp.name), folder, "gain_ctrl")
    return read_record(folder / RECORD_FILE)


def run(folder, header, netlist, vdd, vddd):
    """Fit the model, run the transient, judge it: (figures, record of the fit and the judgement)."""
    params, fitted = model.fit(folder / "fit", header, netlist, vdd, vddd)
    card = model.model_card(params)
    (folder / "hacvar_fit.lib").write_text(f"* the model card fitted by the gain_ctrl bench (python3 -m hacvar.gainctrl)\n{card}")
    levels = {0: TONE_DBM + fitted["model"]["s21_db"], 1: TONE_DBM + fitted["model"]["s21_low_db"]}
    held, chirps, resets = script_inputs()
    record = transient(folder / "transient", header, card, vdd, vddd)
    verdict = judge(record, held, chirps, resets, levels, vddd)
    write_trace(folder / TRACE_FILE, record)
    (folder / "transient" / RECORD_FILE).unlink()
    figures = dict(level_checks=verdict["level_checks"], checks=verdict["checks"], failures=verdict["failures"],
                   chirps=len(chirps), cycles=len(held["rst_n"]), level_high_dbm=levels[0], level_low_dbm=levels[1],
                   level_miss_db=max((w[3] for w in verdict["levels"]), key=abs),
                   reset_fall_ns=verdict["reset_fall"] * 1e9,
                   settle_model_up_ns=fitted["model"]["settle_s"]["up"] * 1e9,
                   settle_model_down_ns=fitted["model"]["settle_s"]["down"] * 1e9)
    return figures, dict(fit=fitted, levels=verdict["levels"], failed=verdict["failed"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    figures, record = run(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))
    (folder / "gain_ctrl.json").write_text(json.dumps(dict(figures=figures, **record), indent=1,
                                                      default=lambda x: [x.real, x.imag] if isinstance(x, complex) else float(x)))
    print(f"gain_ctrl: {RTL.relative_to(ROOT)} with SETTLE {SETTLE}, GAP_MIN {GAP_MIN}, GAP_MAX {GAP_MAX} (TAKE {TAKE} by "
          f"its own expression) on a {CLOCK * 1e9:g} ns clock drives the model fitted at this corner; levels from the "
          f"model's simulated S21")
    for name, _, level, miss in record["levels"]:
        print(f"gain_ctrl: level of {name}: {level:.3f} dBm, {miss:+.3f} dB from the rule's state")
    for line in record["failed"]:
        print(f"gain_ctrl: failed: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, LevelError, model.ModelError, settle.SettleError, rf.ContractError, spice.SimulationError,
            twotone.MeasureError, vfit.FitError, KeyError, ValueError, OSError) as error:
        print(f"gain_ctrl: {error}", file=sys.stderr)
        sys.exit(1)
