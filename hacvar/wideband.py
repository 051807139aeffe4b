"""make model-wideband (outside CI): the compiled model against the transistors from 1 to 60 GHz at tt.

Reads the parameters that the model bench fitted at tt (make model-wideband runs it first, into
build/wideband/fit.tt), runs the model and the transistors it was fitted to in the same AC bench over
1 to 60 GHz, and writes build/wideband/wideband.csv and doc/model_wideband.md.
"""

import json
import subprocess
import sys

import numpy as np

from . import model, rf, spice

ROOT = model.ROOT
OUT = ROOT / "build" / "wideband"
CORNER = "tt"
BAND = (1e9, 60e9, 237)  # 250 MHz apart
# the bands the record reports, in GHz: below the fit, the fit band, above it
BANDS = [(1, 10), (10, 19), (19, 29), (29, 40), (40, 60)]


def runs():
    fit = OUT / f"fit.{CORNER}" / "spec" / "model" / CORNER
    record = json.loads((fit / "model.json").read_text())
    header, vdd, iref = spice.header(CORNER), spice.corner(CORNER)["vdd"], model.level_above()["iref"]
    transistors = model.run_ac(OUT / "transistors", header, model.transistors_circuit((fit / "cells.spice").read_text()),
                               model.TRANSISTORS_DUT, vdd, iref, model.NODESETS, band=BAND)
    fitted = model.run_ac(OUT / "model", header, model.model_card(record["parameters"]), model.MODEL_DUT, vdd, iref,
                          model.osdi_control(model.OSDI), band=BAND)
    return transistors, fitted, record["level"]


def band_rows(f, st, sm):
    """For each band: the worst S21 difference in dB, the worst |S| error of any entry, and the least K of each."""
    rows = []
    for lo, hi in BANDS:
        inside = (f >= lo * 1e9 - 1) & (f <= hi * 1e9 + 1)
        s21 = rf.db20(sm[inside, 1, 0]) - rf.db20(st[inside, 1, 0])
        worst = int(np.argmax(np.abs(s21)))
        rows.append(dict(band=f"{lo} to {hi}", s21_diff_db=float(s21[worst]), at_ghz=float(f[inside][worst] / 1e9),
                         s_error=float(np.max(np.abs(sm[inside] - st[inside]))),
                         k_transistors=float(rf.rollett_k(st[inside]).min()), k_model=float(rf.rollett_k(sm[inside]).min())))
    return rows


def main():
    transistors, fitted, level = runs()
    f, st, sm = transistors["f"], transistors["S"], fitted["S"]
    rows = band_rows(f, st, sm)
    OUT.mkdir(parents=True, exist_ok=True)
    table = np.column_stack([f, rf.db20(st[:, 1, 0]), rf.db20(sm[:, 1, 0]), rf.db20(st[:, 0, 0]), rf.db20(sm[:, 0, 0]),
                             rf.rollett_k(st), rf.rollett_k(sm)])
    np.savetxt(OUT / "wideband.csv", table, delimiter=",", fmt="%.6g",
               header="freq_hz,s21_transistors_db,s21_model_db,s11_transistors_db,s11_model_db,k_transistors,k_model", comments="")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = ["# The model from 1 to 60 GHz", "",
             f"Written by `make model-wideband` (hacvar.wideband) from the sources of commit {commit or 'unknown'}: the model bench "
             f"fitted at {CORNER} on lna_core {level}, then the compiled model and those transistors in one AC bench, "
             f"{BAND[2]} points from 1 to 60 GHz. The fit covers 19 to 29 GHz only.", "",
             "| band (GHz) | worst S21 difference, model minus transistors (dB) | at (GHz) | worst S error (linear) | "
             "least K, transistors | least K, model |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['band']} | {row['s21_diff_db']:+.2f} | {row['at_ghz']:.2f} | {row['s_error']:.3f} | "
                     f"{row['k_transistors']:.3g} | {row['k_model']:.3g} |")
    (ROOT / "doc" / "model_wideband.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, rf.ContractError, spice.SimulationError, KeyError, OSError) as error:
        print(f"make model-wideband: {error}", file=sys.stderr)
        sys.exit(1)
