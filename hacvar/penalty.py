"""The esd_penalty command bench: NF penalty of the ESD network against the ESD-free reference, on the schematics."""

import itertools
import json
import os
import re
import sys
from pathlib import Path

from . import size, spice
from .core import CMIM_F_PER_M2, ESD_DEVICES, WIRE_LOADS, cmim_side, rppd_length, rppd_ohms, rppd_width
from .evaluate import IND_Q15, simulate, top
from .netlist import NetlistError, read_cell

ROOT = Path(__file__).resolve().parent.parent
HACVAR = ROOT / "spice" / "hacvar.spice"
LNA = ROOT / "spice" / "lna.spice"
SCHEMATICS = {cell: ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("lna_core", "esd_clamp")}
# the specification's rows s11_band and s21_24g: the reference must meet them, and its search holds it
# 0.5 dB inside them, because without the diodes' lossy shunt the soft targets alone let it trade gain
# for K until S21 fell to 11 dB
S11_LIMIT, S21_LIMIT = -8.0, 12.0
# The reference search is bounded by count: twelve whole rounds on its nine sizes (the product's
# LG, LE, LD, COUT, CIN and RSH, a CEX, CB2 and RDMP). With the wire loads in, eight rounds were not
# always enough, since the best match sits on the S11 target's edge; a round that the bound cuts short
# does not count as convergence (hacvar.size.match).
REF_ROUNDS = 12
REF_EVALUATIONS = REF_ROUNDS * size.ROUND_EVALUATIONS_PER_SIZE * (len(size.SEARCHED) + 3)
NEEDED = ("CIN", "COUT", "CB2", "RDMP", "RSH")
ESD_STRAPS = tuple(f"X{name}" for name in WIRE_LOADS if name.split("_")[1] in ESD_DEVICES)




def devices(text):
    """{instance name in upper case: its line} of the device lines in a cell's text."""
    return {line.split()[0].upper(): line for line in text.splitlines() if not line.startswith(".")}


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=(\S+)", line)}


# the ESD-free reference

def is_esd(name):
    """An ESD device (XJVT, XJVB, XJVGS1, ...) or a wire load named after one (XCW_JVT_RFIN, ...)."""
    if re.fullmatch(r"X(JVT|JVB|JVGS)\d*", name, re.I):
        return True
    strap = re.fullmatch(r"XC[WC]_([A-Z0-9]+)_\w+", name, re.I)
    return bool(strap) and strap[1].upper() in ESD_DEVICES


def check_core(core):
    """Raise NetlistError unless lna_core holds what the bench resizes, removes and measures."""
    names = devices(core)
    missing = [name for name in NEEDED if f"X{name}" not in names]
    missing += [device for device in ESD_DEVICES if not any(re.fullmatch(rf"X{device}\d*", name) for name in names)]
    if missing:
        raise NetlistError(f"lna_core has no {', '.join(missing)}: the penalty needs "
                           f"{', '.join(NEEDED + ESD_DEVICES)} under their schematic names")
    absent = [strap for strap in ESD_STRAPS if strap not in names]
    if absent:
        raise NetlistError(f"lna_core has no wire load {', '.join(absent)}: the penalty compares the schematics "
                           "with their wire loads, and the reference leaves out the ESD devices' own")


def esd_free(core):
    """lna_core less JVT, JVB, JVGS and their own wire loads, as the subcircuit lna_ref."""
    check_core(core)
    kept = [line for line in core.splitlines() if line.startswith(".") or not is_esd(line.split()[0])]
    text = "\n".join(kept) + "\n"
    return text.replace(".subckt lna_core", ".subckt lna_ref", 1).replace(".ends lna_core", ".ends lna_ref", 1)


def resized(line, model, values):
    """A device line with its parameters replaced; the device must be of that model."""
    head = list(itertools.takewhile(lambda word: "=" not in word, line.split()))
    if head[-1].lower() != model:
        raise NetlistError(f"{head[0]} is a {head[-1]}, not a {model}")
    return " ".join(head) + " " + values


def reference_core(reference, t):
    """The reference lna_ref with CIN, COUT, CB2, RDMP, RSH at the sizes t and a CEX in JVGS's place."""
    sides = {f"X{name.upper()}": cmim_side(t[name]) for name in ("cin", "cout", "cb2")}
    lines = []
    for line in reference.splitlines():
        name = line.split()[0].upper()
        if name in sides:
            line = resized(line, "cap_cmim", f"w={sides[name]:.4g} l={sides[name]:.4g} m=1")
        elif name == "XRDMP":
            line = resized(line, "rppd", f"w={rppd_width(t['rdmp']):.4g} l=0.5e-6 m=1 b=0")
        elif name == "XRSH":
            line = resized(line, "rppd", f"w=1e-6 l={rppd_length(t['rsh'], 1e-6):.4g} m=1 b=0")
        elif name == ".ENDS":
            side = cmim_side(t["cex"])
            lines.append(f"XCEX B1 E1 cap_cmim w={side:.4g} l={side:.4g} m=1")
        lines.append(line)
    return "\n".join(lines) + "\n"


