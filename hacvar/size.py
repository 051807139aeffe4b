"""make size: Q1, the bias, JVGS and the match of hacvar from small-signal sweeps of the kit's npn13G2."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from . import spice
from .core import CFIL_SIDE, CMIM_F_PER_M2, core
from .evaluate import IND_Q15, simulate, top
from .netlist import NetlistError, read_cell
from .rf import K_BOLTZMANN, rollett_k

OUT = Path("build/size")

# Fixed choices, each with its reason; the search moves only the matching elements.
DEFAULTS = dict(
    q1_n=4, q1_nx=6,       # Q1: picked in step 1 from CANDIDATES; several instances for mismatch (R12)
    q2_n=2, q2_nx=8,       # Q2: 16 emitters, a quarter of the cascode area it shares with QS; one instance failed NF at slow and K
    qs_n=4, qs_nx=10,      # QS: 2.5 times Q2 (two instances on each side of it); three times put the step at fast over 14 dB
    qref_n=2,              # QREF: two 1-emitter instances (R12); the mirror ratio is Q1's emitters / 2
    jvgs_n=2, jvgs_nx=2,   # JVGS: the least from step 3 (R6)
    jvt_m=1, jvb_m=1,      # JVT, JVB: the kit's 4 kV diodes, one each (their 0.5 A paths, R7)
    rbal=3000.0,           # RBAL: its noise current at B1 stays small against the source seen there
    rb2=1000.0,            # RB2: Q2's base current drops under 30 mV across it (the architecture's headroom); RBS a third
    cb2=0.17e-12,          # CB2: a larger one buys gain at slow with the cascode's regeneration, but from 0.19 pF on K at
                           # fast fell under 1 near 60 GHz with LWS at half its value (notes, gain-step cost)
    rdmp=10.0,             # RDMP: damps Q2's base return above that resonance (K above 1.5 to 60 GHz)
    lw=50e-12,             # LW: the architecture's least estimate of CB2's return (R10)
    lws=50e-12,            # LWS: BS's decoupling return, the same floor
    les=10e-12,            # LES: Q1's emitter strap, in series with LE; the least estimate until the drawing gives one
    rsh=4850.0,            # RSH across LD: loads the output where Q2's base return turns inductive (K at fast)
    rout=1500.0,           # ROUT at RFOUT: loss at the output port below the band, where the coupling meets lossless ports
    rfil=20.0, cfil_units=16,  # RFIL and CFIL (30 um cap_cmim squares): the start of step 6, which keeps or replaces them
    # the search's start: the previous full search's result (RSH above too), so that a re-run settles in
    # two rounds and step 6 keeps the filter without a second match
    cin=600e-15, cout=100e-15, lg=355e-12, le=15e-12, ld=338e-12,
    cex=0.0,               # only the ESD-free reference uses it
    iref=10e-3 * 2 / 24,   # IREF: a twelfth of the cascode branch (R12, Q1's 24 emitters on QREF's 2); about 10 mA in Q1;
                           # written as step 1 computes it, so that --quick searches from the same bits
)
CANDIDATES = [(5, 4), (4, 5), (4, 6), (5, 6)]  # Q1 as instances x Nx: several instances (R12), 20 emitters or more
# so that two 1-emitter QREFs give a mirror of 1:10 at least (the reference a tenth of the branch at most)
IC_TARGET = 10e-3  # Q1's current: gain at slow with QS's junctions on X; about 16.5 mW with the reference
NF_TOLERANCE_DB = 0.05  # candidates within this of the least NFmin at slow count as equal; the fewest emitters wins
RESTARTS = 8  # Nelder-Mead rounds at most, each a fresh simplex from the best point so far
ROUND_EVALUATIONS_PER_SIZE = 40  # runs a round may take for each searched size
COST_TOLERANCE = 0.01  # dB: a round that gains less than this ends the search as converged
SEARCHED = ("lg", "le", "ld", "cout", "cin", "rsh")
# Bounds of the search. CIN's upper bound is also the CIN that JVGS is sized against (its displacement
# current in the negative pulse grows with it); left free, the search drove CIN to hundreds of pF.
# CEX's lower bound is the smallest cap_cmim that cmim_side draws (5 um square). LE's lower bound keeps the
# degeneration that holds Q1 third-order: at the bound of 5 pH the intercept fell from -1.3 to about -10 dBm at tt
# and the model bench's two tone powers read intercepts up to 3.5 dB apart (notes, model two-tone power). COUT's
# lower bound keeps C2's impedance down: at 50 fF the search matched into a C2 that swung 0.32 V a tone at -30 dBm
# at fast, and two tones took Q2 into saturation (notes, output swing). RSH's upper bound is the longest rppd of 1 um width
# that its slot in the drawing holds (19 um).
BOUNDS = dict(lg=(100e-12, 1.5e-9), le=(15e-12, 200e-12), ld=(50e-12, 1e-9), cout=(100e-15, 1e-12), cin=(100e-15, 600e-15),
              rsh=(300.0, 5e3), cex=(37.5e-15, 500e-15), cb2=(100e-15, 2e-12), rdmp=(1.0, 100.0))
TARGETS = dict(s21_db=16.0, s11_db=-12.0, k_min=1.5)  # the architecture's tt targets
# Corner targets on the schematic with its wire loads, with room for the drawing: the architecture's
# corner budget (S21 13 dB, K 1.2) plus margin, and the stretch S11 at slow
CORNER_TARGETS = dict(slow=dict(s21_db=13.5, s11_db=-10.0), fast=dict(k_min=1.3))
VBE_MAX, IC_MAX_PER_EMITTER = 0.96, 3e-3              # the npn13G2 model's valid range (R9)
VCE_MIN = 0.4                                          # the same range's least VCE
# Step 6, the supply filter, tried in this order: the least CFIL first (its area), then the least RFIL
# (its drop comes out of Q2's VCE). Each pair is judged through LSUP of 0.1, 1 and 3 nH at every corner.
CFIL_UNITS = (8, 12, 16, 20)                          # about 11, 16, 22 and 27 pF
RFIL_OHMS = (5.0, 10.0, 15.0, 20.0)
LSUP_CASES = (0.1e-9, 1e-9, 3e-9)
FILTER_TARGETS = dict(k_sub=1.5, vce_margin=0.2)      # K from 0.1 to 1 GHz; Q2's VCE above VCE_MIN by this much
CLAMP = Path("build/netlist/esd_clamp.spice")          # the clamp's schematic (make netlist): VDD's RF ground


def _folder(*parts):
    path = OUT.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path


# ---- 1. the device sweep -------------------------------------------------------------------

def device_deck(header, n, nx, ic, vce=0.65):
    """One npn13G2 group (n instances of Nx) fed by an emitter current; h21 and noise at 24 GHz."""
    devices = "\n".join(f"XQN{i} cn bn en 0 npn13G2 Nx={nx}\nXQF{i} cf bf ef 0 npn13G2 Nx={nx}" for i in range(n))
    return f"""* npn13G2 sweep point
{header}
{devices}
* the noise copy: source R (noiseless) and X in series, base choke, emitter current and bypass
Vsrc s 0 dc 0 ac 1
Rsrc s s1 50 noisy=0
Lsrc s1 s2 0.2n
Csrc s2 bn 0.3p
Lch bn 0 1
Ien en vneg {ic:.6g}
Vneg vneg 0 -3
Cen en 0 1
Rcn cn cx 1 noisy=0
Vcn cx 0 dc {vce - 0.85:.4g}
* the h21 copy: base driven by a voltage, collector held
Vbf bf 0 dc 0 ac 1
Ief ef vneg {ic:.6g}
Cef ef 0 1
Vcf cf 0 dc {vce - 0.85:.4g}
.control
op
let vbe = -v(en)
let vce = v(cn) - v(en)
print vbe vce
ac lin 1 24e9 24e9
let h21 = abs(i(vcf) / i(vbf))
print h21
let k = 0
foreach r 25 50 100
  foreach l 0.1n 0.2n 0.4n 0.7n
    alter rsrc = $r
    alter lsrc = $l
    noise v(cn) vsrc lin 1 24e9 24e9
    print inoise_spectrum
  end
