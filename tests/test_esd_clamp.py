"""esd_clamp on its own jig decks (tests/cases/clamp_*.sp): the PS event, hold time, power-up, leakage, threshold."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL_SCH = ROOT / "cells" / "esd_clamp.sch"
DRAWN = ROOT / "build" / "extracted" / "esd_clamp_project.spice"  # make extract
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
XSCHEMRC = KIT / "libs.tech" / "xschem" / "xschemrc"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
NGSPICE_TIMEOUT = 120  # seconds, one run

# Corners of signoff/hacvar.limits.toml; diodes follow the MOS corner.
CORNERS = {
    "tt": dict(MOS="mos_tt", RES="res_typ", CAP="cap_typ", DIO="dio_tt", TEMP=27),
    "slow": dict(MOS="mos_ss", RES="res_wcs", CAP="cap_wcs", DIO="dio_ss", TEMP=125),
    "cold": dict(MOS="mos_ss", RES="res_wcs", CAP="cap_wcs", DIO="dio_ss", TEMP=-40),
    "fast": dict(MOS="mos_ff", RES="res_bcs", CAP="cap_bcs", DIO="dio_ff", TEMP=-40),
}

PEAK_TARGET_TT = 2.4  # V, design target at tt
PEAK_TARGET_CORNER = 2.7  # V, design target at slow, cold and fast
PEAK_HARD_LIMIT = 3.0  # V, signoff esd_ps_vdd at every corner
LEAK_LIMIT = 10e-6  # A at 1.58 V
T_GATE_CHECK = 1.5e-9  # s, "clamp on after the pulse"
PULSE_END = 1.4e-9  # s


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    """Netlist the cell and prepare a run folder with the kit's .spiceinit."""
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} not found on PATH")
    for f in (CELL_SCH, XSCHEMRC, SPICEINIT):
        if not f.is_file():
            pytest.fail(f"missing file: {f}")
    d = tmp_path_factory.mktemp("esd_clamp")
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    proc = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "-o", str(d), str(CELL_SCH)],
        capture_output=True, text=True, timeout=120, cwd=ROOT,
    )
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        pytest.fail(f"xschem failed ({proc.returncode}):\n{log}")
    if re.search(r"warning|error|unconnected|not found", log, re.I):
        pytest.fail(f"xschem reported a problem:\n{log}")
    raw = d / "esd_clamp.spice"
    if not raw.is_file():
        pytest.fail(f"xschem wrote no netlist: {raw}")
    text = raw.read_text()
    if not re.search(r"^\*\*\.subckt esd_clamp VDD VSS\s*$", text, re.M):
        pytest.fail("netlist has no '**.subckt esd_clamp VDD VSS' line")
    # xschem comments the top level's .subckt/.ends: make it a subcircuit.
    lines = []
    for line in text.splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    cell = d / "esd_clamp_sub.spice"
    cell.write_text("\n".join(lines) + "\n")
    init = SPICEINIT.read_text() + "\nset num_threads=1\n"
    (d / ".spiceinit").write_text(init)
    return dict(dir=d, raw=text, cell=cell)


def run_deck(work, case, tag, **subst):
    """Fill a tests/cases deck, run ngspice once, return (stdout, data path)."""
    src = CASES / f"{case}.sp"
    if not src.is_file():
        pytest.fail(f"missing case deck: {src}")
    d = work["dir"]
    out = d / f"{case}_{tag}.dat"
    if out.exists():
        out.unlink()
    deck = src.read_text()
    subst = dict(subst, CELL=str(work["cell"]), OUT=str(out))
    for k, v in subst.items():
        deck = deck.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z]+@", deck)
    if left:
        pytest.fail(f"{case}: unfilled placeholders {left}")
    path = d / f"{case}_{tag}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    proc = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True,
                          cwd=d, env=env, timeout=NGSPICE_TIMEOUT)
    log = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"^\s*error|timestep too small|singular matrix|"
                                         r"could not find|no such", log, re.I | re.M):
        pytest.fail(f"ngspice {case} {tag} failed ({proc.returncode}):\n{log[-3000:]}")
    return log, out


