"""make linearity (outside CI): IIP3 and P1dB from 20 to 28 GHz on the model at tt, slow and fast.

Reads the parameters that the model bench fitted at each corner (make linearity runs it first, into
build/linearity/fit.CORNER), then runs the compiled model and, beside it, the transistors that it was
fitted to: a two-tone test 400 MHz wide about each centre frequency, and a single tone whose power a
bisection sets to 1 dB of gain compression; the transistors at 20, 24 and 28 GHz only. Writes build/linearity/linearity.csv, doc/linearity.md
and doc/linearity.png.
"""

import concurrent.futures
import csv
import datetime
import json
import subprocess
import sys
from pathlib import Path

from . import model, spice, twotone

ROOT = model.ROOT
OUT = ROOT / "build" / "linearity"
CORNERS = ("tt", "slow", "fast")
CENTRES = [f * 1e9 for f in range(20, 29)]
HALF_SPACING = 0.2e9  # Hz: the tones sit 200 MHz either side of the centre, as in the model bench
P_SMALL = -40.0  # dBm: the small-signal reference
# The bisection's upper bound lies 7 dB under the intercept. A cubic's fundamental goes as
# 1 - 3/4 |a3| A^2: 1 dB down at 9.6 dB under the intercept, 1.9 dB down at 7 dB under it. From 6 dB
# under it the peaks pass the cubic's turning point (1 + 3 a3 x^2 = 0), where the model's slope changes
# sign; there, and at 3 dB under it, ngspice's time step collapsed. The bracket starts 13 dB under that.
# Near the band's edges the two sides' intercepts differ by up to 4 dB (20 GHz at fast), and a single
# tone compresses as the better side says, so the bound steps up 1 dB at a time from 7 dB under the
# worse side, to at most 6 dB under the better one.
BELOW_INTERCEPT, BELOW_TURNING, BRACKET, STEPS_UP = 7.0, 6.0, 13.0, 5
P_RESOLUTION = 0.2  # dB: the bisection stops when its bracket is this narrow (by count: at most 10 halvings)
# the transistors' runs at high power take up to a minute each, so they run at three of the frequencies
TRANSISTOR_CENTRES = [20e9, 24e9, 28e9]


def gain_db(folder, setup, pin_dbm, f):
    """Transducer gain (output power over available power) of one single-tone run."""
    header, circuit, dut, vdd, iref, extra = setup
    spice.run(model.tone_deck(header, circuit, dut, vdd, iref, pin_dbm, extra, (f,)), folder, "tone")
    t, (_, v2) = twotone.read_tran(Path(folder) / "tones.txt")
    freqs = dict(dc=0.0, h1=f, h2=2 * f, h3=3 * f, h4=4 * f, h5=5 * f)
    p = twotone.phasors(t, v2, freqs, model.T_SETTLE, model.T_STOP)
    return twotone.dbm(abs(p["h1"])) - pin_dbm


def p1db(folder, setup, f, high, ceiling):
    """Input power (dBm, available) at 1 dB of gain compression, and the small-signal gain.

    The bracket's top starts at high and steps up 1 dB while the gain there is less than 1 dB down, never past
    ceiling; the bracket is BRACKET dB wide.
    """
    small = gain_db(folder / "small", setup, P_SMALL, f)
    hi = high
    for step in range(STEPS_UP + 1):
        if small - gain_db(folder / f"high{step}", setup, hi, f) >= 1.0:
            break
        if step == STEPS_UP or hi + 1.0 > ceiling:
            raise model.ModelError(f"less than 1 dB of compression at {hi:g} dBm and {f:.4g} Hz")
        hi += 1.0
    lo = hi - BRACKET
    if small - gain_db(folder / "low", setup, lo, f) >= 1.0:
        raise model.ModelError(f"1 dB of compression already at {lo:g} dBm and {f:.4g} Hz")
    for step in range(10):
        mid = (lo + hi) / 2
        if small - gain_db(folder / f"step{step}", setup, mid, f) < 1.0:
            lo = mid
        else:
            hi = mid
        if hi - lo <= P_RESOLUTION:
            break
    return (lo + hi) / 2, small


