"""The flow command bench: gain_ctrl through the kit's stock OpenROAD flow, then OpenSTA at slow and fast."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "gain_ctrl"
CONFIG = DESIGN / "config.mk"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "sta")
# signoff runs benches side by side, so the flow keeps to two threads (G6)
NUM_CORES = 2
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$", re.M)


class FlowError(Exception):
    pass


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise FlowError("FLOW_HOME is not set: point it at the OpenROAD flow's flow folder (/opt/orfs/flow here)")
    home = Path(home)
    if not (home / "Makefile").is_file() or not (home / "platforms" / "ihp-sg13g2").is_dir():
        raise FlowError(f"FLOW_HOME={home} holds no OpenROAD flow with the ihp-sg13g2 platform")
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"{', '.join(missing)} not on PATH: the flow needs {', '.join(TOOLS)}")
    return home


def make_command(home, work, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={NUM_CORES}", *targets]


def flow_variables(home, work, names):
    """The flow's own values of some variables (its print-NAME targets)."""
    run = subprocess.run(make_command(home, work, "-s", *(f"print-{name}" for name in names)),
                         capture_output=True, text=True)
    values = dict(re.findall(r"^(\w+): (.*)$", run.stdout, re.M))
    missing = [name for name in names if not values.get(name, "").strip()]
    if run.returncode or missing:
        raise FlowError(f"the flow printed no {', '.join(missing) or 'variables'}: {run.stderr.strip()[-400:]}")
    return {name: values[name].split() for name in names}


def run_flow(home, work, log):
    with open(log, "w") as out:
        run = subprocess.run(make_command(home, work), stdout=out, stderr=subprocess.STDOUT)
    if run.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped (exit {run.returncode}); the end of {log}:\n" + "\n".join(tail))


# each corner in its own session, with only its own Liberty read

def corner_timing(corner, liberty, results, folder):
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    env = dict(os.environ, STA_LIBERTY=" ".join(liberty), STA_NETLIST=str(netlist), STA_SPEF=str(spef),
               STA_SDC=str(DESIGN / "constraint.sdc"))
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as out:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(DESIGN / "sta.tcl")], env=env,
                             stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in ("setup_slack_ns", "hold_slack_ns", "period_ns") if name not in figures]
    if run.returncode or missing or re.search(r"^Error", text, re.M):
        raise FlowError(f"OpenSTA at {corner} printed no {', '.join(missing) or 'clean run'}; see {log}")
    return figures


# detailed-route DRC and antenna violations

def drc_count(report, route_log):
    """Violations in detailed routing's DRC report, which must agree with the router's last count."""
    if not report.is_file():
        raise FlowError(f"no detailed-route DRC report {report}")
    text = report.read_text(errors="replace")
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError(f"{report} holds no violation the bench can read")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"{report} lists {count} violations, the router's log {counts[-1]}")
    return count


def antenna_count(report, route_log):
    """Nets that break the antenna rule at the flow's last check, which writes the report."""
    if not report.is_file():
        raise FlowError(f"no antenna report {report}")
    counts = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", route_log)
    if not counts:
        raise FlowError("the detailed router's log gives no antenna check")
    count = int(counts[-1])
    if (count == 0) != (not report.read_text(errors="replace").strip()):
        raise FlowError(f"{report} does not agree with the log's {count} antenna violations")
    return count


def cell_figures(metrics_file):
    if not metrics_file.is_file():
        raise FlowError(f"the flow wrote no {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    try:
        return {"cell_count": metrics["finish__design__instance__count__stdcell"],
                "cell_area_um2": metrics["finish__design__instance__area__stdcell"],
                "die_area_um2": metrics["finish__design__die__area"]}
    except KeyError as error:
        raise FlowError(f"{metrics_file} has no {error}") from None


def main():
    home = flow_home()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)

    paths = flow_variables(home, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                                        "FAST_LIB_FILES"])
    results, reports, logs = (Path(paths[name][0]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    start = time.monotonic()
    run_flow(home, work, folder / "flow.log")
    minutes = (time.monotonic() - start) / 60

    timing = {corner: corner_timing(corner, paths[f"{corner.upper()}_LIB_FILES"], results, folder)
              for corner in CORNERS}
    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"the flow wrote no {route_log}")
    route_text = route_log.read_text(errors="replace")
    violations = (drc_count(reports / "5_route_drc.rpt", route_text)
                  + antenna_count(reports / "drt_antennas.log", route_text))

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {min(timing[corner]['setup_slack_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(timing[corner]['hold_slack_ns'] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    print(f"period_ns = {max(timing[corner]['period_ns'] for corner in CORNERS):.4f}")
    for name, value in cell_figures(logs / "6_report.json").items():
        print(f"{name} = {value:g}")
    print(f"flow_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
