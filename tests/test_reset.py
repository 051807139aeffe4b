"""gain_ctrl's reset test on the product's RTL, on each planted logic fault, and on a broken build."""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hacvar import reset  # noqa: E402

LOCKED = ("unknown", "wrong", "samples", "stopped")


def patched_rtl(folder: Path, fault: str) -> Path:
    """A copy of rtl/ with the fault's patch applied, as signoff plants it."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rtl" / "gain_ctrl.sv"


def test_rtl_meets_every_row(tmp_path):
    status, output, found = reset.run(tmp_path)
    assert status == 0, output
    assert found["unknown"] == 0
    assert found["wrong"] == 0
    assert found["samples"] >= 2000
    assert found["stopped"] >= 2
    assert found["rule_misses"] == 0
    assert found["short_gaps"] > 0 and found["minimum_gaps"] > 0 and found["idle_gaps"] > 0


def test_sync_reset_on_glo_is_unknown(tmp_path):
    """glo stays X at power-up with the clock stopped, and the test stops at that first sample."""
    status, output, found = reset.run(tmp_path / "run", patched_rtl(tmp_path, "glo_sync_reset"))
    assert status != 0
    assert found["unknown"] == 1, output
    assert found["wrong"] == 0
    assert found["stopped"] >= 1


def test_removed_gap_gate_misses_the_rule(tmp_path):
    status, output, found = reset.run(tmp_path / "run", patched_rtl(tmp_path, "gap_gate_removed"))
    assert status != 0
    assert found["unknown"] == 0 and found["wrong"] == 0
    assert found["rule_misses"] > 0, output


def test_rows_mode_leaves_the_fault_to_the_rows(tmp_path, capsys):
    """Under signoff the failed test exits 0 with its figures printed, and without vvp's FATAL line."""
    rtl = patched_rtl(tmp_path, "glo_sync_reset")
    assert reset.main(["--rows", "--rtl", str(rtl), "--out", str(tmp_path / "rows")]) == 0
    printed = capsys.readouterr().out
    assert "unknown = 1" in printed and "FATAL" not in printed
    assert all(f"{name} = " in printed for name in LOCKED)
    assert reset.main(["--rtl", str(rtl), "--out", str(tmp_path / "plain")]) == 1


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "gain_ctrl.sv"
    broken.write_text((ROOT / "rtl" / "gain_ctrl.sv").read_text().replace("endmodule", ""))
    with pytest.raises(reset.ResetError, match="iverilog failed"):
        reset.run(tmp_path / "run", broken)
    assert reset.main(["--rows", "--rtl", str(broken), "--out", str(tmp_path / "rows")]) == 1


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert reset.main(["--rows", "--out", str(tmp_path / "run")]) == 1