end
.endc
"""


def noise_parameters(points):
    """Fmin, Rn and Yopt from F at several source admittances: F Gs = a Gs + b |Ys|^2 + c Bs + d, linear."""
    rows, rhs = [], []
    for ys, f in points:
        rows.append([ys.real, abs(ys) ** 2, ys.imag, 1.0])
        rhs.append(f * ys.real)
    (a, b, c, d), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    rn, bopt = b, -c / (2 * b)
    gopt = math.sqrt(max(d / rn - bopt ** 2, 0.0))
    fmin = a + 2 * rn * gopt
    return fmin, rn, complex(gopt, bopt)


def device_point(name, n, nx, ic):
    folder = _folder("sweep", f"{name}_{n}x{nx}_{ic * 1e3:.2f}mA")
    log = spice.run(device_deck(spice.header(name), n, nx, ic), folder, "point")
    values = spice.printed(log)
    noise = [float(x) for x in __import__("re").findall(r"(?m)^inoise_spectrum\s*=\s*(\S+)", log)]
    if len(noise) != 12:
        raise spice.SimulationError(f"{folder}: {len(noise)} noise points, not 12")
    w, points = 2 * math.pi * 24e9, []
    for (r, l), vn in zip([(r, l) for r in (25, 50, 100) for l in (0.1e-9, 0.2e-9, 0.4e-9, 0.7e-9)], noise):
        zs = complex(r, w * l - 1 / (w * 0.3e-12))
        points.append((1 / zs, 1 + vn ** 2 / (4 * K_BOLTZMANN * 290 * r)))
    fmin, rn, yopt = noise_parameters(points)
    gamma = (1 / 50 - yopt) / (1 / 50 + yopt)
    return dict(corner=name, instances=n, nx=nx, emitters=n * nx, ic_ma=ic * 1e3, ic_per_emitter_ma=ic * 1e3 / (n * nx),
                vbe=values["vbe"], ft_ghz=values["h21"] * 24, nfmin_db=10 * math.log10(max(fmin, 1.0)), rn_ohm=rn,
                gamma_opt_mag=abs(gamma), gamma_opt_deg=math.degrees(np.angle(gamma)), zopt=str(np.round(1 / yopt, 1)))


def device_sweep(ic):
    rows = []
    for n, nx in CANDIDATES:
        for name in ("tt", "slow", "cold"):
            rows.append(device_point(name, n, nx, ic))
    return rows


def pick_q1(rows):
    """Of the candidates whose VBE at cold and current per emitter stay in range, the fewest emitters (then the
    most instances) among those within NF_TOLERANCE_DB of the least NFmin at slow: less capacitance, more gain."""
    fit = {}
    for n, nx in CANDIDATES:
        at = {row["corner"]: row for row in rows if (row["instances"], row["nx"]) == (n, nx)}
        if at["cold"]["vbe"] <= VBE_MAX - 0.03 and at["tt"]["ic_per_emitter_ma"] * 1e-3 <= IC_MAX_PER_EMITTER:
            fit[(n, nx)] = at["slow"]["nfmin_db"]
    if not fit:
        raise spice.SimulationError("no Q1 candidate stays inside the model's valid range at cold")
    least = min(fit.values())
    return min((key for key, nf in fit.items() if nf <= least + NF_TOLERANCE_DB), key=lambda key: (key[0] * key[1], -key[0]))


# ---- 2. the input diodes' shunt ------------------------------------------------------------

def diode_shunt(s, name="tt"):
    deck = f"""* JVT and JVB at their bias: RFIN at 0 V, VDD at the corner's supply
{spice.header(name)}
Vdd vdd 0 dc {spice.corner(name)['vdd']}
Vp pad 0 dc 0 ac 1
XJVT vdd pad 0 diodevdd_4kv m={s['jvt_m']}
XJVB vdd pad 0 diodevss_4kv m={s['jvb_m']}
.control
ac lin 1 24e9 24e9
let cshunt = -imag(i(vp)) / (2 * pi * 24e9)
let gshunt = -real(i(vp))
print cshunt gshunt
.endc
"""
    values = spice.printed(spice.run(deck, _folder("diodes"), name))
    return values["cshunt"], values["gshunt"]


# ---- 3. the least JVGS from a reduced NS pulse -----------------------------------------------

def jvgs_pulse(s, n, nx, name="cold"):
    """The NS pulse into RFIN through JVB, LG and CIN with JVGS across Q1; peak JVGS current and reverse VBE."""
    from .core import cmim_side
    side = cmim_side(s["cin"])
    devices = "Vj e1 ej 0\n" + "\n".join(f"XJ{i} ej ej b1 0 npn13G2 Nx={nx}" for i in range(n))
    q1 = "\n".join(f"XQ1{i} x b1 e1 0 npn13G2 Nx={s['q1_nx']}" for i in range(s["q1_n"]))
    deck = f"""* reduced NS pulse: JVB, LG, CIN, JVGS and Q1, unpowered
{spice.header(name)}
.include {Path(__file__).resolve().parent.parent / 'spice' / 'ind_q15.spice'}
Ip 0 rfin pwl(0 0 0.2n -0.5 1.2n -0.5 1.4n 0)
XJVB vdd rfin 0 diodevss_4kv m={s['jvb_m']}
XJVT vdd rfin 0 diodevdd_4kv m={s['jvt_m']}
Rvdd vdd 0 1e9
xlg rfin g ind_q15 L={s['lg']:.6g}
XCIN g b1 cap_cmim w={side:.4g} l={side:.4g} m=1
{devices}
{q1}
Rx x 0 1e9
xle e1 0 ind_q15 L={s['le']:.6g}
Rbal b1 0 {s['rbal']}
.option method=gear reltol=1e-4
.control
tran 1p 5n
let vrev = v(e1) - v(b1)
meas tran vbe_rev max vrev
let ijv = abs(i(vj))
meas tran ij_peak max ijv
.endc
"""
    log = spice.run(deck, _folder("jvgs"), f"{name}_{n}x{nx}")
    values = spice.printed(log)
    return values["vbe_rev"], values["ij_peak"] / (n * nx)


def least_jvgs(s):
    """The fewest JVGS emitters (two instances and up) that hold Q1's reverse VBE at cold under 1.2 V and 3 mA per emitter."""
    tried = []
    for n, nx in ((2, 1), (2, 2), (2, 3), (2, 4), (3, 4), (4, 4)):
        vrev, per_emitter = jvgs_pulse(s, n, nx)
        tried.append(dict(instances=n, nx=nx, vbe_rev_cold=vrev, peak_ma_per_emitter=per_emitter * 1e3))
        if vrev < 1.2 and per_emitter < IC_MAX_PER_EMITTER:
            return n, nx, tried
    raise spice.SimulationError(f"no JVGS in the list holds Q1's reverse VBE under 1.2 V at cold: {tried}")


