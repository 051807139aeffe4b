"""The flow bench's reading of the router's reports, and its refusal to run without the flow or its tools."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hacvar import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def log(name: str) -> str:
    return (CASES / name).read_text()


# detailed-route DRC

def test_clean_route_counts_zero():
    assert flow.drc_count(CASES / "drc_clean.rpt", log("route_clean.log")) == 0
    assert flow.antenna_count(CASES / "antenna_clean.log", log("route_clean.log")) == 0


def test_report_with_two_shorts():
    assert flow.drc_count(CASES / "drc_two_shorts.rpt", log("route_two_shorts.log")) == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow.FlowError, match="lists 2 violations"):
        flow.drc_count(CASES / "drc_two_shorts.rpt", log("route_clean.log"))


def test_garbled_report_fails():
    with pytest.raises(flow.FlowError, match="no violation the bench can read"):
        flow.drc_count(CASES / "drc_garbled.rpt", log("route_clean.log"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no detailed-route DRC report"):
        flow.drc_count(tmp_path / "5_route_drc.rpt", log("route_clean.log"))


def test_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no count of violations"):
        flow.drc_count(CASES / "drc_clean.rpt", "[INFO DRT-0195] Start 0th optimization iteration.\n")


# antenna check: the last one in the log is the one that wrote the report

def test_last_antenna_check_counts():
    assert flow.antenna_count(CASES / "antenna_one_net.log", log("route_one_antenna.log")) == 1


def test_antenna_report_that_disagrees_fails():
    with pytest.raises(flow.FlowError, match="does not agree"):
        flow.antenna_count(CASES / "antenna_one_net.log", log("route_clean.log"))
    with pytest.raises(flow.FlowError, match="does not agree"):
        flow.antenna_count(CASES / "antenna_clean.log", log("route_one_antenna.log"))


def test_missing_antenna_check_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no antenna report"):
        flow.antenna_count(tmp_path / "drt_antennas.log", log("route_clean.log"))
    with pytest.raises(flow.FlowError, match="no antenna check"):
        flow.antenna_count(CASES / "antenna_clean.log", "[INFO DRT-0199]   Number of violations = 0.\n")


# the flow and its tools

@pytest.fixture
def fake_flow(tmp_path):
    home = tmp_path / "flow"
    (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (home / "Makefile").write_text("all:\n")
    return home


def test_unset_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.FlowError, match="FLOW_HOME is not set"):
        flow.flow_home()


def test_flow_home_without_the_platform_fails(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow.FlowError, match="no OpenROAD flow with the ihp-sg13g2 platform"):
        flow.flow_home()


@pytest.mark.parametrize("tool", ["yosys", "openroad", "sta"])
def test_missing_tool_fails(monkeypatch, fake_flow, tool):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow))
    monkeypatch.setattr(flow.shutil, "which", lambda name: None if name == tool else f"/usr/bin/{name}")
    with pytest.raises(flow.FlowError, match=rf"^{tool} not on PATH"):
        flow.flow_home()


def test_present_tools_pass(monkeypatch, fake_flow):
    monkeypatch.setenv("FLOW_HOME", str(fake_flow))
    monkeypatch.setattr(flow.shutil, "which", lambda name: f"/usr/bin/{name}")
    assert flow.flow_home() == fake_flow


def test_bench_without_the_flow_exits_with_its_reason(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("FLOW_HOME", None)
    run = subprocess.run([sys.executable, "-m", "hacvar.flow"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "flow: FLOW_HOME is not set" in run.stderr
    assert "setup_slack_ns" not in run.stdout