def corner_records(corner):
    """The model's and the transistors' gain, IIP3 and P1dB at each centre frequency at one corner."""
    fit = OUT / f"fit.{corner}" / "spec" / "model" / corner
    record = json.loads((fit / "model.json").read_text())
    header = spice.header(corner)
    vdd, iref = spice.corner(corner)["vdd"], model.level_above()["iref"]
    setups = dict(model=(header, model.model_card(record["parameters"]), model.MODEL_DUT, vdd, iref, model.osdi_control(model.OSDI)),
                  transistors=(header, model.transistors_circuit((fit / "cells.spice").read_text()), model.TRANSISTORS_DUT,
                               vdd, iref, model.NODESETS))
    rows = []
    for fc in CENTRES:
        for level, setup in setups.items():
            if level == "transistors" and fc not in TRANSISTOR_CENTRES:
                continue
            folder = OUT / corner / f"{fc / 1e9:.0f}GHz" / level
            tones = model.run_tones(folder / "two_tone", *setup[:5], model.PIN_DBM, setup[5], fc - HALF_SPACING, fc + HALF_SPACING)
            best = max(tones["iip3_lo_dbm"], tones["iip3_hi_dbm"])
            p1, g = p1db(folder / "p1db", setup, fc, tones["iip3_dbm"] - BELOW_INTERCEPT, best - BELOW_TURNING)
            rows.append(dict(corner=corner, level=level, f_ghz=fc / 1e9, gain_db=g, iip3_dbm=tones["iip3_dbm"], p1db_dbm=p1))
            print(f"linearity: {corner} {fc / 1e9:.0f} GHz {level}: gain {g:.2f} dB, IIP3 {tones['iip3_dbm']:.2f} dBm, P1dB {p1:.2f} dBm",
                  flush=True)
    return rows, record["level"]


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        for level, marker in (("model", ""), ("transistors", "o")):
            mine = [r for r in rows if r["corner"] == corner and r["level"] == level]
            f = [r["f_ghz"] for r in mine]
            line = style if level == "model" else "none"
            label = corner if level == "model" else None
            ax.plot(f, [r["iip3_dbm"] for r in mine], color="C0", ls=line, marker=marker, ms=3, label=f"IIP3 {label}" if label else None)
            ax.plot(f, [r["p1db_dbm"] for r in mine], color="C3", ls=line, marker=marker, ms=3, label=f"P1dB {label}" if label else None)
    ax.axhline(-12, color="grey", lw=0.8)
    ax.text(24.2, -11.6, "stretch row: IIP3 at least -12 dBm", fontsize=7, color="grey")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("input power (dBm, available)")
    ax.set_title("hacvar: IIP3 and input P1dB, model (lines) and transistors (dots); make linearity", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def sources():
    """The commit that a record's sources come from, said to carry uncommitted changes where they do."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
    folders = ["cells", "layout", "spice", "benches", "model", "hacvar", "signoff", "Makefile"]
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--"] + folders, cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def main():
    when = datetime.date.today().isoformat()
    rows, levels = [], set()
    # one worker a corner, each in its own folders, each ngspice run on one thread
    with concurrent.futures.ProcessPoolExecutor(max_workers=len(CORNERS)) as pool:
        for r, level in pool.map(corner_records, CORNERS):
            rows += r
            levels.add(level)
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "linearity.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, ROOT / "doc" / "linearity.png")
    source = sources()
    lines = [
        "# hacvar linearity: the model against the transistors",
        "",
        f"Generated by `make linearity` (python3 -m hacvar.linearity) on {when}, from the sources of {source}. "
        f"The model's parameters were fitted by the model bench at each corner to lna_core {' and '.join(sorted(levels))} "
        "with the clamp's schematic; the transistors are the same netlist. IIP3: two tones 400 MHz apart about each "
        f"frequency at {model.PIN_DBM:g} dBm each, worst side. P1dB: one tone, input power (available) at 1 dB of gain "
        f"compression, by bisection to {P_RESOLUTION} dB. Gain: transducer gain at {P_SMALL:g} dBm. The model's k3 is set at "
        "24 GHz only, on Q1's base-emitter voltage, so away from 24 GHz its IIP3 follows the linear network but not "
        "Q1's charge, which the model leaves out. The transistors ran at 20, 24 and 28 GHz only "
        "(a high-power transient of theirs takes up to a minute).",
        "",
        "| corner | GHz | gain, model (dB) | gain, transistors (dB) | IIP3, model (dBm) | IIP3, transistors (dBm) | P1dB, model (dBm) | P1dB, transistors (dBm) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for fc in CENTRES:
            m, t = (next((r for r in rows if r["corner"] == corner and r["f_ghz"] == fc / 1e9 and r["level"] == level), None)
                    for level in ("model", "transistors"))
            shown = lambda row, key: f"{row[key]:.2f}" if row else "not run"
            lines.append(f"| {corner} | {fc / 1e9:.0f} | {shown(m, 'gain_db')} | {shown(t, 'gain_db')} | {shown(m, 'iip3_dbm')} | "
                         f"{shown(t, 'iip3_dbm')} | {shown(m, 'p1db_dbm')} | {shown(t, 'p1db_dbm')} |")
    (ROOT / "doc" / "linearity.md").write_text("\n".join(lines) + "\n")
    print("linearity: wrote build/linearity/linearity.csv, doc/linearity.md and doc/linearity.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, twotone.MeasureError, spice.SimulationError, KeyError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