# ---- 4. and 5. the match ---------------------------------------------------------------------

def figures(result):
    f, S = result["f"], result["S"]
    band = (f >= 23e9 - 1) & (f <= 25e9 + 1)
    delta = S[:, 0, 0] * S[:, 1, 1] - S[:, 0, 1] * S[:, 1, 0]
    k = (1 - abs(S[:, 0, 0]) ** 2 - abs(S[:, 1, 1]) ** 2 + abs(delta) ** 2) / (2 * abs(S[:, 0, 1] * S[:, 1, 0]))
    i24 = int(np.argmin(abs(f - 24e9)))
    out = dict(nf_db=result["nf_db"], s21_db=20 * math.log10(abs(S[i24, 1, 0])),
               s11_db=float(20 * np.log10(abs(S[band, 0, 0])).max()), k_min=float(k.min()), idd_ma=result["idd"] * 1e3,
               q2_vce=result["vc2"] - result["vx"])
    if "S_sub" in result:
        out["k_sub"] = float(rollett_k(result["S_sub"]).min())
    return out


def cost(fig, at=None):
    """NF at tt in dB, plus a penalty for each target missed at tt and, where given, at the corners."""
    total = (fig["nf_db"] + 2 * max(0, fig["s11_db"] - TARGETS["s11_db"]) + max(0, TARGETS["s21_db"] - fig["s21_db"])
             + 10 * max(0, TARGETS["k_min"] - fig["k_min"]))
    for name, corner_fig in (at or {}).items():
        target = CORNER_TARGETS[name]
        total += 5 * max(0, target.get("s21_db", -99) - corner_fig["s21_db"])
        total += 1 * max(0, corner_fig["s11_db"] - target.get("s11_db", 99))
        total += 10 * max(0, target.get("k_min", -99) - corner_fig["k_min"])
    return total


