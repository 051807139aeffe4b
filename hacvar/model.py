"""The model command bench: fit the Verilog-A two-port to the transistors at one corner, then simulate both.

At the corner that signoff gives, the transistors ($SIGNOFF_NETLIST: the extracted core and the clamp's
schematic, under the product's levels above) run an AC bench over 19 to 29 GHz with the input noise at
24 GHz in each gain state, and a two-tone transient at two powers in the high gain. In each state the full
Y matrix (from the whole S matrix) is vector-fitted together with Q1's transfers, which carry the cubic (a
third AC run drives a current beside Q1's collector current); the noise current is sized from NF, and k3
from the intercept. The compiled model then runs in the same AC benches in both states and in the two-tone
bench; s21_diff_db and s21_diff_low_db are the model's simulated S21 at 24 GHz minus the transistors', and
iip3_dbm the model's simulated intercept. Last, GLO steps up and down under a tone on the transistors, and
each edge's lag is fitted so that the model settles as they do. Any failed simulation, fit or check exits
non-zero.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import rf, settle, spice, twotone, vfit
from .evaluate import IND_Q15, SUPPLY
from .penalty import level_above, product_top

ROOT = Path(__file__).resolve().parent.parent
INNER = ("h1", "h2", "t1", "t2")  # Q1's transfers, as named on the model card
VA = ROOT / "model" / "hacvar.va"
OSDI = ROOT / "build" / "model" / "hacvar.osdi"

F0 = 24e9
# 20 to 28 GHz and the two-tone products about its edges (19.4 and 28.6 GHz); 100 MHz apart, 24 GHz among them
FIT_BAND = (19e9, 29e9, 101)
PAIRS = 3  # pole pairs shared by every transfer: with two they missed by up to 1% (tt), with three by 0.03%
FIT_TOLERANCE = 0.01  # worst error of an entry over the band, against that entry's largest value
# two tones 400 MHz apart about 24 GHz; a 5 ns window holds two beats, after 1 ns for the tuned
# networks to settle (the bias holds: the operating point is solved first)
F1, F2 = 23.8e9, 24.2e9
T_SETTLE, T_STOP, T_STEP = 1e-9, 6e-9, 0.5e-12
# Per tone, available: IM3 some 55 dB down at -30 dBm, and -35 dBm checks that it falls 3 dB for each dB. With the
# gain step's sizes the products were 2.5 dB off third-order between -25 and -30 dBm at tt; under -35 dBm they
# sink to where reltol moves them by 1 dB (notes).
PIN_DBM, PIN_CHECK_DBM = -30.0, -35.0
SLOPE_TOLERANCE_DB = 1.0  # the intercepts read at the two powers may differ by this much
# the model's simulated intercept is trimmed to the transistors' within this, in at most this many two-tone runs
IIP3_MATCH_DB, MODEL_TONE_RUNS = 0.1, 4
# with ngspice's default reltol of 1e-3 the -30 dBm products read up to 10 dB off; 1e-5 agrees with 1e-6
TRAN_OPTIONS = ".option reltol=1e-5"
# GLO's step: a -40 dBm tone and GLO from vddd through 1 kohm with 100 ps edges, as the gainstep bench applies them
STEP_DBM, GLO_EDGE = -40.0, 100e-12
# 25 ns after each edge, so that a settling up to 20 ns still leaves the final fifth for the final value; 1.5 ps
# steps read the settle times of 1 ps steps within 3 ps (slow, the schematic)
STEP_TIMES = dict(up=1e-9, down=26e-9, stop=51e-9, step=1.5e-12)
# Each edge's lag: a first-order lag brings a 12 dB step within 0.5 dB in 3.9 tau when the gain falls (GLO up)
# and 2.6 tau when it rises (the design review, G2); these only start the fit
LAG_PERIODS = dict(up=3.9, down=2.6)
LAG_RUNS, LAG_MATCH, LAG_FLOOR = 4, 0.05e-9, 1e-12
BLEND_STEPS = 21  # values of g, from 0 to 1, at which the blended two-port's stability is checked
NODESETS = (ROOT / "spice" / "nodesets.spice").read_text()
TRANSISTORS_DUT = "xdut rfin rfout vdd 0 iref glo hacvar"
MODEL_DUT = "ndut rfin rfout vdd 0 iref glo hacvar_fit"
MODEL_NAME = "hacvar_fit"
# Q1 in the transistors' netlist, as the levels above name its nodes: its base-emitter voltage, and a
# current source beside its collector current for the third AC run
Q1_VBE = "v(xdut.xlna.xcore.b1) - v(xdut.xlna.e1)"
Q1_SOURCE = "iq1 xdut.xlna.xcore.x xdut.xlna.e1 dc 0 ac 0"


class ModelError(RuntimeError):
    """A fit or a check of the model bench failed."""


# the benches: one text for the transistors and for the model, which differ in the device under test

def glo_source(glo):
    """GLO held at glo volts through 1 kohm, as a core-logic driver would hold it (0: the high gain)."""
    return f"Vglo eglo 0 dc {glo:.6g}\nRglo eglo glo 1k"


def ac_deck(header, circuit, dut, vdd, iref, extra="", inner=False, band=FIT_BAND, glo=0.0):
    """Both ports driven in turn over the fit band, and the input-referred noise at 24 GHz, with GLO at glo.

    With inner, the port-driven runs also write Q1's base-emitter voltage, and a third run drives a current
    beside Q1's collector current with both ports on 50 ohm.
    """
    lo, hi, points = band
    keep = [f"let vbe = {Q1_VBE}\nwrdata vbe_{run}.txt vbe" if inner else "" for run in ("port1", "port2")]
    third = f"""alter vp2 acmag=0
