"""Running ngspice on the kit's models, one deck a folder; any failure raises SimulationError."""

import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# The corners of the specification (its check, "Corners"): MOS, passives and HBTs, supply, temperature.
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.50, vddd=1.20, temp=27.0),
    "slow": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.43, vddd=1.08, temp=125.0),
    "cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.43, vddd=1.08, temp=-40.0),
    "fast": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.58, vddd=1.32, temp=-40.0),
}

_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                     r"no such command|unable to open|undefined parameter|could not find a valid modelname")
# gmin stepping that completes ends at a true DC solution, as the benches' post step accepts;
# a transient operating point, or source stepping that failed before it, does not
FALLBACK = re.compile(r"(?i)transient op|source stepping failed")


class SimulationError(RuntimeError):
    """ngspice did not give a result that may be used."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root, KIT).is_dir():
        raise SimulationError(f"PDK_ROOT must name the folder that holds {KIT} (it is {root!r})")
    return Path(root)


def corner(name):
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def header(name, mismatch=False):
    """The kit's model sections for a corner, with its temperature and supply, as signoff loads them."""
    return header_for(corner(name), mismatch)


def header_for(c, mismatch=False):
    """The same for any set of process, res, cap, hbt, vdd and temp (the crossings)."""
    end = "_mismatch" if mismatch else ""
    folder = pdk_root() / KIT / "libs.tech/ngspice/models"
    dio = c["process"] if c["process"] in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{c['process']}{end}"), ("MOShv", f"mos_{c['process']}{end}"), ("RES", f"res_{c['res']}{end}"),
                ("CAP", f"cap_{c['cap']}{end}"), ("HBT", f"hbt_{c['hbt']}{end}"), ("DIO", f"dio_{dio}")]
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections]
    params = [f".param vdd={c['vdd']}"] + ([f".param vddd={c['vddd']}"] if "vddd" in c else [])
    return "\n".join(lines + [f".temp {c['temp']}"] + params) + "\n"


def spiceinit(folder):
    """ngspice's start-up file: the kit's compiled models, one thread."""
    osdi = sorted((pdk_root() / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", allow_fallback=False, timeout=600):
    """Run a deck's text in folder; return the log. Raise SimulationError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    env = dict(os.environ, PDK=KIT, OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice took over {timeout} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if _ERRORS.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {path}: {(bad or ['exit code %d' % done.returncode])[0]}")
    if not allow_fallback and FALLBACK.search(log):
        raise SimulationError(f"ngspice fell back to a transient operating point on {path}")
    return log


def printed(log):
    """{name: value} of the lines 'name = number' in a log; the last one of each name."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*([A-Za-z_][\w.()\[\]@#:]*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def number(word):
    """A SPICE number with its scale suffix (f, p, n, u, m, k, meg), as a float."""
    scale = dict(f=1e-15, p=1e-12, n=1e-9, u=1e-6, m=1e-3, k=1e3)
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", word.lower())
    return float(match[1]) * (1e6 if match[2] == "meg" else scale.get(match[2] or "", 1.0))
