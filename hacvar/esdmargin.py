"""make esd-margin: the pulse benches swept in current at every corner, and the highest current that each limit holds."""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

OUT = Path("build/esd_margin")
CURRENTS = [0.5 + 0.25 * step for step in range(15)]  # A, 0.5 to 4
# figure: (bench, printed name, limit in V), the specification's pulse limits
LIMITS = {
    "ns_vbe": ("esd_ns", "vbe_rev_max", 1.5),
    "ps_vbe": ("esd_ps", "vbe_rev_max", 1.5),
    "ps_vdd": ("esd_ps", "vdd_peak", 3.0),
}


def sweep(config, bench, corner):
    """One signoff sim of a bench at one corner over every current; {current: printed figures}."""
    out = OUT / f"{bench}.{corner}"
    at = ",".join(f"{current:g}" for current in CURRENTS)
    proc = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--at", f"ipulse={at}", "--out", str(out)],
                          capture_output=True, text=True)
    if proc.returncode not in (0, 1):
        raise spice.SimulationError(f"signoff sim {bench} at {corner} failed:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    logs = {float(folder.name.split("_ipulse_")[1]): folder / "run.log"
            for folder in (out / "spec" / bench).glob(f"{corner}_ipulse_*")}
    found = {}
    for current in CURRENTS:
        log = next((path for value, path in logs.items() if abs(value - current) < 1e-9), None)
        if log is None or not log.is_file():
            raise spice.SimulationError(f"no run log for {bench} at {corner}, {current:g} A under {out}")
        found[current] = spice.printed(log.read_text())
    return found


def highest(values, limit):
    """The highest current up to which the figure stays under its limit at every current, or 0."""
    best = 0.0
    for current in CURRENTS:
        if values[current] >= limit:
            break
        best = current
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/hacvar.toml")
    args = parser.parse_args(argv)
    jobs = [(bench, corner) for bench in ("esd_ns", "esd_ps") for corner in spice.CORNERS]
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: sweep(args.config, *job), jobs)))
    lines = ["| corner | " + " | ".join(f"{name} highest (A)" for name in LIMITS) + " |", "|---" * (len(LIMITS) + 1) + "|"]
    detail = ["| corner | current (A) | " + " | ".join(LIMITS) + " |", "|---" * (len(LIMITS) + 2) + "|"]
    for corner in spice.CORNERS:
        cells = []
        for name, (bench, figure, limit) in LIMITS.items():
            values = {current: results[(bench, corner)][current][figure] for current in CURRENTS}
            top = highest(values, limit)
            cells.append(f"{top:g}" + (" or more" if top == CURRENTS[-1] else ""))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        for current in CURRENTS:
            detail.append(f"| {corner} | {current:g} | " + " | ".join(
                f"{results[(bench, corner)][current][figure]:.3f}" for bench, figure, _ in LIMITS.values()) + " |")
    text = "\n".join(lines + [""] + detail) + "\n"
    (OUT / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"make esd-margin: {error}", file=sys.stderr)
        sys.exit(1)
