"""make crossings: each block's shortest benches once at the crossings of the specification's ranges."""

import argparse
from collections import namedtuple
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import gainstep, post, rf, spice
from .evaluate import supply_line
from .netlist import NetlistError, read_cell

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")

# name: (corner parameters, wire-load scale, LW and LES scale, benches, LSUP, CFIL's return, LWS scale,
# an offset forced between BS and B2, GLO left open)
# The lna's shortest benches are sparams and noise; the clamp's is esd_ps. LSUP is the supply line's
# inductance (spice/supply.spice holds 1 nH); CFIL's return an inductor in series with CFIL, for the
# drawn VDDL strap and return plate that a capacitance-only extraction leaves out. The ground case
# (LGND, between the macro's VSS and the ports' ground) is swept apart (ground_sweep).
# gainstep_ac gives the step and the low gain's figures.
LNA = ("sparams", "noise")
LOW = "gainstep_ac"
LSUP_NOMINAL = 1e-9
Crossing = namedtuple("Crossing", "corner loads inductors benches lsup cfil_return lws bs_offset glo_open")


def crossing(corner, loads=1.0, inductors=1.0, benches=LNA, lsup=LSUP_NOMINAL, cfil_return=0.0, lws=1.0, bs_offset=0.0,
             glo_open=False):
    return Crossing(corner, loads, inductors, benches, lsup, cfil_return, lws, bs_offset, glo_open)


CASES = {
    "ff_1v43_125c": crossing(dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.43, temp=125.0), benches=LNA + ("esd_ps",)),
    "tt_wcs_passives_bcs_hbt": crossing(dict(process="tt", res="wcs", cap="wcs", hbt="bcs", vdd=1.50, temp=27.0), benches=LNA + ("esd_ps",)),
    "tt_bcs_passives_wcs_hbt": crossing(dict(process="tt", res="bcs", cap="bcs", hbt="wcs", vdd=1.50, temp=27.0), benches=LNA + ("esd_ps",)),
}
for name in spice.CORNERS:
    for scale in (0.5, 1.5):
        CASES[f"{name}_wire_loads_x{scale:g}"] = crossing(spice.CORNERS[name], loads=scale)
for name in ("fast", "slow"):
    CASES[f"{name}_lw_les_x2"] = crossing(spice.CORNERS[name], inductors=2.0)
# the supply line from 0.1 to 3 nH, K read from 0.1 GHz: its resonance with CFIL falls under 1 GHz
for lsup in (0.1e-9, 0.3e-9, 3e-9):
    for name in spice.CORNERS:
        CASES[f"{name}_lsup_{lsup * 1e9:g}n"] = crossing(spice.CORNERS[name], benches=("sparams", LOW), lsup=lsup)
# VDDL's TopMetal1 pin column (6 um wide, 3.3 um from CFIL's plate to the pin: about 0.6 pH, then a join
# to the plate 28 um wide) and CFIL's Metal3 return to beside the E1 strap (20.4 um wide, 35.9 um: 13.4 pH),
# all in series with CFIL, as `make layout` prints their sizes, by the strip formula of LW in
# spice/lna.spice: about 14 pH, taken as 24 pH; and twice that
for henries in (24e-12, 48e-12):
    for name in spice.CORNERS:
        CASES[f"{name}_cfil_return_{henries * 1e12:g}p"] = crossing(spice.CORNERS[name], benches=LNA + (LOW,), cfil_return=henries)
# the gain step: LWS at half and twice its value in both states, 5 mV forced between BS and B2 (in series
# with RBS, schematics only: the extraction renames the devices), and GLO open, which must leave the high gain
for name in spice.CORNERS:
    for scale in (0.5, 2.0):
        CASES[f"{name}_lws_x{scale:g}"] = crossing(spice.CORNERS[name], benches=("sparams", LOW), lws=scale)
    CASES[f"{name}_bs_offset_5mv"] = crossing(spice.CORNERS[name], benches=(LOW,), bs_offset=5e-3)
    CASES[f"{name}_glo_open"] = crossing(spice.CORNERS[name], glo_open=True)
# the ground sweep: LGND from 1 pH up, every corner, until K or S11 fails (ground_sweep)
LGND_STEPS = [k * 1e-12 for k in range(1, 21)]
GROUND_LIMITS = dict(k_min=1.0, s11_max_db=-8.0)
GROUND_CASES = {f"{name}_lgnd_{step * 1e12:g}p": crossing(spice.CORNERS[name], benches=("sparams",)) for name in spice.CORNERS
                for step in LGND_STEPS}