def load(out, ncols):
    """wrdata file: (time, v1, time, v2, ...) -> time, [v1, v2, ...]."""
    if not out.is_file():
        pytest.fail(f"ngspice wrote no data: {out}")
    a = np.loadtxt(out)
    if a.ndim != 2 or a.shape[1] != 2 * ncols or a.shape[0] < 10:
        pytest.fail(f"unexpected data shape {a.shape} in {out}")
    return a[:, 0], [a[:, 2 * k + 1] for k in range(ncols)]


def value(log, name):
    m = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not m:
        pytest.fail(f"no value for {name} in ngspice output:\n{log[-2000:]}")
    return float(m.group(1))


_vth_cache = {}


def vth(work, corner):
    if corner not in _vth_cache:
        c = CORNERS[corner]
        log, _ = run_deck(work, "clamp_vth", corner, MOS=c["MOS"], TEMP=c["TEMP"])
        _vth_cache[corner] = value(log, "@n.xm.nsg13_hv_nmos[vth]")
    return _vth_cache[corner]


def ps_event(work, corner):
    log, out = run_deck(work, "clamp_ps", corner, **CORNERS[corner])
    t, (vdd, g, rc, pad) = load(out, 4)
    i = int(np.argmax(vdd))
    return dict(
        peak=float(vdd[i]), t_peak=float(t[i]), g_at_peak=float(g[i]),
        g_15=float(np.interp(T_GATE_CHECK, t, g)),
        vdd_15=float(np.interp(T_GATE_CHECK, t, vdd)),
        vdd_flat=float(np.interp(1.0e-9, t, vdd)),
        vth=vth(work, corner),
    )


def report(tag, r):
    print(f"\n[esd_clamp {tag}] VDD peak {r['peak']:.3f} V at {r['t_peak'] * 1e12:.0f} ps, "
          f"gate {r['g_at_peak']:.3f} V at the peak; VDD {r['vdd_flat']:.3f} V on the flat "
          f"(1.0 ns); at 1.5 ns gate {r['g_15']:.3f} V, VDD {r['vdd_15']:.3f} V; "
          f"clamp vth {r['vth']:.3f} V")


def test_netlist(work):
    text = work["raw"]
    dev = {m.group(1): m.group(0) for m in re.finditer(r"^(X\w+) .*$", text, re.M)}
    assert set(dev) == {"XCDD", "XRT", "XCT", "XMP", "XMN", "XMCL", "XCW_VDD", "XCW_G", "XCW_RC"}, dev
    assert re.match(r"XRT VDD RC VSS rppd ", dev["XRT"]), dev["XRT"]
    assert "sub!" not in text
    assert re.match(r"XCDD VDD VSS cap_cmim ", dev["XCDD"])
    assert re.match(r"XCT RC VSS cap_cmim ", dev["XCT"])
    assert re.match(r"XMP G RC VDD VDD sg13_hv_pmos ", dev["XMP"])
    assert re.match(r"XMN G RC VSS VSS sg13_hv_nmos ", dev["XMN"])
    assert re.match(r"XMCL VDD G VSS VSS sg13_hv_nmos ", dev["XMCL"])
    for name in ("XMP", "XMN", "XMCL"):
        for p in ("as", "ad", "ps", "pd"):
            m = re.search(rf"\b{p}=([0-9.eE+-]+)", dev[name])
            assert m and float(m.group(1)) > 0, f"{name} lacks {p}"
    assert "lv_" not in text  # every MOS is sg13_hv


def test_ps_tt(work):
    r = ps_event(work, "tt")
    report("tt", r)
    assert r["peak"] < PEAK_TARGET_TT
    assert r["g_15"] > r["vth"], "clamp gate below threshold at 1.5 ns"


@pytest.mark.parametrize("corner", ["slow", "cold", "fast"])
def test_ps_corner(work, corner):
    r = ps_event(work, corner)
    report(corner, r)
    assert r["peak"] < PEAK_HARD_LIMIT
    assert r["peak"] < PEAK_TARGET_CORNER


def test_hold(work):
    """The trigger holds the gate above threshold well past the 1.4 ns pulse."""
    log, out = run_deck(work, "clamp_hold", "tt", TFLAT="300n", TSTOP="300n", **CORNERS["tt"])
    t, (vdd, g, rc) = load(out, 3)
    vt = vth(work, "tt")
    on = g > vt
    start = int(np.argmax(on))
    if not on[start]:
        pytest.fail("clamp gate never rose above threshold")
    off = np.nonzero(~on[start:])[0]
    t_hold = float(t[start + off[0]]) if off.size else float(t[-1])
    print(f"\n[esd_clamp hold] 0.5 A held: gate above vth {vt:.3f} V until {t_hold * 1e9:.1f} ns "
          f"({'released' if off.size else 'still on at the end'}); VDD before release "
          f"{float(np.interp(min(t_hold, t[-1]) * 0.5, t, vdd)):.3f} V")
    assert t_hold > 10 * PULSE_END