alter iq1 acmag=1
ac lin {points} {lo:.6g} {hi:.6g}
wrdata q1_source.txt v(rfin) v(rfout)
alter iq1 acmag=0""" if inner else "alter vp2 acmag=0"
    return f"""* hacvar model bench: AC from {lo:.3g} to {hi:.3g} Hz and noise at 24 GHz
{header}
{circuit}
{SUPPLY.read_text()}Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref:.6g}
vp1 ep1 0 dc 0 ac 1
rp1 ep1 rfin 50 noisy=0
vp2 ep2 0 dc 0 ac 0
rp2 ep2 rfout 50 noisy=0
{glo_source(glo)}
{dut}
{Q1_SOURCE if inner else ""}
{extra}
.control
set wr_singlescale
set wr_vecnames
op
let idd_a = -i(vdd)
let viref_v = v(iref)
print idd_a viref_v
ac lin {points} {lo:.6g} {hi:.6g}
wrdata sp_port1.txt v(rfin) v(rfout)
{keep[0]}
alter vp1 acmag=0
alter vp2 acmag=1
ac lin {points} {lo:.6g} {hi:.6g}
wrdata sp_port2.txt v(rfin) v(rfout)
{keep[1]}
{third}
alter vp1 acmag=1
noise v(rfout) vp1 lin 1 {F0:.6g} {F0:.6g}
print inoise_spectrum
.endc
"""


def tone_deck(header, circuit, dut, vdd, iref, pin_dbm, extra="", tones=(F1, F2), t_stop=T_STOP, t_step=T_STEP):
    """Tones of pin_dbm each (available) at the frequencies tones, in series in one 50 ohm source, into a 50 ohm
    load, in the high gain."""
    emf = twotone.emf_for(pin_dbm)
    nodes = ["ep1"] + [f"em{k}" for k in range(1, len(tones))] + ["0"]
    sources = "\n".join(f"vt{k + 1} {nodes[k]} {nodes[k + 1]} dc 0 sin(0 {emf:.9g} {f:.9g})" for k, f in enumerate(tones))
    return f"""* hacvar: {len(tones)} tone(s) of {pin_dbm:g} dBm each at {", ".join(f"{f:.6g}" for f in tones)} Hz
{header}
{circuit}
{SUPPLY.read_text()}Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref:.6g}
{sources}
rp1 ep1 rfin 50
rp2 rfout 0 50
{glo_source(0.0)}
{dut}
{extra}
{TRAN_OPTIONS}
.control
set wr_singlescale
set wr_vecnames
tran {t_step:.6g} {t_stop:.6g} 0 {t_step:.6g}
wrdata tones.txt v(rfin) v(rfout)
.endc
"""


def step_deck(header, circuit, dut, vdd, iref, vddd, extra="", times=None):
    """A tone of STEP_DBM (available) at 24 GHz from 50 ohm into a 50 ohm load, while GLO steps from 0 to vddd
    and back through 1 kohm with GLO_EDGE edges, their midpoints at the times' up and down."""
    times = times or STEP_TIMES
    up, down, stop, step = times["up"], times["down"], times["stop"], times["step"]
    emf = twotone.emf_for(STEP_DBM)
    start = up - GLO_EDGE / 2
    return f"""* hacvar: GLO up at {up:.6g} s and down at {down:.6g} s under a {STEP_DBM:g} dBm tone at {F0:.6g} Hz
{header}
{circuit}
{SUPPLY.read_text()}Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref:.6g}
vt1 ep1 0 dc 0 sin(0 {emf:.9g} {F0:.9g})
rp1 ep1 rfin 50
rp2 rfout 0 50
Vglo eglo 0 dc 0 pulse(0 {vddd:.6g} {start:.6g} {GLO_EDGE:.6g} {GLO_EDGE:.6g} {down - up - GLO_EDGE:.6g} 1)
Rglo eglo glo 1k
{dut}
{extra}
.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata step.txt v(rfout) v(glo)
.endc
"""


