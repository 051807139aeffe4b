"""The product holds the sizes that make size chose (schematic and levels above)."""

from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from hacvar.core import core
from hacvar.penalty import level_above
from hacvar.spice import number

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "size" / "sizes.json"
NETLIST = ROOT / "build" / "netlist" / "lna_core.spice"
REL = 0.01


def _read(path: Path, made_by: str) -> str:
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing: run '{made_by}' first")
    return path.read_text()


@pytest.fixture(scope="module")
def sizes():
    return json.loads(_read(SIZES, "make size"))["product"]["sizes"]


@pytest.fixture(scope="module")
def netlist():
    return _read(NETLIST, "make netlist")


def devices(text: str) -> dict:
    """Instance name -> (nets and model as words, {parameter: number}) for every X line."""
    out = {}
    for line in text.splitlines():
        if not re.match(r"(?i)^x\w+\s", line):
            continue
        words = line.split()
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        out[words[0].upper()] = ([w.upper() for w in plain], {k: number(v) for k, v in params.items()})
    if not out:
        raise AssertionError("no device lines in the netlist")
    return out


def differences(written: str, drawn: str) -> list[str]:
    want, have = devices(written), devices(drawn)
    found = []
    for name, (nets, params) in want.items():
        if name not in have:
            found.append(f"{name}: not in the schematic")
            continue
        if have[name][0] != nets:
            found.append(f"{name}: nets and model {have[name][0]}, the writer's {nets}")
        for key, value in params.items():
            got = have[name][1].get(key)
            if got is None or abs(got - value) > REL * abs(value):
                found.append(f"{name}: {key} = {got}, the writer's {value:.6g}")
    found += [f"{name}: in the schematic, not in the writer's core" for name in have if name not in want]
    return found


def test_core(sizes, netlist):
    assert differences(core(sizes), netlist) == []


def test_above(sizes):
    above = level_above()
    for key in ("lg", "le", "ld"):
        assert above[key] == pytest.approx(sizes[key], rel=REL), key
    assert above["lw"] == pytest.approx(sizes["lw"], rel=1e-3)
    assert above["iref"] == pytest.approx(sizes["iref"], rel=1e-3)


def test_catches(sizes, netlist):
    written = core(sizes)
    bigger_cin = re.sub(r"(?m)^(XCIN .*) w=\S+ l=\S+", r"\1 w=24e-6 l=24e-6", netlist)
    other_net = re.sub(r"(?m)^XQ11 X B1 E1", "XQ11 X B2 E1", netlist)
    extra = netlist + "XCEXTRA B1 E1 cap_cmim w=5e-6 l=5e-6 m=1\n"
    for changed, what in ((bigger_cin, "XCIN: w"), (other_net, "XQ11: nets"), (extra, "XCEXTRA")):
        assert changed != netlist, f"the case for {what} changed nothing"
        assert any(d.startswith(what) for d in differences(written, changed)), what
