"""Post step of the powered benches: ``python3 -m hacvar.post BENCH`` prints the figures of one run."""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import rf, ring

BENCHES = ("sparams", "noise", "power", "ring")


def _sparams(folder: Path, env) -> dict:
    freq, s = rf.read_sparams(folder)
    figures = rf.sparam_figures(freq, s)
    comment = " ".join(f"{k}={env[k]}" for k in ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                       if k in env)
    rf.write_touchstone(folder, freq, s, comment)
    full = (freq >= rf.F_LO * (1 - rf.REL_F)) & (freq <= rf.F_HI * (1 + rf.REL_F))
    np.savetxt(folder / "stability.csv",
               np.column_stack([freq[full], rf.rollett_k(s[full]), rf.b1(s[full])]),
               delimiter=",", header="freq_hz,k,b1", comments="", fmt="%.9g")
    sub_freq, sub_s = rf.read_sub_sparams(folder)
    figures.update(rf.sub_ghz_figures(sub_freq, sub_s))
    np.savetxt(folder / "stability_sub_ghz.csv",
               np.column_stack([sub_freq, rf.rollett_k(sub_s), rf.b1(sub_s)]),
               delimiter=",", header="freq_hz,k,b1", comments="", fmt="%.9g")
    return figures


def _noise(folder: Path, env) -> dict:
    nf24, fs, nfs = rf.read_noise(folder)
    np.savetxt(folder / "nf_sweep.csv", np.column_stack([fs, nfs]),
               delimiter=",", header="freq_hz,nf_db", comments="", fmt="%.9g")
    return {"nf_db": nf24}


def _power(folder: Path, env) -> dict:
    p = rf.read_power(folder)
    if not p["vdd_v"] > 0:
        raise rf.ContractError(f"vdd_v = {p['vdd_v']:g} V: vdd must run from node vdd to 0 with a positive value")
    if not p["idd_mean"] < 0:
        raise rf.ContractError(
            f"idd_mean = {p['idd_mean']:g} A: vdd must source current, which ngspice reports negative")
    if p["iref_a"] < 0:
        raise rf.ContractError(f"iref_a = {p['iref_a']:g}: iref must feed the reference pin from node 0")
    if "SIGNOFF_VDD" in env:
        want = rf._number(env["SIGNOFF_VDD"], "SIGNOFF_VDD")
        if abs(p["vdd_v"] - want) > 1e-6 * max(1.0, abs(want)):
            raise rf.ContractError(f"vdd_v = {p['vdd_v']:g} V, but the corner's SIGNOFF_VDD is {want:g} V")
    mw = rf.power_mw(p["vdd_v"], p["idd_mean"], p["iref_a"])
    if not mw > 0:
        raise rf.ContractError(f"power {mw:g} mW is not positive (idd_mean = {p['idd_mean']:g} A)")
    return {"power_mw": mw}


def _ring(folder: Path, env) -> dict:
    try:
        return ring.figures(folder)
    except np.linalg.LinAlgError as e:
        raise rf.ContractError(f"matrix pencil: {e}") from None


RUNNERS = {"sparams": _sparams, "noise": _noise, "power": _power, "ring": _ring}


def run(bench: str, env) -> dict:
    """Figures of one bench run; raises rf.ContractError on any breach."""
    if bench not in RUNNERS:
        raise rf.ContractError(f"unknown bench '{bench}', expected one of {', '.join(BENCHES)}")
    if not env.get("SIGNOFF_DIR"):
        raise rf.ContractError("SIGNOFF_DIR is not set")
    folder = Path(env["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise rf.ContractError(f"SIGNOFF_DIR {folder} is not a folder")
    rf.check_log(folder / rf.RUN_LOG)
    figures = RUNNERS[bench](folder, env)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise rf.ContractError(f"{name} is {value}")
    return figures


def main(argv=None, environ=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if environ is None else environ
    if len(argv) != 1:
        print(f"usage: python3 -m hacvar.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 1
    try:
        figures = run(argv[0], env)
    except rf.ContractError as e:
        print(f"hacvar.post {argv[0]}: FAIL: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