def match(s, header, vdd, folder, esd=True, evaluations=600, build=None, corners=(), restarts=RESTARTS, floor=None):
    """Nelder-Mead over the logarithms of the searched sizes, within BOUNDS, for the least cost, bounded by count.

    build(t) gives the circuit text of sizes t (default: this module's core and level above).
    Each trial also runs at the named corners (in parallel, one thread each) against CORNER_TARGETS.
    floor (S21 at least, S11 at most, in dB) adds a steep cost below S21 or above S11 at tt.
    The search runs in rounds, each a fresh simplex from the best point so far with at most
    ROUND_EVALUATIONS_PER_SIZE runs for each searched size. It has converged when a round after
    the first lowers the cost by less than COST_TOLERANCE: a restarted simplex finds nothing
    better. Returns the best sizes, their figures, and how the search ended."""
    # The reference has the product's knobs, a CEX in JVGS's place, and CB2 and RDMP: without the diodes'
    # lossy shunt K at tt is harder to hold, and with either RSH or the base network fixed the
    # reference gave up gain for K (S21 8.5 and 11.8 dB).
    keys = list(SEARCHED) + ([] if esd else ["cex", "cb2", "rdmp"])
    start = dict(s)
    if not esd and start["cex"] <= 0:
        start["cex"] = 40e-15
    clamp = clamp_cell() if build is None and esd else ""
    build = build or (lambda t: core(t, esd=esd) + clamp + IND_Q15.read_text() + top(t, clamp=esd))
    x0 = np.log([start[k] for k in keys])
    box = [tuple(np.log(BOUNDS[k])) for k in keys]
    seen = {}

    def trial(x):
        t = dict(start, **{k: min(max(float(math.exp(v)), BOUNDS[k][0]), BOUNDS[k][1]) for k, v in zip(keys, x)})
        key = tuple(np.round(x, 5))
        if key not in seen:
            circuit = build(t)
            runs = [(header, vdd, Path(folder))] + [(spice.header(c), spice.corner(c)["vdd"], Path(folder, c)) for c in corners]
            with ThreadPoolExecutor(len(runs)) as pool:
                done = list(pool.map(lambda r: figures(simulate(circuit, t["iref"], *r, f1=1e9, f2=60e9, points=60)), runs))
            fig, at = done[0], dict(zip(corners, done[1:]))
            total = cost(fig, at)
            if floor:
                total += 10 * (max(0, floor["s21_db"] - fig["s21_db"]) + max(0, fig["s11_db"] - floor["s11_db"]))
            seen[key] = (total, dict(fig, corners=at), t)
        return seen[key][0]

    def best():
        return min(seen.values(), key=lambda item: item[0])

    rounds, converged, gains = 0, False, []
    while rounds < restarts and len(seen) < evaluations:
        before = best()[0] if seen else math.inf
        x = x0 if not seen else np.log([best()[2][k] for k in keys])
        full = ROUND_EVALUATIONS_PER_SIZE * len(keys)
        budget = min(full, evaluations - len(seen))
        # bounds on the simplex itself: a cost merely clipped at a bound is flat beyond it, and there
        # the simplex stalled (the reference's CEX sat at its bound with S21 5 dB short)
        result = minimize(trial, np.clip(x, *zip(*box)), method="Nelder-Mead", bounds=box,
                          options=dict(maxfev=budget, xatol=0.02, fatol=COST_TOLERANCE, adaptive=True))
        rounds += 1
        gains.append(before - best()[0])
        # a round that the bound on runs cut short (it used a budget below a round's) proves
        # nothing about convergence; one that ended on its own tolerances, or had a whole
        # round's budget, does
        whole = budget == full or result.nfev < budget
        if rounds > 1 and whole and gains[-1] < COST_TOLERANCE:
            converged = True
            break
    message = (f"round {rounds} lowered the cost by {gains[-1]:.4f} dB" if converged else
               f"stopped after {rounds} rounds and {len(seen)} runs; the rounds lowered the cost by "
               + ", ".join(f"{g:.4f}" for g in gains) + " dB")
    return best()[2], best()[1], dict(converged=converged, evaluations=len(seen), rounds=rounds, message=message)


