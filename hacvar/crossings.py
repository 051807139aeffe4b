"""make crossings: each block's shortest benches once at the crossings of the specification's ranges."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import post, rf, spice
from .penalty import NetlistError, read_cell

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")

# name: (corner parameters, wire-load scale, LW and LES scale, benches)
# The lna's shortest benches are sparams and noise; the clamp's is esd_ps.
LNA = ("sparams", "noise")
CASES = {
    "ff_1v43_125c": (dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.43, temp=125.0), 1.0, 1.0, LNA + ("esd_ps",)),
    "tt_wcs_passives_bcs_hbt": (dict(process="tt", res="wcs", cap="wcs", hbt="bcs", vdd=1.50, temp=27.0), 1.0, 1.0, LNA + ("esd_ps",)),
    "tt_bcs_passives_wcs_hbt": (dict(process="tt", res="bcs", cap="bcs", hbt="wcs", vdd=1.50, temp=27.0), 1.0, 1.0, LNA + ("esd_ps",)),
}
for name in spice.CORNERS:
    for scale in (0.5, 1.5):
        CASES[f"{name}_wire_loads_x{scale:g}"] = (spice.CORNERS[name], scale, 1.0, LNA)
for name in ("fast", "slow"):
    CASES[f"{name}_lw_les_x2"] = (spice.CORNERS[name], 1.0, 2.0, LNA)


def cells(loads, netlists, extracted=None):
    """The leaf cells' netlists as subcircuits, every cparasitic wire load scaled by loads; lna_core from
    its extraction where one is given."""
    text = ""
    for cell in ("lna_core", "esd_clamp"):
        path = Path(extracted) if extracted and cell == "lna_core" else Path(netlists, f"{cell}.spice")
        body = read_cell(path, cell)
        body = re.sub(r"(?im)^(x\S+\s+\S+\s+\S+\s+cparasitic\s+C=)(\S+)",
                      lambda m: f"{m[1]}{spice.number(m[2]) * loads:.4g}", body)
        text += body
    return text


def levels(inductors):
    """lna and hacvar as spice/ holds them, with LW and LES scaled by inductors."""
    lna = (ROOT / "spice" / "lna.spice").read_text().replace(".include ind_q15.spice", "")
    lna = re.sub(r"(?im)^(L(?:W|ES)\s+\S+\s+\S+\s+)(\S+)", lambda m: f"{m[1]}{spice.number(m[2]) * inductors:.4g}", lna)
    hacvar = (ROOT / "spice" / "hacvar.spice").read_text().replace(".include lna.spice", "")
    return (ROOT / "spice" / "ind_q15.spice").read_text() + lna + hacvar


def run(case, bench, netlists, extracted=None):
    corner, loads, inductors, _ = CASES[case]
    folder = OUT / ("extracted" if extracted else "schematic") / case / bench
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include ../spice/hacvar.spice", cells(loads, netlists, extracted) + levels(inductors))
    deck = deck.replace(".include ../spice/", f".include {ROOT}/spice/")
    title, rest = deck.split("\n", 1)
    log = spice.run(f"{title}\n{spice.header_for(corner)}{rest}", folder, "run", allow_fallback=True)
    (folder / rf.RUN_LOG).write_text(log)
    if bench in post.RUNNERS:
        return post.run(bench, {"SIGNOFF_DIR": str(folder)})
    printed = spice.printed(log)
    return {key: printed[key] for key in ("vdd_peak", "vbe_rev_max")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlists", default="build/netlist", help="folder of the leaf cells' simulation netlists")
    parser.add_argument("--extracted", help="lna_core's extracted netlist, in place of its schematic (no wire-load cases)")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    jobs = [(case, bench) for case, (_, loads, _, benches) in CASES.items() for bench in benches
            if not (args.extracted and loads != 1.0)]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.netlists, args.extracted), jobs))
    rows = {}
    for (case, _), figures in zip(jobs, results):
        rows.setdefault(case, {}).update(figures)
    names = ["s21_db", "s11_max_db", "k_min", "b1_min", "nf_db", "vdd_peak", "vbe_rev_max"]
    lines = ["| case | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for case, figures in rows.items():
        lines.append(f"| {case} | " + " | ".join(f"{figures[n]:.4g}" if n in figures else "" for n in names) + " |")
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
