"""Post step of the gainstep benches: ``python3 -m hacvar.gainstep [--ac]`` prints the step and the low gain's figures."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rf, settle

STATES = ("high", "low")
OP_FILE = "gs_low_op.txt"
OP_NAMES = ("vddd_v", "vdd_v", "idd_mean", "iref_a", "bs_b2_mv")
TRAN_FILE = "gs_tran.txt"
TRAN_HEADER = ("time", "v(rfout)", "v(eglo)")

MAX_STEP = 1.5e-12  # s, the deck's limit on the transient's step
EDGE_GUARD = 0.1e-9  # s: each state's record ends this long before GLO's next edge
MIN_FINAL = 2e-9  # s, the least stretch that each edge's final level is averaged over
SETTLE_DB = 0.5
BEFORE_UP = 0.5e-9  # s: the high gain's level before GLO rises is averaged over this
# The high gain's level before the rise and after the fall must agree: the tone has settled
# before the rise, and the switch comes back to where it started.
RETURN_DB = 0.1


def _sparams(folder: Path, state: str):
    full = rf.read_sparams(folder, (f"gs_{state}_port1.txt", f"gs_{state}_port2.txt"))
    sub = rf.read_sparams(folder, (f"gs_{state}_sub_port1.txt", f"gs_{state}_sub_port2.txt"),
                          (rf.SUB_LO, rf.SUB_HI), rf.MIN_SUB_POINTS)
    return full, sub


def _nf_db(folder: Path, state: str) -> float:
    name = f"gs_{state}_noise.txt"
    f, v = rf.read_wrdata(folder / name, (rf.NOISE_VECTOR,), complex_=False)
    if len(f) != 1 or abs(f[0] - rf.F_CENTER) > rf.REL_F * rf.F_CENTER:
        raise rf.ContractError(f"{name}: must hold one row at {rf.F_CENTER:.6g} Hz, has {f.tolist()}")
    inoise = v[rf.NOISE_VECTOR]
    if np.any(inoise < 0):
        raise rf.ContractError(f"{name}: negative {rf.NOISE_VECTOR}")
    return float(rf.nf_db(inoise)[0])


_OP_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_op(folder: Path) -> dict:
    """The low gain's operating point from gs_low_op.txt: each name once, nothing else."""
    path = Path(folder) / OP_FILE
    lines = rf._read_lines(path)
    got: dict = {}
    for i, ln in enumerate(lines, start=1):
        m = _OP_LINE.match(ln)
        if not m or m.group(1) not in OP_NAMES:
            raise rf.ContractError(f"{OP_FILE}: line {i} is not one of '{' = , '.join(OP_NAMES)} = number'")
        if m.group(1) in got:
            raise rf.ContractError(f"{OP_FILE}: {m.group(1)} given twice")
        got[m.group(1)] = rf._number(m.group(2), f"{OP_FILE}: line {i}")
    missing = [n for n in OP_NAMES if n not in got]
    if missing:
        raise rf.ContractError(f"{OP_FILE}: missing {', '.join(missing)}")
    return got


def read_tran(folder: Path):
    """(time, v(rfout), v(eglo)) from gs_tran.txt."""
    data = rf.read_record(Path(folder) / TRAN_FILE, TRAN_HEADER, MAX_STEP, repeats=True)
    return data[:, 0], data[:, 1], data[:, 2]


def edges(t: np.ndarray, glo: np.ndarray, vddd: float):
    """The times at which the driver crosses half of vddd: exactly one rise, then one fall."""
    if not vddd > 0:
        raise rf.ContractError(f"vddd {vddd:g} V is not positive")
    high = glo > 0.5 * vddd
    turns = np.flatnonzero(np.diff(high.astype(int)))
    if high[0] or len(turns) != 2:
        raise rf.ContractError(
            f"GLO's driver must start low and cross {0.5 * vddd:g} V once up and once down, "
            f"but crosses it {len(turns)} times")
    if glo.max() < vddd - 0.1:
        raise rf.ContractError(f"GLO's driver peaks at {glo.max():g} V, under vddd less 0.1 V ({vddd - 0.1:g} V)")

    def crossing(k):
        a, b = glo[k] - 0.5 * vddd, glo[k + 1] - 0.5 * vddd
        return float(t[k] + a / (a - b) * (t[k + 1] - t[k]))

    return crossing(turns[0]), crossing(turns[1])