# ---- 6. the supply filter -------------------------------------------------------------------

def clamp_cell():
    """esd_clamp from its schematic's netlist, which the sizing's macro holds beside the core."""
    try:
        return read_cell(CLAMP, "esd_clamp")
    except NetlistError as error:
        raise spice.SimulationError(f"{error} (run make netlist)") from None


def filter_runs(s, folder):
    """Figures of the sizes s at every corner and every LSUP_CASES, with the sub-GHz sweep (eight threads)."""
    circuit = core(s) + clamp_cell() + IND_Q15.read_text() + top(s)
    runs = [(name, lsup) for name in spice.CORNERS for lsup in LSUP_CASES]

    def one(run):
        name, lsup = run
        where = Path(folder, f"{name}_lsup{lsup * 1e9:g}n")
        return figures(simulate(circuit, s["iref"], spice.header(name), spice.corner(name)["vdd"], where,
                                f1=1e9, f2=60e9, points=60, sub_ghz=True, lsup=lsup))

    with ThreadPoolExecutor(8) as pool:
        return dict(zip(runs, pool.map(one, runs)))


def filter_misses(runs):
    """What the supply filter misses: K from 0.1 GHz and Q2's headroom (the match holds the corner targets)."""
    misses = []
    for (name, lsup), fig in runs.items():
        if fig["k_sub"] < FILTER_TARGETS["k_sub"]:
            misses.append(f"{name} LSUP {lsup * 1e9:g} nH: K from 0.1 GHz {fig['k_sub']:.2f}")
        if fig["q2_vce"] < VCE_MIN + FILTER_TARGETS["vce_margin"]:
            misses.append(f"{name} LSUP {lsup * 1e9:g} nH: Q2's VCE {fig['q2_vce']:.3f} V")
    return misses


