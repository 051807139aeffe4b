"""Each command a new user types first builds what its bench needs, from a clone with no build/ folder."""

from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# command: the build steps its dry run must print before its first simulation, in this order
FIRST_COMMANDS = {
    "make": ["xschem", "hacvar.size", "magic", "layout/extracted.py", "signoff extract"],
    "make sparams CORNER=slow": ["xschem", "magic", "layout/extracted.py", "signoff extract"],
    "make noise CORNER=fast": ["xschem", "magic", "layout/extracted.py", "signoff extract"],
    "make gainstep CORNER=cold": ["xschem", "magic", "layout/extracted.py", "signoff extract", "iverilog"],
    "make esd-pulse": ["xschem", "magic", "layout/extracted.py", "signoff extract"],
    "make model-check CORNER=slow": ["xschem", "magic", "layout/extracted.py", "signoff extract", "openvaf"],
    "make logic": ["xschem", "magic", "layout/extracted.py", "signoff extract", "openvaf"],
}


@pytest.fixture(scope="module")
def clone(tmp_path_factory):
    """The project's tracked files alone, as a fresh clone has them."""
    if shutil.which("git") is None or shutil.which("make") is None:
        pytest.fail("git and make are needed")
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    folder = tmp_path_factory.mktemp("clone")
    for name in files.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    assert not (folder / "build").exists()
    return folder


def dry_run(folder: Path, command: str) -> list[str]:
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(command.split() + ["-n"], cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, f"{command} -n failed: {done.stderr}"
    return done.stdout.splitlines()


@pytest.mark.parametrize("command", list(FIRST_COMMANDS))
def test_builds_before_it_simulates(clone, command):
    lines = dry_run(clone, command)
    first_sim = next((n for n, line in enumerate(lines) if "signoff sim" in line), None)
    assert first_sim is not None, f"{command} runs no bench:\n" + "\n".join(lines)
    at = 0
    for step in FIRST_COMMANDS[command]:
        found = next((n for n, line in enumerate(lines[at:], at) if step in line), None)
        assert found is not None and found < first_sim, f"{command} does not run {step} before its first bench"
        at = found


def test_catches_a_missing_step(clone):
    """The same check on a Makefile whose sparams target lost its extraction: it must fail."""
    makefile = (clone / "Makefile").read_text()
    broken = makefile.replace("sparams noise power gainstep gainstep_ac: netlist extract",
                              "sparams noise power gainstep gainstep_ac: netlist")
    assert broken != makefile, "the sparams rule is no longer written as the test expects"
    (clone / "Makefile.broken").write_text(broken)
    lines = dry_run(clone, "make -f Makefile.broken sparams CORNER=slow")
    first_sim = next(n for n, line in enumerate(lines) if "signoff sim" in line)
    assert not any("layout/extracted.py" in line for line in lines[:first_sim])