def ramp(work):
    log, out = run_deck(work, "clamp_ramp", "tt", VDD=1.58, TRAMP="1u", TSTOP="3u", **CORNERS["tt"])
    t, (vdd, g, rc, isup, iclamp) = load(out, 5)
    r = dict(vt=vth(work, "tt"), g_max=float(g.max()), iclamp_max=float(np.abs(iclamp).max()),
             i_end=float(np.interp(3e-6, t, isup)), i_ramp=float(isup[t <= 1e-6].max()),
             vdd_at_g_max=float(vdd[int(np.argmax(g))]))
    print(f"\n[esd_clamp ramp] 1 us to 1.58 V: gate max {r['g_max'] * 1e3:.1f} mV at VDD "
          f"{r['vdd_at_g_max']:.3f} V (vth {r['vt']:.3f} V), supply current max during ramp "
          f"{r['i_ramp'] * 1e6:.2f} uA, at 3 us {r['i_end'] * 1e9:.3f} nA, clamp drain current max "
          f"{r['iclamp_max'] * 1e6:.2f} uA")
    return r


def test_ramp_no_fire(work):
    """A 1 us power-up to 1.58 V must not fire the clamp: gate below threshold, clamp current
    below the leakage bar all through the ramp."""
    r = ramp(work)
    assert r["g_max"] < r["vt"]
    assert r["iclamp_max"] < LEAK_LIMIT
    assert abs(r["i_end"]) < LEAK_LIMIT


def test_ramp_gate_margin(work):
    """Design margin: the clamp gate stays below half its threshold during the power-up."""
    r = ramp(work)
    assert r["g_max"] < 0.5 * r["vt"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """A run folder for the drawn clamp's extraction (make extract writes it)."""
    if not DRAWN.is_file():
        pytest.fail(f"{DRAWN.relative_to(ROOT)} is missing: run 'make extract' first")
    if not SPICEINIT.is_file():
        pytest.fail(f"missing file: {SPICEINIT}")
    d = tmp_path_factory.mktemp("esd_clamp_drawn")
    (d / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    return dict(dir=d, cell=DRAWN)


def test_drawn_ps(drawn):
    """The drawn clamp in the PS event: the same targets as the schematic's."""
    for corner in CORNERS:
        r = ps_event(drawn, corner)
        report(f"drawn {corner}", r)
        assert r["peak"] < (PEAK_TARGET_TT if corner == "tt" else PEAK_TARGET_CORNER)
        assert r["g_15"] > r["vth"], "clamp gate below threshold at 1.5 ns"


def test_drawn_ramp(drawn):
    """The drawn clamp on a 1 us power-up to 1.58 V: the gate stays under half its threshold, and the
    supply current settles under the leakage bar."""
    log, out = run_deck(drawn, "clamp_ramp_drawn", "tt", VDD=1.58, TRAMP="1u", TSTOP="3u", **CORNERS["tt"])
    t, (vdd, g, rc, isup) = load(out, 4)
    vt, g_max, i_end = vth(drawn, "tt"), float(g.max()), float(np.interp(3e-6, t, isup))
    print(f"\n[esd_clamp drawn ramp] 1 us to 1.58 V: gate max {g_max * 1e3:.1f} mV at VDD "
          f"{float(vdd[int(np.argmax(g))]):.3f} V (vth {vt:.3f} V), supply current at 3 us {i_end * 1e9:.3f} nA")
    assert g_max < 0.5 * vt
    assert abs(i_end) < LEAK_LIMIT


@pytest.mark.parametrize("temp", [27, 125])
def test_leakage(work, temp):
    c = dict(CORNERS["tt"], TEMP=temp)
    log, _ = run_deck(work, "clamp_leak", f"tt{temp}", VDD=1.58, **c)
    i = value(log, "isup")
    print(f"\n[esd_clamp leak] 1.58 V, tt, {temp} C: {i * 1e9:.3f} nA")
    assert 0 <= i < LEAK_LIMIT
