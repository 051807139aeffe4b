"""One small-signal evaluation of a sized LNA: operating point, S-parameters and NF at 24 GHz."""

import math
import re
from pathlib import Path

import numpy as np

from . import spice
from .rf import noise_factor

IND_Q15 = Path(__file__).resolve().parent.parent / "spice" / "ind_q15.spice"
SUPPLY = Path(__file__).resolve().parent.parent / "spice" / "supply.spice"
SUB_GHZ = (0.1e9, 1e9, 50)  # the sub-GHz sweep: from, to, points a decade


def top(s, name="hacvar_eval", core_name="lna_core", clamp=True):
    """The macro as lna and hacvar build it: LG, LES with LE, LD (Q of 15) on VDDL and LW, and the clamp.

    The clamp's rail capacitance is VDD's only RF ground behind the supply line, and JVT returns through it."""
    return "\n".join([
        f".subckt {name} RFIN RFOUT VDD VSS IREF GLO",
        f"xcore RFIN G E1 C2 RFOUT IREF B2R VDDL BSR GLO VDD VSS {core_name}",
        f"xlg RFIN G ind_q15 L={s['lg']:.6g}",
        f"LES E1 E1S {s['les']:.6g}",
        f"xle E1S VSS ind_q15 L={s['le']:.6g}",
        f"xld VDDL C2 ind_q15 L={s['ld']:.6g}",
        f"LW B2R VSS {s['lw']:.6g}",
        f"LWS BSR VSS {s['lws']:.6g}",
        "xclamp VDD VSS esd_clamp" if clamp else "",
        f".ends {name}", ""])


def supply_line(lsup=None):
    """supply_line as spice/supply.spice holds it, with LSUP set to lsup henries where that is given."""
    text = SUPPLY.read_text()
    if lsup is None:
        return text
    changed, count = re.subn(r"(?im)^(LSUP\s+\S+\s+\S+\s+)\S+", lambda m: f"{m[1]}{lsup:.6g}", text)
    if count != 1:
        raise spice.SimulationError(f"{SUPPLY} holds {count} LSUP lines, not one, so LSUP cannot be set")
    return changed


def deck(iref, header, circuit, vdd, dut="hacvar_eval", f1=1e9, f2=60e9, points=60, level="xdut", sub_ghz=False, lsup=None):
    """A deck that prints the operating point, writes both ports' AC sweeps and prints the input noise at 24 GHz.

    VDD comes through the level above's supply line (LSUP in place of its own where lsup is given); with
    sub_ghz, both ports are also swept over SUB_GHZ."""
    supply = supply_line(lsup)
    lo, hi, per_decade = SUB_GHZ
    sub = f"""alter vs1 acmag=1
alter vs2 acmag=0
ac dec {per_decade} {lo:.6g} {hi:.6g}
wrdata sp_sub_port1.txt v(rfin) v(rfout)
alter vs1 acmag=0
alter vs2 acmag=1
ac dec {per_decade} {lo:.6g} {hi:.6g}
wrdata sp_sub_port2.txt v(rfin) v(rfout)""" if sub_ghz else ""
    return f"""* hacvar small-signal evaluation
{header}
{circuit}
{supply}
Vdd src 0 dc {vdd}
xsupply src vdd supply_line
Iref 0 iref dc {iref:.6g}
Vs1 s1 0 dc 0 ac 1
Rs1 s1 rfin 50 noisy=0
Vs2 s2 0 dc 0 ac 0
Rs2 s2 rfout 50 noisy=0
xdut rfin rfout vdd 0 iref 0 {dut}
* Newton's start in the high gain: BS at VSS, N high
.nodeset v({level}.xcore.b1)=0.8 v({level}.xcore.x)=0.6 v({level}.xcore.b2)=1.4 v({level}.xcore.bs)=0
+ v({level}.xcore.n)=1.4 v({level}.xcore.n1)=1.4 v({level}.xcore.n2)=0
* 10 Gohm from every node to ground: without it Newton and gmin stepping stalled at slow on some sizes
.option rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
let vb1 = v({level}.xcore.b1)
let vx = v({level}.xcore.x)
let vb2 = v({level}.xcore.b2)
let ve1 = v({level}.e1)
let vc2 = v({level}.c2)
print idd vb1 vx vb2 ve1 vc2
ac lin {points} {f1:.6g} {f2:.6g}
wrdata sp_port1.txt v(rfin) v(rfout)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin {points} {f1:.6g} {f2:.6g}
wrdata sp_port2.txt v(rfin) v(rfout)
alter vs1 acmag=1
alter vs2 acmag=0
noise v(rfout) vs1 lin 1 24e9 24e9
print inoise_spectrum
{sub}
.endc
"""


def _read(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def _sparams(folder, first, second):
    f, v11, v21 = _read(Path(folder, first))
    _, v12, v22 = _read(Path(folder, second))
    S = np.empty((len(f), 2, 2), complex)
    S[:, 0, 0], S[:, 1, 0] = 2 * v11 - 1, 2 * v21
    S[:, 0, 1], S[:, 1, 1] = 2 * v12, 2 * v22 - 1
    return f, S


def simulate(circuit, iref, header, vdd, folder, name="eval", **sweep):
    """The same figures for any circuit text that defines the device under test (hacvar_eval, or dut=...)."""
    log = spice.run(deck(iref, header, circuit, vdd, **sweep), folder, name)
    values = spice.printed(log)
    f, S = _sparams(folder, "sp_port1.txt", "sp_port2.txt")
    nf = 10 * math.log10(noise_factor(values["inoise_spectrum"]))
    result = dict(values, f=f, S=S, nf_db=nf)
    if sweep.get("sub_ghz"):
        result["f_sub"], result["S_sub"] = _sparams(folder, "sp_sub_port1.txt", "sp_sub_port2.txt")
    return result
