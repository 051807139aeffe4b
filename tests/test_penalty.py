"""The esd_penalty bench's reading of lna_core and its ESD-free reference."""

import re
from pathlib import Path

import pytest

from hacvar import netlist, penalty, size
from hacvar.core import WIRE_LOADS, core

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def product():
    return netlist.cell_text(core(size.DEFAULTS), "lna_core")


def without(text, pattern):
    kept = [line for line in text.splitlines() if not re.match(pattern, line, re.I)]
    assert len(kept) < len(text.splitlines()), f"nothing matched {pattern}"
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("device", ["CIN", "COUT", "CB2", "RDMP", "JVT", "JVB", "JVGS"])
def test_missing_device(product, device):
    with pytest.raises(netlist.NetlistError, match=rf"lna_core has no {device}\b"):
        penalty.esd_free(without(product, rf"X{device}\d*\s"))


@pytest.mark.parametrize("strap", penalty.ESD_STRAPS)
def test_missing_strap(product, strap):
    with pytest.raises(netlist.NetlistError, match=rf"no wire load {strap}\b"):
        penalty.esd_free(without(product, rf"{strap}\s"))


def test_reference(product):
    reference = penalty.esd_free(product)
    names = penalty.devices(reference)
    assert not [name for name in names if re.match(r"X(CW_|CC_)?(JVT|JVB|JVGS)", name)]
    assert len(penalty.ESD_STRAPS) == 4

    # every other device and wire load kept as it was
    kept = {name: line for name, line in penalty.devices(product).items() if not penalty.is_esd(name)}
    assert names == kept
    loads = {f"X{name}" for name in WIRE_LOADS} - set(penalty.ESD_STRAPS)
    assert loads <= set(names)

    # the search's sizes reach CIN and CEX
    sized = penalty.reference_core(reference, dict(size.DEFAULTS, cin=400e-15, cex=30e-15))
    assert "XCIN G B1 cap_cmim w=1.633e-05 l=1.633e-05 m=1" in sized
    assert re.search(r"(?m)^XCEX B1 E1 cap_cmim .*\n\.ends lna_ref$", sized)


def test_xschem_form(product):
    commented = "** sch_path: lna_core.sch\n" + product.replace(".subckt", "**.subckt").replace(".ends", "**.ends") + ".end\n"
    assert netlist.cell_text(commented, "lna_core") == product


def test_repeated_device(product):
    with pytest.raises(netlist.NetlistError, match="repeats the instance XCIN"):
        netlist.cell_text(product.replace(".ends", "XCIN G B1 cap_cmim w=5e-6 l=5e-6 m=1\n.ends"), "lna_core")


@pytest.mark.parametrize("name", ["penalty_garbled.spice", "penalty_cut_short.spice", "missing.spice"])
def test_bad_file(name):
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell(CASES / name, "lna_core")


def test_no_figure_on_failure(monkeypatch, tmp_path, capsys):
    header, given = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    given.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(given))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    monkeypatch.setitem(penalty.SCHEMATICS, "lna_core", CASES / "penalty_garbled.spice")
    with pytest.raises(netlist.NetlistError, match="line 4"):
        penalty.main()
    assert capsys.readouterr().out == ""
