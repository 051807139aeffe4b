"""The planted fault one_qref must move the model's figures as well as failing its own row."""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "one_qref.patch"
LEFT_OUT = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")


def model_bench(project, out):
    """model.json of the model bench at tt, run in the given project folder."""
    run = subprocess.run(["signoff", "sim", "signoff/hacvar.toml", "model", "--corner", "tt", "--out", str(out)],
                         cwd=project, capture_output=True, text=True, timeout=600)
    record = Path(out) / "spec" / "model" / "tt" / "model.json"
    if run.returncode != 0 or not record.is_file():
        pytest.fail(f"the model bench in {project} gave no model.json:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return json.loads(record.read_text())


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    """The model bench on the product and on a copy with one_qref applied and rebuilt."""
    if shutil.which("signoff") is None or shutil.which("patch") is None:
        pytest.fail("signoff and patch must be on PATH")
    for built in ("build/netlist/lna_core.spice", "build/extracted/lna_core_project.spice", "build/model/hacvar.osdi"):
        if not (ROOT / built).is_file():
            pytest.fail(f"no {built}: run make netlist extract model first")
    work = tmp_path_factory.mktemp("one_qref")
    copy = work / "project"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, check=True, capture_output=True)
    build = subprocess.run(["make", "netlist", "extract", "model"], cwd=copy, capture_output=True, text=True,
                           env=dict(os.environ), timeout=600)
    if build.returncode != 0:
        pytest.fail(f"the faulty copy did not build:\n{build.stdout[-2000:]}\n{build.stderr[-2000:]}")
    return model_bench(ROOT, work / "product"), model_bench(copy, work / "fault")


def test_fault_raises_the_model_supply_current(both):
    product, fault = both
    assert fault["parameters"]["idd"] > 1.2 * product["parameters"]["idd"]


def test_fault_moves_the_model_gain(both):
    product, fault = both
    assert fault["model"]["s21_db"] - product["model"]["s21_db"] > 0.3


def test_fault_moves_the_model_intercept(both):
    product, fault = both
    assert abs(fault["model"]["iip3"]["iip3_dbm"] - product["model"]["iip3"]["iip3_dbm"]) > 0.5


def test_model_still_follows_the_faulty_transistors(both):
    _, fault = both
    assert abs(fault["model"]["s21_db"] - fault["transistors"]["s21_db"]) < 1.0