# the product's level above

def level_above():
    """LG, LES, LE, LD, LW and the reference current, as the product's levels above give them."""
    text = LNA.read_text() + HACVAR.read_text()
    value = lambda pattern: spice.number(re.search(pattern, text, re.I | re.M)[1])
    return dict(lg=value(r"^xlg .*L=(\S+)"), le=value(r"^xle .*L=(\S+)"), ld=value(r"^xld .*L=(\S+)"),
                les=value(r"^LES \S+ \S+ (\S+)"), lw=value(r"^LW \S+ \S+ (\S+)"), iref=value(r"^\.param iref_bias=(\S+)"))


def product_top():
    return LNA.read_text().replace(".include ind_q15.spice", "") + HACVAR.read_text().replace(".include lna.spice", "")


def given_level(netlist, core):
    """What $SIGNOFF_NETLIST gives the other rows: the schematic when it holds every device line of ours."""
    given = {" ".join(line.lower().split()) for line in netlist.splitlines()}
    same = all(line.lower() in given for line in devices(core).values())
    return "the schematic" if same else "another netlist (not the schematic)"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    given = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Both sides come from the schematics with their wire loads, whatever level the configuration
    # gives the other rows: an extraction renumbers the devices and holds the ESD network's own metal.
    core = read_cell(SCHEMATICS["lna_core"], "lna_core")
    clamp = read_cell(SCHEMATICS["esd_clamp"], "esd_clamp")
    reference = esd_free(core)
    above = level_above()

    # product with the clamp and CDD
    result = simulate(core + clamp + IND_Q15.read_text() + product_top(), above["iref"], header, vdd, folder / "product",
                      dut="hacvar", level="xdut.xlna", f1=1e9, f2=60e9, points=60)
    product = size.figures(result)

    # reference re-sized with the sizing's match cost (NF plus its tt targets) and floors on S21 and S11
    cin, cout = (spice.number(parameters(devices(core)[name])["w"]) ** 2 * CMIM_F_PER_M2 for name in ("XCIN", "XCOUT"))
    rsh = parameters(devices(core)["XRSH"])
    start = dict(size.DEFAULTS, **above, cin=cin, cout=cout, cex=40e-15,
                 rsh=rppd_ohms(spice.number(rsh["l"]), spice.number(rsh["w"])))
    build = lambda t: reference_core(reference, t) + IND_Q15.read_text() + top(t, core_name="lna_ref", clamp=False)
    ref, fig, how = size.match(start, header, vdd, folder / "reference", esd=False, build=build, evaluations=REF_EVALUATIONS, restarts=REF_ROUNDS,
                               floor=dict(s21_db=S21_LIMIT + 0.5, s11_db=S11_LIMIT - 0.5))
    (folder / "reference.spice").write_text(build(ref))
    (folder / "penalty.json").write_text(json.dumps(dict(product=product, reference=dict(sizes=ref, figures=fig, search=how)),
                                                    indent=1, default=float))

    # Every check passes before any figure is printed: signoff reads stdout and stderr both, so a
    # failed run says what went wrong in words only.
    if not how["converged"]:
        print(f"esd_penalty: the reference's match did not converge ({how['message']}, {how['evaluations']} runs); "
              f"its NF was {fig['nf_db']:.3f} dB against the product's {product['nf_db']:.3f} dB", file=sys.stderr)
        return 1
    if fig["s11_db"] > S11_LIMIT or fig["s21_db"] < S21_LIMIT:
        print(f"esd_penalty: the reference misses S11 or S21 ({fig['s11_db']:.2f} dB, {fig['s21_db']:.2f} dB)", file=sys.stderr)
        return 1

    shown = ", ".join(str(path.relative_to(ROOT)) for path in SCHEMATICS.values())
    print(f"esd_penalty: both sides on the schematics with wire loads ({shown}); the reference leaves out "
          f"{', '.join(ESD_DEVICES)} and their wire loads {', '.join(ESD_STRAPS)}; the other rows get {given_level(given, core)}")
    print(f"nf_esd_db = {product['nf_db']:.4f}")
    print(f"nf_ref_db = {fig['nf_db']:.4f}")
    print(f"nf_penalty_db = {product['nf_db'] - fig['nf_db']:.4f}")
    print(f"ref_s11_max_db = {fig['s11_db']:.3f}")
    print(f"ref_s21_db = {fig['s21_db']:.3f}")
    print(f"ref_search_evaluations = {how['evaluations']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, spice.SimulationError, KeyError, OSError) as error:
        print(f"esd_penalty: {error}", file=sys.stderr)
        sys.exit(1)
