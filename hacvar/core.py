"""lna_core's devices and wire loads written from a table of sizes, as the sizing script simulates them."""

import math

PORTS = "RFIN G E1 C2 RFOUT IREF B2R VDDL BSR GLO VDD VSS"
F0 = 24e9
CMIM_F_PER_M2 = 1.5e-3  # cap_cmim, about 1.5 fF/um2: only to turn a capacitance into a square's side
CFIL_SIDE = 30e-6  # CFIL's unit: the largest square cap_cmim that Magic's generator draws
RFIL_WIDTH = 36e-6  # RFIL carries the cascode's whole current, under 0.3 mA per um of rppd width


def cmim_side(farads):
    """The side of a square cap_cmim of about that capacitance, on a 5 nm grid, at least 5 um."""
    side = math.sqrt(max(farads, 1e-15) / CMIM_F_PER_M2)
    return max(5e-6, round(side / 5e-9) * 5e-9)


def rppd_length(ohms, width=0.5e-6):
    """An rppd's length for a resistance, with the kit's formula (260 ohm/sq, 70 ohm.um head), 5 nm grid."""
    length = (ohms - 70e-6 / width) * (width + 6e-9) / 260.0
    return max(0.5e-6, round(length / 5e-9) * 5e-9)


def rppd_ohms(length, width):
    """The kit's formula the other way round: an rppd's resistance from its length and width."""
    return length * 260.0 / (width + 6e-9) + 70e-6 / width


def rppd_width(ohms, length=0.5e-6):
    """A short, wide rppd's width for a low resistance (head and body both fall as 1/w), 5 nm grid."""
    width = (70e-6 + 260.0 * length) / ohms
    return round(width / 5e-9) * 5e-9


# Wire loads (name: net, other net, farads), as lna_core's schematic holds them: the first drawing's
# extraction per net, rounded up by about a tenth, and the input-to-output coupling at its worst expected value.
# Those named after an ESD device are its own straps, which the ESD-free reference leaves out.
WIRE_LOADS = {
    "CW_RFIN": ("RFIN", "VSS", 3e-15),
    "CW_JVT_RFIN": ("RFIN", "VDD", 24e-15),
    "CW_JVB_RFIN": ("RFIN", "VSS", 22e-15),
    "CW_G": ("G", "VSS", 4e-15),
    "CC_G_B1": ("G", "B1", 2e-15),
    "CW_B1": ("B1", "VSS", 22e-15),
    "CW_JVGS_B1": ("B1", "VSS", 5e-15),
    "CC_B1_E1": ("B1", "E1", 16e-15),
    "CW_E1": ("E1", "VSS", 22e-15),
    "CW_JVGS_E1": ("E1", "VSS", 4e-15),
    "CC_E1_X": ("E1", "X", 17e-15),
    "CW_X": ("X", "VSS", 38e-15),
    "CC_B2_X": ("B2", "X", 7.5e-15),
    "CC_C2_X": ("C2", "X", 3.6e-15),
    "CW_B2": ("B2", "VSS", 19e-15),
    "CW_B2D": ("B2D", "VSS", 8.9e-15),
    "CW_C2": ("C2", "VSS", 15e-15),
    "CW_RFOUT": ("RFOUT", "VSS", 5.5e-15),
    "CC_C2_RFOUT": ("C2", "RFOUT", 3.2e-15),
    "CC_G_RFOUT": ("G", "RFOUT", 0.2e-15),
    "CC_G_C2": ("G", "C2", 0.2e-15),
    "CC_RFIN_RFOUT": ("RFIN", "RFOUT", 0.1e-15),
    "CC_RFIN_C2": ("RFIN", "C2", 0.1e-15),
    "CC_B1_C2": ("B1", "C2", 0.5e-15),
    "CC_B1_RFOUT": ("B1", "RFOUT", 0.2e-15),
    "CC_BS_X": ("BS", "X", 10.5e-15),
    "CW_BS": ("BS", "VSS", 29e-15),
    "CC_VDDL_X": ("VDDL", "X", 9.6e-15),
    "CW_BSD": ("BSD", "VSS", 17.6e-15),
    "CW_N": ("N", "VSS", 9e-15),
    "CW_GLO": ("GLO", "VSS", 5e-15),
    "CC_B2_BS": ("B2", "BS", 6.8e-15),
}
ESD_DEVICES = ("JVT", "JVB", "JVGS")


def wire_loads(esd=True, scale=1.0):
    """cparasitic lines of the wire loads; without the ESD devices' own straps when esd is False."""
    return [f"X{name} {a} {b} cparasitic C={c * scale:.4g}" for name, (a, b, c) in WIRE_LOADS.items()
            if esd or name.split("_")[1] not in ESD_DEVICES]


def _npn(name, c, b, e, nx, count):
    return [f"X{name}{i} {c} {b} {e} VSS npn13G2 Nx={nx}" for i in range(1, count + 1)]


def _mos(name, kind, d, g, src, w, l, ng=1):
    body = "VDD" if kind == "pmos" else "VSS"
    return f"X{name} {d} {g} {src} {body} sg13_hv_{kind} w={w} l={l} ng={ng} m=1"


