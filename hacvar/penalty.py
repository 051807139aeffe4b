"""The esd_penalty bench: NF penalty of the whole ESD network against the ESD-free reference (R2).

Run by signoff at tt as a command bench. Inside the run it
1. takes the product's cells from $SIGNOFF_NETLIST (lna_core and esd_clamp, at the netlist
   level signoff gives) with the level above (spice/hacvar.spice), and simulates its NF and
   S-parameters with the kit's models from $SIGNOFF_HEADER;
2. builds the ESD-free reference from the same lna_core netlist: JVT, JVB and JVGS taken out,
   a cap_cmim CEX in JVGS's place, no clamp and no CDD, at the same reference current; and
   re-solves its match (LG, LE, LD, COUT, CIN, CEX) for the least NF with the sizing script's
   search and targets, from the product's values;
3. prints nf_esd_db, nf_ref_db and nf_penalty_db, and the reference's own S11 and S21.
It exits non-zero when a simulation fails, when the reference's search does not converge,
or when the reference misses the specification's S11 (-8 dB, 23 to 25 GHz) or S21 (12 dB)
limit: a badly matched reference would make the penalty look small (second review, case 2).
"""

import os
import re
import sys
from pathlib import Path

from . import size, spice
from .core import CMIM_F_PER_M2, cmim_side, rppd_width
from .evaluate import IND_Q15, simulate

ROOT = Path(__file__).resolve().parent.parent
HACVAR = ROOT / "spice" / "hacvar.spice"
LNA = ROOT / "spice" / "lna.spice"
S11_LIMIT, S21_LIMIT = -8.0, 12.0  # the specification's rows s11_band and s21_24g
# The reference search is bounded by count: its eight sizes (LG, LE, LD, COUT, CIN, CEX, CB2, RDMP)
# take more runs than the product's five. Room for six whole rounds of the search (40 runs a size
# each); a round that the bound cuts short does not count as convergence (hacvar.size.match).
REF_EVALUATIONS = 6 * 40 * 8
ESD_DEVICES = re.compile(r"(?im)^x(jvt|jvb|jvgs)\w*\s.*\n")


def subckt(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", text)
    if not found:
        raise spice.SimulationError(f"no subcircuit {name} in the netlist")
    return found[0]


def level_above():
    """LG, LES, LE, LD, LW and the reference current, as the product's levels above give them."""
    text = LNA.read_text() + HACVAR.read_text()
    value = lambda pattern: spice.number(re.search(pattern, text, re.I | re.M)[1])
    return dict(lg=value(r"^xlg .*L=(\S+)"), le=value(r"^xle .*L=(\S+)"), ld=value(r"^xld .*L=(\S+)"),
                les=value(r"^LES \S+ \S+ (\S+)"), lw=value(r"^LW \S+ \S+ (\S+)"), iref=value(r"^\.param iref_bias=(\S+)"))


def cap_side(core, name):
    match = re.search(rf"(?im)^x{name}\s.*\bw=(\S+)", core)
    return spice.number(match[1])


def reference_core(core, t):
    """The product's lna_core less JVT, JVB and JVGS, with CIN, COUT, CB2, RDMP and CEX at the sizes t."""
    text = ESD_DEVICES.sub("", core).replace(".subckt lna_core", ".subckt lna_ref", 1)
    for name in ("cin", "cout", "cb2"):
        side = cmim_side(t[name])
        text = re.sub(rf"(?im)^(x{name}\s+\S+\s+\S+\s+cap_cmim).*$", rf"\1 w={side:.4g} l={side:.4g} m=1", text)
    text = re.sub(r"(?im)^(xrdmp\s+\S+\s+\S+\s+\S+\s+rppd).*$", rf"\1 w={rppd_width(t['rdmp']):.4g} l=0.5e-6 m=1 b=0", text)
    side = cmim_side(t["cex"])
    return re.sub(r"(?im)^\.ends", f"XCEX B1 E1 cap_cmim w={side:.4g} l={side:.4g} m=1\n.ends", text, count=1)


def reference_top(t):
    return "\n".join([".subckt hacvar_eval RFIN RFOUT VDD VSS IREF",
                      "xcore RFIN G E1 C2 RFOUT IREF B2R VDD VSS lna_ref",
                      f"xlg RFIN G ind_q15 L={t['lg']:.6g}", f"LES E1 E1S {t['les']:.6g}", f"xle E1S VSS ind_q15 L={t['le']:.6g}",
                      f"xld VDD C2 ind_q15 L={t['ld']:.6g}", f"LW B2R VSS {t['lw']:.6g}", ".ends hacvar_eval", ""])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    above = level_above()
    # The product: its cells as signoff gives them, under the real level above (clamp and CDD included).
    product_top = LNA.read_text().replace(".include ind_q15.spice", "") + HACVAR.read_text().replace(".include lna.spice", "")
    product = size.figures(simulate(cells + IND_Q15.read_text() + product_top, above["iref"], header, vdd, folder / "product",
                                    dut="hacvar", f1=1e9, f2=60e9, points=60))
    # The reference: the same core less its ESD devices, re-matched for the least NF.
    core = subckt(cells, "lna_core")
    start = dict(size.DEFAULTS, **above, cin=cap_side(core, "cin") ** 2 * CMIM_F_PER_M2, cout=cap_side(core, "cout") ** 2 * CMIM_F_PER_M2, cex=20e-15)
    build = lambda t: reference_core(core, t) + IND_Q15.read_text() + reference_top(t)
    ref, fig, how = size.match(start, header, vdd, folder / "reference", esd=False, build=build, evaluations=REF_EVALUATIONS)
    (folder / "reference.spice").write_text(build(ref))
    print(f"nf_esd_db = {product['nf_db']:.4f}")
    print(f"nf_ref_db = {fig['nf_db']:.4f}")
    print(f"nf_penalty_db = {product['nf_db'] - fig['nf_db']:.4f}")
    print(f"ref_s11_max_db = {fig['s11_db']:.3f}")
    print(f"ref_s21_db = {fig['s21_db']:.3f}")
    print(f"ref_search_evaluations = {how['evaluations']}")
    if not how["converged"]:
        print(f"esd_penalty: the reference's match did not converge ({how['message']}, {how['evaluations']} runs)", file=sys.stderr)
        return 1
    if fig["s11_db"] > S11_LIMIT or fig["s21_db"] < S21_LIMIT:
        print(f"esd_penalty: the reference misses S11 or S21 ({fig['s11_db']:.2f} dB, {fig['s21_db']:.2f} dB)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, KeyError, OSError) as error:
        print(f"esd_penalty: {error}", file=sys.stderr)
        sys.exit(1)