def osdi_control(osdi):
    return f".control\npre_osdi {osdi}\n.endc\n"


def model_card(params, name=MODEL_NAME):
    """A .model line for the compiled module (no parentheses: ngspice then drops the first parameter)."""
    words = [f"+ {key}={value:.12g}" for key, value in params.items()]
    return "\n".join([f".model {name} hacvar"] + words) + "\n"


def transistors_circuit(netlist):
    """The macro as the product's levels above build it, on the given cells (core and clamp)."""
    return netlist + IND_Q15.read_text() + product_top()


# running and reading

def without_nodesets(extra):
    """extra less its .nodeset lines and their continuations (rshunt and the rest stay)."""
    kept, skipping = [], False
    for line in extra.splitlines():
        if line.lower().startswith(".nodeset"):
            skipping = True
            continue
        if skipping and line.startswith(("+", "*")):
            continue
        skipping = False
        kept.append(line)
    return "\n".join(kept) + "\n"


def run_deck(make, extra, folder, name):
    """Run make(extra); when its operating point fails, once more with Newton started from zero. On
    some sizes the nodesets' start failed in one deck while the same circuit's other decks converged
    (notes, sizing operating point)."""
    try:
        return spice.run(make(extra), folder, name)
    except spice.SimulationError as error:
        if ".nodeset" not in extra.lower() or ("operating point" not in str(error) and "timestep too small" not in str(error)):
            raise
        return spice.run(make(without_nodesets(extra)), folder, name)