def gain_step(s):
    """The low gain's switch: BS fed as a replica of B2's feed, held at VSS in the high gain; GLO's input stage."""
    # RBS: RB2's length at 2.5 times its width, for QS's 2.5 times Q2's base current
    length = rppd_length(s["rb2"])
    return [
        _mos("MPF", "pmos", "B2F", "VSS", "VDD", 20e-6, 0.45e-6, 4),
        f"XRB2 B2F B2 VSS rppd w=0.5e-6 l={length:.4g} m=1 b=0",
        _mos("MPSW", "pmos", "BSF", "N", "VDD", 50e-6, 0.45e-6, 10),
        f"XRBS BSF BS VSS rppd w=1.25e-6 l={length:.4g} m=1 b=0",
        _mos("MNSW", "nmos", "BS", "N", "VSS", 4e-6, 0.45e-6),
        "XRDS BS BSD VSS rppd w=40e-6 l=0.5e-6 m=1 b=0",
        "XCBS BSD BSR cap_cmim w=20e-6 l=20e-6 m=1",
        _mos("MNPD", "nmos", "GLO", "VDD", "VSS", 0.3e-6, 10e-6),
        _mos("MNIN", "nmos", "N1", "GLO", "VSS", 2e-6, 0.45e-6),
        _mos("MPLD", "pmos", "N1", "VSS", "VDD", 0.5e-6, 2e-6),
        _mos("MPI1", "pmos", "N2", "N1", "VDD", 1e-6, 0.45e-6),
        _mos("MNI1", "nmos", "N2", "N1", "VSS", 0.5e-6, 0.45e-6),
        _mos("MPI2", "pmos", "N", "N2", "VDD", 4e-6, 0.45e-6),
        _mos("MNI2", "nmos", "N", "N2", "VSS", 2e-6, 0.45e-6),
    ]


def core(s, esd=True, name="lna_core", loads=1.0):
    """The core's subcircuit for the sizes s (a dict, see size.DEFAULTS), its wire loads scaled by loads."""
    lines = [f".subckt {name} {PORTS}"]
    lines += _npn("Q1", "X", "B1", "E1", s["q1_nx"], s["q1_n"])
    lines += _npn("Q2", "C2", "B2", "X", s["q2_nx"], s["q2_n"])
    lines += _npn("QS", "VDDL", "BS", "X", s["qs_nx"], s["qs_n"])
    if esd:
        lines += _npn("JVGS", "E1", "E1", "B1", s["jvgs_nx"], s["jvgs_n"])  # diode: cathode (emitter) on B1, anode on E1
        lines += [f"XJVT VDD RFIN VSS diodevdd_4kv m={s['jvt_m']}", f"XJVB VDD RFIN VSS diodevss_4kv m={s['jvb_m']}"]
    elif s.get("cex", 0) > 0:
        side = cmim_side(s["cex"])
        lines.append(f"XCEX B1 E1 cap_cmim w={side:.4g} l={side:.4g} m=1")
    side = cmim_side(s["cin"])
    lines.append(f"XCIN G B1 cap_cmim w={side:.4g} l={side:.4g} m=1")
    side = cmim_side(s["cout"])
    lines.append(f"XCOUT C2 RFOUT cap_cmim w={side:.4g} l={side:.4g} m=1")
    # The mirror: IREF sinks into QREF's collector; QREF's base A hangs from IREF through RREF, which carries
    # QREF's base current and so drops what RBAL drops with Q1's (ratio times larger) base current.
    lines += _npn("QREF", "IREF", "A", "VSS", 1, s["qref_n"])
    ratio = s["q1_nx"] * s["q1_n"] / s["qref_n"]  # the mirror's emitter ratio
    lines.append(f"XRREF IREF A VSS rppd w=0.5e-6 l={rppd_length(s['rbal'] * ratio):.4g} m=1 b=0")
    lines.append(f"XRBAL IREF B1 VSS rppd w=0.5e-6 l={rppd_length(s['rbal']):.4g} m=1 b=0")
    lines += gain_step(s)
    side = cmim_side(s["cb2"])
    # RDMP damps Q2's base return above CB2's series resonance with LW, where Q2's base turns inductive
    lines.append(f"XRDMP B2 B2D VSS rppd w={rppd_width(s['rdmp']):.4g} l=0.5e-6 m=1 b=0")
    lines.append(f"XCB2 B2D B2R cap_cmim w={side:.4g} l={side:.4g} m=1")
    # RSH loads the output above the band, where Q2's inductive base return would make it negative;
    # ROUT gives the output port some loss below the band, where the input-output coupling meets two lossless ports
    lines.append(f"XRSH VDDL C2 VSS rppd w=1e-6 l={rppd_length(s['rsh'], 1e-6):.4g} m=1 b=0")
    lines.append(f"XROUT RFOUT VSS VSS rppd w=0.5e-6 l={rppd_length(s['rout']):.4g} m=1 b=0")
    # LD's supply end VDDL, filtered from VDD: RFIL damps the supply line's resonance with CFIL
    lines.append(f"XRFIL VDD VDDL VSS rppd w={RFIL_WIDTH:.4g} l={rppd_length(s['rfil'], RFIL_WIDTH):.4g} m=1 b=0")
    lines.append(f"XCFIL VDDL VSS cap_cmim w={CFIL_SIDE:.4g} l={CFIL_SIDE:.4g} m={s['cfil_units']}")
    if loads:
        lines += wire_loads(esd, loads)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