LOW_NAMES = ("s11_max_db", "k_min", "b1_min", "k_min_sub_ghz", "nf_db")
RETRIED = set()  # cases whose operating point was found only without the nodesets


def cells(loads, netlists, extracted=None, cfil_return=0.0, bs_offset=0.0):
    """The leaf cells' netlists as subcircuits, every cparasitic wire load scaled by loads; each cell from
    its extraction where extracted ({cell: path}) gives one, with cfil_return henries between CFIL and VSS
    where that is not 0."""
    text = ""
    for cell in ("lna_core", "esd_clamp"):
        path = Path(extracted[cell]) if extracted and cell in extracted else Path(netlists, f"{cell}.spice")
        body = read_cell(path, cell)
        body = re.sub(r"(?im)^(x\S+\s+\S+\s+\S+\s+cparasitic\s+C=)(\S+)",
                      lambda m: f"{m[1]}{spice.number(m[2]) * loads:.4g}", body)
        if cfil_return and cell == "lna_core":
            changed = re.sub(r"(?im)^(XCFIL\s+VDDL\s+)VSS(\s.*)$", rf"\1CFIL_RETURN\2\nLCFIL_RETURN CFIL_RETURN VSS {cfil_return:.6g}", body)
            if changed == body:
                raise NetlistError(f"{path}: no 'XCFIL VDDL VSS' line to give a return inductance")
            body = changed
        if bs_offset and cell == "lna_core":
            changed = re.sub(r"(?im)^(XRBS\s+BSF\s+)BS(\s.*)$", rf"\1BS_OFFSET\2\nVBS_OFFSET BS_OFFSET BS {bs_offset:.6g}", body)
            if changed == body:
                raise NetlistError(f"{path}: no 'XRBS BSF BS' line to put an offset in series with")
            body = changed
        text += body
    return text


def levels(inductors, lws=1.0):
    """lna and hacvar as spice/ holds them, with LW and LES scaled by inductors and LWS by lws."""
    lna = (ROOT / "spice" / "lna.spice").read_text().replace(".include ind_q15.spice", "")
    lna = re.sub(r"(?im)^(L(?:W|ES)\s+\S+\s+\S+\s+)(\S+)", lambda m: f"{m[1]}{spice.number(m[2]) * inductors:.4g}", lna)
    lna, count = re.subn(r"(?im)^(LWS\s+\S+\s+\S+\s+)(\S+)", lambda m: f"{m[1]}{spice.number(m[2]) * lws:.4g}", lna)
    if count != 1:
        raise NetlistError(f"spice/lna.spice holds {count} LWS lines, not one")
    hacvar = (ROOT / "spice" / "hacvar.spice").read_text().replace(".include lna.spice", "")
    return (ROOT / "spice" / "ind_q15.spice").read_text() + lna + hacvar


def grounded(deck, lgnd):
    """The deck with the macro's VSS taken to the ports' ground through LGND."""
    changed = re.sub(r"(?im)^(xdut\s+rfin\s+rfout\s+vdd\s+)0(\s+iref\s+glo\s+hacvar)", rf"\1vss_macro\2", deck)
    if changed == deck:
        raise NetlistError("the bench's xdut line is not 'xdut rfin rfout vdd 0 iref glo hacvar'")
    return changed.replace("\n.control", f"\nLGND vss_macro 0 {lgnd:.6g}\n.control", 1)


def run(case, bench, netlists, extracted=None, lgnd=0.0):
    c = CASES[case] if case in CASES else GROUND_CASES[case]
    folder = OUT / ("extracted" if extracted else "schematic") / case / bench
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include gainstep_states.spice", (ROOT / "benches" / "gainstep_states.spice").read_text())
    deck = deck.replace(".include ../spice/hacvar.spice", cells(c.loads, netlists, extracted, c.cfil_return, c.bs_offset)
                        + levels(c.inductors, c.lws))
    if c.glo_open:
        changed = re.sub(r"(?im)^(Rglo\s+eglo\s+glo\s+)1k\s*$", r"\g<1>1e12", deck)
        if changed == deck:
            raise NetlistError(f"benches/{bench}.sp: no 'Rglo eglo glo 1k' line to open")
        deck = changed
    deck = deck.replace(".include ../spice/supply.spice", supply_line(c.lsup))
    deck = deck.replace(".include ../spice/", f".include {ROOT}/spice/")
    if lgnd:
        deck = grounded(deck, lgnd)
    title, rest = deck.split("\n", 1)
    text = f"{title}\n{spice.header_for(c.corner)}{rest}"
    try:
        log = spice.run(text, folder, "run", allow_fallback=True)
    except spice.SimulationError:
        # The nodesets are only a start for Newton's iteration: at slow on the schematics they led it to
        # NaN and the transient operating point failed, where a start from zero converges by gmin
        # stepping. The rest of the deck (and rshunt) is kept, and the case is marked in the table.
        nodesets = f".include {ROOT}/spice/nodesets.spice"
        if nodesets not in text:
            raise
        log = spice.run(text.replace(nodesets, ".option rshunt=1e10"), folder, "run", allow_fallback=True)
        RETRIED.add(case)
    (folder / rf.RUN_LOG).write_text(log)
    if bench == LOW:
        found = gainstep.figures(folder, {}, transient=False)
        return {"step_db": found["step_db"], **{f"low_{key}": found[key] for key in LOW_NAMES}}
    if bench in post.RUNNERS:
        return post.run(bench, {"SIGNOFF_DIR": str(folder)})
    printed = spice.printed(log)
    return {key: printed[key] for key in ("vdd_peak", "vbe_rev_max")}