def run_ac(folder, header, circuit, dut, vdd, iref, extra="", inner=False, band=FIT_BAND, glo=0.0):
    """{f, S, nf_db, idd_a, viref_v} of one AC bench run over band with GLO at glo; with inner, Q1's transfers
    too (inner_transfers)."""
    log = run_deck(lambda e: ac_deck(header, circuit, dut, vdd, iref, e, inner, band, glo), extra, folder, "ac")
    values = spice.printed(log)
    for name in ("inoise_spectrum", "idd_a", "viref_v"):
        if name not in values or not math.isfinite(values[name]):
            raise ModelError(f"{folder}: the AC bench printed no {name}")
    f, va = rf.read_wrdata(Path(folder) / "sp_port1.txt", rf.SP_VECTORS, complex_=True)
    f2, vb = rf.read_wrdata(Path(folder) / "sp_port2.txt", rf.SP_VECTORS, complex_=True)
    if len(f) != band[2] or np.any(f != f2):
        raise ModelError(f"{folder}: the AC bench wrote {len(f)} and {len(f2)} points, not {band[2]}")
    S = rf.sparams_from_ports(va, vb)
    nf = float(10 * math.log10(rf.noise_factor(values["inoise_spectrum"])))
    result = dict(f=f, S=S, nf_db=nf, idd_a=values["idd_a"], viref_v=values["viref_v"])
    if inner:
        runs = [rf.read_wrdata(Path(folder) / name, ("vbe",), complex_=True) for name in ("vbe_port1.txt", "vbe_port2.txt")]
        fc, vc = rf.read_wrdata(Path(folder) / "q1_source.txt", rf.SP_VECTORS, complex_=True)
        if any(np.any(fr != f) for fr, _ in runs) or np.any(fc != f):
            raise ModelError(f"{folder}: the runs inside Q1 are not on the S-parameters' frequencies")
        result["inner"] = inner_transfers(vfit.s_to_y(S), va, vb, runs[0][1]["vbe"], runs[1][1]["vbe"], vc)
    return result


def inner_transfers(Y, va, vb, xa, xb, vc, r=rf.R0):
    """H1, H2, T1 and T2 (points, 4) with both ports shorted, from the three AC runs.

    Q1's base-emitter voltage is x = H1 v1 + H2 v2 when nothing but the ports drives it, and with a current i
    beside Q1's collector current the currents into the ports are Ik = Yk1 v1 + Yk2 v2 + Tk i. The port-driven
    runs (a, b) read x and give H1 and H2; the third (i = 1, both ports on r and undriven, so Ik = -vk / r)
    gives T1 and T2.
    """
    v1a, v2a, v1b, v2b = va["v(rfin)"], va["v(rfout)"], vb["v(rfin)"], vb["v(rfout)"]
    det = v1a * v2b - v2a * v1b
    if np.any(np.abs(det) < 1e-12):
        raise ModelError("the two driven runs do not separate Q1's transfers")
    h1, h2 = (xa * v2b - xb * v2a) / det, (v1a * xb - v1b * xa) / det
    v1, v2 = vc["v(rfin)"], vc["v(rfout)"]
    t1 = -v1 / r - Y[:, 0, 0] * v1 - Y[:, 0, 1] * v2
    t2 = -v2 / r - Y[:, 1, 0] * v1 - Y[:, 1, 1] * v2
    return np.column_stack([h1, h2, t1, t2])


def run_tones(folder, header, circuit, dut, vdd, iref, pin_dbm, extra="", f1=F1, f2=F2):
    """The two-tone figures of one transient: phasors at the ports, and the intercept of each side."""
    run_deck(lambda e: tone_deck(header, circuit, dut, vdd, iref, pin_dbm, e, (f1, f2)), extra, folder, "tones")
    t, (v1, v2) = twotone.read_tran(Path(folder) / "tones.txt")
    freqs = twotone.products(f1, f2)
    p1 = twotone.phasors(t, v1, freqs, T_SETTLE, T_STOP)
    p2 = twotone.phasors(t, v2, freqs, T_SETTLE, T_STOP)
    intercept = twotone.iip3(pin_dbm, abs(p2["f1"]), abs(p2["f2"]), abs(p2["im3_lo"]), abs(p2["im3_hi"]))
    return dict(intercept, pin_dbm=pin_dbm, v1=p1, v2=p2)


def s21_db(f, S):
    return float(rf.db20(rf.value_at(f, S[:, 1, 0], F0)))


def edge_settles(t, v, times=None):
    """settle.settle_time of the output tone after GLO's rise (up) and after its fall (down), in seconds."""
    up, down = (times or STEP_TIMES)["up"], (times or STEP_TIMES)["down"]
    centres, env = settle.envelope(t, v, F0)
    # the envelope's window spans two periods, so the rise's record ends that much before the fall
    before = centres < down - 2 / F0
    after = centres >= down
    return dict(up=settle.settle_time(centres[before], env[before], up),
                down=settle.settle_time(centres[after], env[after], down))