def transient_figures(folder: Path, vddd: float) -> dict:
    t, out, glo = read_tran(folder)
    try:
        up, down = edges(t, glo, vddd)
    except rf.ContractError as e:
        raise rf.ContractError(f"{TRAN_FILE}: {e}") from None
    try:
        te, env = settle.envelope(t, out, rf.F_CENTER)
        first = te < down - EDGE_GUARD
        settle_up = settle.settle_time(te[first], env[first], up, SETTLE_DB, min_final=MIN_FINAL)
        settle_down = settle.settle_time(te, env, down, SETTLE_DB, min_final=MIN_FINAL)
        high_before = settle.level_db(te, env, up - EDGE_GUARD - BEFORE_UP, up - EDGE_GUARD)
        low = 20 * math.log10(settle.final_value(te[first], env[first], up))
        high_after = 20 * math.log10(settle.final_value(te, env, down))
    except settle.SettleError as e:
        raise rf.ContractError(f"{TRAN_FILE}: {e}") from None
    if abs(high_before - high_after) > RETURN_DB:
        raise rf.ContractError(
            f"{TRAN_FILE}: the high gain's tone reads {high_before:.3f} dBV before GLO rises and "
            f"{high_after:.3f} dBV after it falls, more than {RETURN_DB} dB apart")
    return {
        "settle_up_ns": settle_up * 1e9,
        "settle_down_ns": settle_down * 1e9,
        "settle_ns": max(settle_up, settle_down) * 1e9,
        "step_tran_db": high_after - low,
    }


def figures(folder: Path, env, transient: bool = True) -> dict:
    folder = Path(folder)
    rf.check_log(folder / rf.RUN_LOG)
    (f_high, s_high), _ = _sparams(folder, "high")
    (f_low, s_low), (f_sub, s_sub) = _sparams(folder, "low")
    high = rf.sparam_figures(f_high, s_high)
    low = rf.sparam_figures(f_low, s_low)
    op = read_op(folder)
    if "SIGNOFF_VDDD" in env:
        want = rf._number(env["SIGNOFF_VDDD"], "SIGNOFF_VDDD")
        if abs(op["vddd_v"] - want) > 1e-6 * max(1.0, abs(want)):
            raise rf.ContractError(f"vddd_v = {op['vddd_v']:g} V, but the corner's SIGNOFF_VDDD is {want:g} V")
    if not op["idd_mean"] < 0:
        raise rf.ContractError(
            f"idd_mean = {op['idd_mean']:g} A: vdd must source current, which ngspice reports negative")
    power = rf.power_mw(op["vdd_v"], op["idd_mean"], op["iref_a"])
    result = {
        "step_db": high["s21_db"] - low["s21_db"],
        "s21_high_db": high["s21_db"],
        "s21_low_db": low["s21_db"],
        "s11_max_db": low["s11_max_db"],
        "k_min": low["k_min"],
        "b1_min": low["b1_min"],
        "k_min_sub_ghz": rf.sub_ghz_figures(f_sub, s_sub)["k_min_sub_ghz"],
        "nf_db": _nf_db(folder, "low"),
        "nf_high_db": _nf_db(folder, "high"),
        "power_low_mw": power,
        "bs_b2_mv": op["bs_b2_mv"],
        "vddd_v": op["vddd_v"],
    }
    if transient:
        result.update(transient_figures(folder, op["vddd_v"]))
    for name, value in result.items():
        if not math.isfinite(value):
            raise rf.ContractError(f"{name} is {value}")
    return result


def main(argv=None, environ=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    env = os.environ if environ is None else environ
    if argv not in ([], ["--ac"]):
        print("usage: python3 -m hacvar.gainstep [--ac]", file=sys.stderr)
        return 1
    try:
        if not env.get("SIGNOFF_DIR"):
            raise rf.ContractError("SIGNOFF_DIR is not set")
        folder = Path(env["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise rf.ContractError(f"SIGNOFF_DIR {folder} is not a folder")
        result = figures(folder, env, transient=not argv)
    except rf.ContractError as e:
        print(f"hacvar.gainstep: FAIL: {e}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
