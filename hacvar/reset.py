"""The reset command bench: gain_ctrl's reset test compiled by Icarus into the run's folder and run there.

The testbench exits non-zero on its first unknown output, on a wrong one and on a miss of the rule. Under
signoff (--rows) a test that stopped on its own verdict exits 0, so that its figures fail their rows: a
bench that exits non-zero gives no figures at all. A missing tool, a compile error, a crash or a missing
figure still fails the bench.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "rtl" / "tb" / "reset_tb.sv"
RTL = ROOT / "rtl" / "gain_ctrl.sv"
FIGURES = ("unknown", "wrong", "samples", "stopped", "rule_misses")
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+)$")
VERDICT = "reset_tb: failed"


class ResetError(Exception):
    pass


def figures(text: str) -> dict[str, int]:
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match[1]] = int(match[2])
    return found


def run(folder: Path, rtl: Path = RTL, seed: int | None = None, overrides: dict[str, int] | None = None):
    """Compile and run the reset test; returns vvp's exit status, its output and the figures it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb"]
    for name, value in (overrides or {}).items():
        command += ["-P", f"reset_tb.{name}={value}"]
    compiled = subprocess.run(command + [str(TESTBENCH), str(rtl)], capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    command = ["vvp", "-n", str(image)]
    if seed is not None:
        command.append(f"+seed={seed}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "reset_tb.log").write_text(output)
    return done.returncode, output, figures(done.stdout)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="gain_ctrl source (default: the product's)")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/reset)")
    parser.add_argument("--seed", type=int, help="the stimulus seed (default: the testbench's own)")
    parser.add_argument("--rows", action="store_true", help="leave a failed test to the rows (signoff's command)")
    args = parser.parse_args(argv)

    folder = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        status, output, found = run(folder, args.rtl, args.seed)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    if args.rows:
        # vvp's FATAL line would void the run's figures, so the full output stays in reset_tb.log
        for line in output.splitlines():
            if FIGURE_LINE.match(line.strip()) or line.startswith("reset_tb: ") and VERDICT not in line:
                print(line)
    else:
        sys.stdout.write(output)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"reset: the testbench printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    if status == 0:
        return 0
    if args.rows and VERDICT in output:
        print("reset: the test failed; its figures are left to the rows", file=sys.stderr)
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