def run_step(folder, header, circuit, dut, vdd, iref, vddd, extra=""):
    """The settle times of one GLO step transient (edge_settles)."""
    run_deck(lambda e: step_deck(header, circuit, dut, vdd, iref, vddd, e), extra, folder, "step")
    t, (v, _) = twotone.read_tran(Path(folder) / "step.txt")
    return edge_settles(t, v)


def fit_lag(measure, targets, runs=LAG_RUNS, match=LAG_MATCH):
    """Each edge's time constant ({up, down}, s) such that measure(taus, run) gives the targets' settle times.

    The first guess is G2's first-order lag; then each tau is scaled by the ratio of the times, since a lag's
    settling grows in proportion to its tau. Returns the last taus and what they gave, matched or not: the
    row on settle_diff_ns judges them.
    """
    taus = {edge: targets[edge] / LAG_PERIODS[edge] for edge in ("up", "down")}
    for run in range(runs):
        got = measure(taus, run)
        if all(abs(got[edge] - targets[edge]) <= match for edge in taus) or run == runs - 1:
            return taus, got, run + 1
        taus = {edge: taus[edge] * targets[edge] / max(got[edge], LAG_FLOOR) for edge in taus}


# the fit

def parameters(f, S, nf_db, idd_a, viref_v, iref, inner=None):
    """The model's linear, noise and supply parameters from the transistors' AC bench (k3 comes later).

    One set of pole pairs serves every transfer, since all are the same network's with its ports shorted: the
    Y matrix's four entries and, when inner is given, Q1's H1, H2, T1 and T2.
    """
    Y = vfit.s_to_y(S)
    columns, names = Y.reshape(len(f), 4), ["y11", "y12", "y21", "y22"]
    if inner is not None:
        columns, names = np.column_stack([columns, inner]), names + list(INNER)
    # Q1's transfers are fitted without a term in s: with one in H2 and in T2, x and RFOUT fed each other's
    # derivatives through the cubic, and the transient stopped
    poles, coef = vfit.fit_entries(f, columns, F0, PAIRS, slopes=[name.startswith("y") for name in names])
    miss = np.abs(vfit.evaluate_entries(f, poles, coef, F0) - columns)
    worst = float(np.max(miss.max(axis=0) / np.abs(columns).max(axis=0)))
    if worst > FIT_TOLERANCE:
        raise ModelError(f"the fit misses an entry by {worst:.2%} of its largest value (at most {FIT_TOLERANCE:.0%})")
    natural = vfit.terminated_poles(poles, coef[:4])
    if np.any(natural.real >= 0):
        raise ModelError(f"the fitted two-port on 50 ohm has a natural frequency at {natural[natural.real >= 0][0]:.4g} (unstable)")
    p = dict(f0=F0)
    for k, pole in enumerate(poles, start=1):
        p[f"p{k}_re"], p[f"p{k}_im"] = pole.real, pole.imag
    for row, entry in zip(coef, names):
        for k in range(PAIRS):
            p[f"{entry}_a{k + 1}"], p[f"{entry}_b{k + 1}"] = row[2 * k], row[2 * k + 1]
        p[f"{entry}_d"] = row[2 * PAIRS]
        if entry.startswith("y"):
            p[f"{entry}_e"] = row[2 * PAIRS + 1]
    p["k3"] = 0.0
    p["sn"] = noise_current(vfit.evaluate([F0], poles, coef[:4], F0)[0], nf_db)
    p["idd"] = idd_a
    p["riref"] = viref_v / iref
    return p, worst


def card_transfer(params, entry, f):
    """One fitted transfer of a model card (y21, h1, t2, ...) at frequency f."""
    pairs = range(1, 1 + sum(1 for key in params if key.startswith("p") and key.endswith("_re")))
    poles = [complex(params[f"p{k}_re"], params[f"p{k}_im"]) for k in pairs]
    row = [params[f"{entry}_{part}{k}"] for k in pairs for part in "ab"] + [params[f"{entry}_d"], params.get(f"{entry}_e", 0.0)]
    return complex(vfit.evaluate_entries([f], poles, np.array([row]), params["f0"])[0, 0])