def ground_sweep(netlists, extracted, pool):
    """The largest LGND of LGND_STEPS under which K and S11 hold at every corner, with every smaller step too."""
    jobs = [(f"{name}_lgnd_{step * 1e12:g}p", step) for step in LGND_STEPS for name in spice.CORNERS]
    results = dict(zip([case for case, _ in jobs],
                       pool.map(lambda job: run(job[0], "sparams", netlists, extracted, lgnd=job[1]), jobs)))
    largest, rows = 0.0, []
    for step in LGND_STEPS:
        figures = {name: results[f"{name}_lgnd_{step * 1e12:g}p"] for name in spice.CORNERS}
        holds = all(f["k_min"] > GROUND_LIMITS["k_min"] and f["s11_max_db"] < GROUND_LIMITS["s11_max_db"] for f in figures.values())
        rows.append((step, figures, holds))
    for step, _, holds in rows:
        if not holds:
            break
        largest = step
    return largest, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/netlist", help="folder of the leaf cells' simulation netlists")
    parser.add_argument("--extracted", help="lna_core's extracted netlist, in place of its schematic (no wire-load cases)")
    parser.add_argument("--clamp-extracted", help="esd_clamp's extracted netlist, in place of its schematic (with --extracted)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--ground", action="store_true", help="also sweep LGND at every corner (sparams only)")
    args = parser.parse_args(argv)
    if args.clamp_extracted and not args.extracted:
        parser.error("--clamp-extracted goes with --extracted")
    extracted = {"lna_core": args.extracted} if args.extracted else None
    if args.clamp_extracted:
        extracted["esd_clamp"] = args.clamp_extracted
    jobs = [(name, bench) for name, c in CASES.items() for bench in c.benches
            if not (extracted and (c.loads != 1.0 or c.bs_offset))]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.netlists, extracted), jobs))
    rows = {}
    for (case, _), figures in zip(jobs, results):
        rows.setdefault(case, {}).update(figures)
    names = ["s21_db", "s11_max_db", "k_min", "b1_min", "k_min_sub_ghz", "nf_db", "vdd_peak", "vbe_rev_max", "step_db"]
    names += [f"low_{key}" for key in LOW_NAMES]
    lines = ["| case | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for case, figures in rows.items():
        lines.append(f"| {case}{' (no nodesets)' if case in RETRIED else ''} | " + " | ".join(f"{figures[n]:.4g}" if n in figures else "" for n in names) + " |")
    if args.ground:
        with ThreadPoolExecutor(args.jobs) as pool:
            largest, steps = ground_sweep(args.netlists, extracted, pool)
        lines += ["", "| LGND (pH) | " + " | ".join(f"{name} K, S11 (dB)" for name in spice.CORNERS) + " | holds |",
                  "|---" * (len(spice.CORNERS) + 2) + "|"]
        for step, figures, holds in steps:
            lines.append(f"| {step * 1e12:g} | " + " | ".join(f"{figures[name]['k_min']:.3f}, {figures[name]['s11_max_db']:.2f}"
                                                          for name in spice.CORNERS) + f" | {'yes' if holds else 'no'} |")
        lines.append(f"\nlargest LGND that holds K above {GROUND_LIMITS['k_min']:g} and S11 under {GROUND_LIMITS['s11_max_db']:g} dB "
                     f"at every corner: {largest * 1e12:g} pH" + (" (the first step already fails)" if not largest else ""))
    if RETRIED:
        lines.append("\noperating point found only without the nodesets: " + ", ".join(sorted(RETRIED)))
    table = OUT / ("extracted" if args.extracted else "schematic") / "table.md"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, rf.ContractError, NetlistError, KeyError) as error:
        print(f"make crossings: {error}", file=sys.stderr)
        sys.exit(1)