def supply_filter(s, folder):
    """The least CFIL, then the least RFIL, that hold every target of filter_misses, and every pair tried."""
    tried = []
    for units in CFIL_UNITS:
        for ohms in RFIL_OHMS:
            t = dict(s, cfil_units=units, rfil=ohms)
            runs = filter_runs(t, Path(folder, f"cfil{units}_rfil{ohms:g}"))
            misses = filter_misses(runs)
            worst = min(fig["k_sub"] for fig in runs.values())
            tried.append(dict(cfil_units=units, rfil=ohms, k_sub_least=worst, misses=misses))
            if not misses:
                return units, ohms, runs, tried
    raise spice.SimulationError("no supply filter in the lists holds its targets: "
                                + "; ".join(f"{t['cfil_units']} x {t['rfil']:g} ohm: {t['misses'][0]}" for t in tried))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reference", action="store_true", help="size the ESD-free reference too")
    parser.add_argument("--quick", action="store_true", help="skip the device sweep and the JVGS pulses (for re-matching)")
    args = parser.parse_args(argv)
    s, table, report = dict(DEFAULTS), [], {}
    if not args.quick:
        rows = device_sweep(ic=IC_TARGET)
        report["device_sweep"] = rows
        s["q1_n"], s["q1_nx"] = pick_q1(rows)
        s["iref"] = IC_TARGET * s["qref_n"] / (s["q1_n"] * s["q1_nx"])
        table.append("Q1 candidates at %.1f mA (24 GHz):" % (IC_TARGET * 1e3))
        table.append(f"{'corner':6} {'Q1':6} {'mA/e':>5} {'VBE':>6} {'fT GHz':>7} {'NFmin':>6} {'Rn':>6} {'|Gopt|':>6} {'angle':>6}")
        for r in rows:
            table.append(f"{r['corner']:6} {r['instances']}x{r['nx']:<4} {r['ic_per_emitter_ma']:5.2f} {r['vbe']:6.3f} {r['ft_ghz']:7.0f} "
                         f"{r['nfmin_db']:6.2f} {r['rn_ohm']:6.1f} {r['gamma_opt_mag']:6.2f} {r['gamma_opt_deg']:6.0f}")
        table.append(f"picked Q1 = {s['q1_n']} x npn13G2 Nx={s['q1_nx']}; IREF = {s['iref'] * 1e3:.3f} mA")
        cshunt, gshunt = diode_shunt(s)
        report["diode_shunt"] = dict(c_ff=cshunt * 1e15, g_ms=gshunt * 1e3)
        table.append(f"JVT + JVB at RFIN (tt, 24 GHz): {cshunt * 1e15:.1f} fF, {gshunt * 1e3:.3f} mS")
        s["jvgs_n"], s["jvgs_nx"], tried = least_jvgs(dict(s, cin=BOUNDS["cin"][1]))
        report["jvgs_pulses"] = tried
        table.append(f"least JVGS = {s['jvgs_n']} x Nx={s['jvgs_nx']}; NS at cold: " + ", ".join(
            f"{t['instances']}x{t['nx']}: {t['vbe_rev_cold']:.3f} V, {t['peak_ma_per_emitter']:.2f} mA/e" for t in tried))
    tt = spice.corner("tt")
    s, fig, how = match(s, spice.header("tt"), tt["vdd"], _folder("match"), corners=tuple(CORNER_TARGETS),
                        evaluations=3 * ROUND_EVALUATIONS_PER_SIZE * len(SEARCHED))
    units, ohms, runs, tried = supply_filter(s, _folder("filter"))
    if (units, ohms) != (s["cfil_units"], s["rfil"]):
        # the match ran with another filter: match again from its result with the filter chosen, and check the filter
        s, fig, how = match(dict(s, cfil_units=units, rfil=ohms), spice.header("tt"), tt["vdd"], _folder("match_again"),
                            corners=tuple(CORNER_TARGETS), evaluations=3 * ROUND_EVALUATIONS_PER_SIZE * len(SEARCHED))
        runs = filter_runs(s, _folder("filter", "check"))
        misses = filter_misses(runs)
        if misses:
            raise spice.SimulationError(f"the supply filter misses after the second match: {misses[0]}")
    report["filter"] = dict(tried=tried, runs={f"{name}_lsup{lsup * 1e9:g}n": f for (name, lsup), f in runs.items()})
    report["product"] = dict(sizes=s, tt=fig, search=how)
    slow = fig["corners"]["slow"]
    report["product"]["slow"] = slow
    table.append("match: " + ", ".join(f"{k} = {s[k] * 1e12:.4g} p" for k in SEARCHED if k != "rsh") + f", rsh = {s['rsh']:.0f} ohm")
    table.append("corners: " + "; ".join(f"{name} S21 {c['s21_db']:.2f} dB, S11 {c['s11_db']:.1f} dB, K {c['k_min']:.2f}, NF {c['nf_db']:.2f} dB"
                                        for name, c in fig["corners"].items()))
    table.append(f"supply filter: CFIL {s['cfil_units']} x {CFIL_SIDE * 1e6:g} um squares (about "
                 f"{s['cfil_units'] * CFIL_SIDE ** 2 * CMIM_F_PER_M2 * 1e12:.1f} pF), RFIL {s['rfil']:g} ohm; least K from 0.1 GHz "
                 f"{min(f['k_sub'] for f in runs.values()):.2f} over every corner and LSUP of "
                 + ", ".join(f"{lsup * 1e9:g}" for lsup in LSUP_CASES) + " nH; least Q2 VCE "
                 f"{min(f['q2_vce'] for f in runs.values()):.3f} V ({len(tried)} pairs tried)")
    table.append(f"NF estimate: tt {fig['nf_db']:.2f} dB, slow {slow['nf_db']:.2f} dB; tt S21 {fig['s21_db']:.2f} dB, "
                 f"S11 {fig['s11_db']:.1f} dB, K {fig['k_min']:.2f}, Idd {fig['idd_ma']:.2f} mA ({how['evaluations']} runs)")
    if args.reference:
        ref, rfig, rhow = match(dict(s), spice.header("tt"), tt["vdd"], _folder("reference"), esd=False)
        report["reference"] = dict(sizes=ref, tt=rfig, search=rhow)
        table.append(f"ESD-free reference: NF {rfig['nf_db']:.2f} dB, S21 {rfig['s21_db']:.2f} dB, S11 {rfig['s11_db']:.1f} dB, "
                     f"CEX {ref['cex'] * 1e15:.1f} fF")
    (OUT / "sizes.json").write_text(json.dumps(report, indent=1, default=float))
    (OUT / "table.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"nf_estimate_tt_db = {fig['nf_db']:.4f}")
    print(f"nf_estimate_slow_db = {slow['nf_db']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"make size: {error}", file=sys.stderr)
        sys.exit(1)