def low_gain(params):
    """The low gain's set as the card names it: every fitted value but the shared f0 and k3, prefixed lo_."""
    return {f"lo_{key}": value for key, value in params.items() if key not in ("f0", "k3")}


def card_two_port(params, prefix=""):
    """The poles and the Y matrix's rows [a1, b1, ..., d, e] of one state of a model card."""
    pairs = range(1, 1 + sum(1 for key in params if key.startswith(f"{prefix}p") and key.endswith("_re")))
    poles = [complex(params[f"{prefix}p{k}_re"], params[f"{prefix}p{k}_im"]) for k in pairs]
    coef = np.array([[params[f"{prefix}{entry}_{part}{k}"] for k in pairs for part in "ab"]
                     + [params[f"{prefix}{entry}_d"], params[f"{prefix}{entry}_e"]] for entry in ("y11", "y12", "y21", "y22")])
    return poles, coef


def check_blend(params, steps=BLEND_STEPS):
    """Fail when the two states blended, (1 - g) Y_hi + g Y_lo on 50 ohm, have a natural frequency in the right
    half-plane at some g from 0 to 1: GLO's edges pass through every g."""
    high, low = card_two_port(params), card_two_port(params, "lo_")
    n, m = 2 * len(high[0]), 2 * len(low[0])
    for g in np.linspace(0, 1, steps):
        coef = np.column_stack([(1 - g) * high[1][:, :n], g * low[1][:, :m], (1 - g) * high[1][:, n:] + g * low[1][:, m:]])
        natural = vfit.terminated_poles(high[0] + low[0], coef)
        if np.any(natural.real >= 0):
            raise ModelError(f"the states blended at g = {g:.2f} have a natural frequency at "
                             f"{natural[natural.real >= 0][0]:.4g} on 50 ohm (unstable)")


def cubic_for_q1(params, tones, pin_dbm=PIN_DBM):
    """A size for k3 (A/V^3) from the transistors' two-tone run: the cubic of x that gives their intercept, times
    Q1's transconductance as the fit sees it (Y21 / (T2 H1))."""
    worst_tone, f_tone = ("f1", F1) if tones["worst"] == "lo" else ("f2", F2)
    x = card_transfer(params, "h1", f_tone) * tones["v1"][worst_tone] + card_transfer(params, "h2", f_tone) * tones["v2"][worst_tone]
    gm = card_transfer(params, "y21", f_tone) / (card_transfer(params, "t2", f_tone) * card_transfer(params, "h1", f_tone))
    return twotone.cubic_for_intercept(abs(x), pin_dbm, tones["iip3_dbm"]) * abs(gm) * np.sign(gm.real)


def noise_current(Y, nf_db, r=rf.R0):
    """The white output noise current (A^2/Hz) that gives a two-port of admittance Y this NF between r and r.

    With both ports on 1/r, Z = (Y + I/r)^-1: the source's noise current 4 k T0 / r reaches the output through
    Z21 and the model's own current through Z22, so (F - 1) = Sn |Z22|^2 / (4 k T0 / r |Z21|^2).
    """
    Z = np.linalg.inv(np.asarray(Y) + np.eye(2) / r)
    excess = 10 ** (nf_db / 10) - 1
    if not excess >= 0:
        raise ModelError(f"NF of {nf_db} dB is negative")
    return float(excess * 4 * rf.K_BOLTZMANN * rf.T0 / r * abs(Z[1, 0]) ** 2 / abs(Z[1, 1]) ** 2)


def level_of(netlist):
    """What $SIGNOFF_NETLIST holds for lna_core, from the comment that signoff writes above each cell."""
    head = netlist[:netlist.lower().find(".subckt lna_core")] if ".subckt lna_core" in netlist.lower() else ""
    if not head:
        raise ModelError("$SIGNOFF_NETLIST holds no lna_core")
    return "extracted" if "lna_core, extracted" in head else "schematic"


def check_osdi(osdi=OSDI, va=VA):
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi}: run make model")
    if osdi.stat().st_mtime < va.stat().st_mtime:
        raise ModelError(f"{osdi} is older than {va}: run make model")


def fit(folder, header, netlist, vdd, vddd):
    """The model card's parameters fitted to the transistors of netlist at one corner, and the record of the
    runs that fitted and checked them (model.json)."""
    iref = level_above()["iref"]
    check_osdi()
    level = level_of(netlist)
    transistors = transistors_circuit(netlist)

    # the transistors in both gain states
    ac = run_ac(folder / "transistors_ac", header, transistors, TRANSISTORS_DUT, vdd, iref, NODESETS, inner=True)
    ac_low = run_ac(folder / "transistors_ac_low", header, transistors, TRANSISTORS_DUT, vdd, iref, NODESETS, inner=True,
                    glo=vddd)
    tones = run_tones(folder / "transistors_tones", header, transistors, TRANSISTORS_DUT, vdd, iref, PIN_DBM, NODESETS)
    check = run_tones(folder / "transistors_tones_check", header, transistors, TRANSISTORS_DUT, vdd, iref, PIN_CHECK_DBM, NODESETS)
    if abs(check["iip3_dbm"] - tones["iip3_dbm"]) > SLOPE_TOLERANCE_DB:
        raise ModelError(f"the transistors' intercept reads {tones['iip3_dbm']:.2f} dBm at {PIN_DBM:g} dBm and "
                         f"{check['iip3_dbm']:.2f} dBm at {PIN_CHECK_DBM:g} dBm: the products are not third-order")
    settles = run_step(folder / "transistors_step", header, transistors, TRANSISTORS_DUT, vdd, iref, vddd, NODESETS)

    params, fit_miss = parameters(ac["f"], ac["S"], ac["nf_db"], ac["idd_a"], ac["viref_v"], iref, ac["inner"])
    low, fit_miss_low = parameters(ac_low["f"], ac_low["S"], ac_low["nf_db"], ac_low["idd_a"], ac_low["viref_v"], iref,
                                   ac_low["inner"])
    params.update(low_gain(low))
    check_blend(params)

    params["k3"] = cubic_for_q1(params, tones)

    # k3 from the transistors' intercept; then the model's own two-tone run sets its sign and trims its size,
    # since the transistors' product also holds Q1's charge and the cascode's own
    model = osdi_control(OSDI)
    for attempt in range(MODEL_TONE_RUNS):
        card = model_card(params)
        mt = run_tones(folder / f"model_tones_{attempt + 1}", header, card, MODEL_DUT, vdd, iref, PIN_DBM, model)
        side = "im3_" + tones["worst"]
        if (tones["v2"][side] / mt["v2"][side]).real < 0:
            params["k3"] = -params["k3"]  # the model's product must lie within 90 degrees of the transistors'
            continue
        miss = mt["iip3_dbm"] - tones["iip3_dbm"]
        if abs(miss) <= IIP3_MATCH_DB:
            break
        params["k3"] *= 10 ** (miss / 10)  # the intercept's power goes as 1 / |k3|
    else:
        raise ModelError(f"after {MODEL_TONE_RUNS} two-tone runs the model's intercept is {mt['iip3_dbm']:.2f} dBm "
                         f"against the transistors' {tones['iip3_dbm']:.2f} dBm")
    ma = run_ac(folder / "model_ac", header, card, MODEL_DUT, vdd, iref, model)
    ma_low = run_ac(folder / "model_ac_low", header, card, MODEL_DUT, vdd, iref, model, glo=vddd)

    # each edge's lag, so that the model's settle times are the transistors'
    def measure(taus, run):
        params.update(tau_rise=taus["up"], tau_fall=taus["down"])
        return run_step(folder / f"model_step_{run + 1}", header, model_card(params), MODEL_DUT, vdd, iref, vddd, model)

    _, model_settles, lag_runs = fit_lag(measure, settles)
    return params, dict(level=level, fit_miss=fit_miss, fit_miss_low=fit_miss_low, vddd=vddd,
                        transistors=dict(nf_db=ac["nf_db"], s21_db=s21_db(ac["f"], ac["S"]), iip3=tones, iip3_check=check,
                                         nf_low_db=ac_low["nf_db"], s21_low_db=s21_db(ac_low["f"], ac_low["S"]),
                                         settle_s=settles),
                        model=dict(nf_db=ma["nf_db"], s21_db=s21_db(ma["f"], ma["S"]), iip3=mt,
                                   nf_low_db=ma_low["nf_db"], s21_low_db=s21_db(ma_low["f"], ma_low["S"]),
                                   settle_s=model_settles, lag_runs=lag_runs),
                        s_band_miss=float(np.max(np.abs(ma["S"] - ac["S"]))),
                        s_band_miss_low=float(np.max(np.abs(ma_low["S"] - ac_low["S"]))))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    vddd = float(os.environ["SIGNOFF_VDDD"])
    params, record = fit(folder, header, netlist, float(os.environ["SIGNOFF_VDD"]), vddd)

    (folder / "hacvar_fit.lib").write_text(f"* hacvar's model card at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                            f"written by the model bench (python3 -m hacvar.model)\n" + model_card(params))
    (folder / "model.json").write_text(json.dumps(dict(parameters=params, **record), indent=1,
                                                  default=lambda x: [x.real, x.imag] if isinstance(x, complex) else float(x)))

    transistors, model = record["transistors"], record["model"]
    settles, model_settles = transistors["settle_s"], model["settle_s"]
    settle_diff = max((model_settles[edge] - settles[edge] for edge in settles), key=abs)
    print(f"model: transistors on lna_core {record['level']} with the clamp's schematic; the model's S21, NF, IIP3 and "
          f"settle times are simulated on {OSDI.relative_to(ROOT)} with the parameters below; GLO high is {vddd:g} V")
    print(f"s21_transistors_db = {transistors['s21_db']:.4f}")
    print(f"s21_model_db = {model['s21_db']:.4f}")
    print(f"s21_diff_db = {model['s21_db'] - transistors['s21_db']:.4f}")
    print(f"s_band_miss = {record['s_band_miss']:.5f}")
    print(f"s21_transistors_low_db = {transistors['s21_low_db']:.4f}")
    print(f"s21_model_low_db = {model['s21_low_db']:.4f}")
    print(f"s21_diff_low_db = {model['s21_low_db'] - transistors['s21_low_db']:.4f}")
    print(f"s_band_miss_low = {record['s_band_miss_low']:.5f}")
    print(f"step_transistors_db = {transistors['s21_db'] - transistors['s21_low_db']:.4f}")
    print(f"step_model_db = {model['s21_db'] - model['s21_low_db']:.4f}")
    print(f"nf_transistors_db = {transistors['nf_db']:.4f}")
    print(f"nf_model_db = {model['nf_db']:.4f}")
    print(f"nf_transistors_low_db = {transistors['nf_low_db']:.4f}")
    print(f"nf_model_low_db = {model['nf_low_db']:.4f}")
    print(f"iip3_transistors_dbm = {transistors['iip3']['iip3_dbm']:.3f}")
    print(f"iip3_transistors_check_dbm = {transistors['iip3_check']['iip3_dbm']:.3f}")
    print(f"iip3_dbm = {model['iip3']['iip3_dbm']:.3f}")
    print(f"settle_up_ns = {settles['up'] * 1e9:.3f}")
    print(f"settle_down_ns = {settles['down'] * 1e9:.3f}")
    print(f"settle_model_up_ns = {model_settles['up'] * 1e9:.3f}")
    print(f"settle_model_down_ns = {model_settles['down'] * 1e9:.3f}")
    print(f"settle_diff_ns = {settle_diff * 1e9:.3f}")
    print(f"lag_runs = {model['lag_runs']}")
    print(f"fit_miss = {record['fit_miss']:.5f}")
    print(f"fit_miss_low = {record['fit_miss_low']:.5f}")
    for key, value in params.items():
        print(f"par_{key} = {value:.9g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, vfit.FitError, twotone.MeasureError, settle.SettleError, rf.ContractError, spice.SimulationError,
            KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
