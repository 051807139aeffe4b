"""The project's extraction of lna_core: Magic's wiring capacitance with the schematic's devices."""
import os
import re
import subprocess
import sys

import klayout.db as db

TOP = "lna_core"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}


def flat_gds(gds, out):
    """The top cell flattened, with the labels of the cells below it removed."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(TOP)
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    layout.write(out)


def magic_caps(folder):
    """Run Magic on flat.gds: {(net, net): farads} and Magic's whole sum."""
    script = f"""drc off
gds read flat.gds
load {TOP}
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o magic.spice
quit -noprompt
"""
    with open(os.path.join(folder, "extract.tcl"), "w") as handle:
        handle.write(script)
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
    with open(os.path.join(folder, "extract.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "extract.tcl"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    caps = []
    with open(os.path.join(folder, "magic.spice")) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "Cc" and words[1] != words[2]:
                caps.append((words[1], words[2], number(words[3])))
    if not caps:
        raise SystemExit(f"extracted: Magic found no capacitance; see {folder}/extract.log")
    return caps, bodies(os.path.join(folder, f"{TOP}.ext"))


def bodies(ext):
    """{an rppd body's node: (its two ends)}, from Magic's .ext device lines."""
    found = {}
    for line in open(ext):
        if line.startswith("device rsubckt rppd"):
            names = re.findall(r'"([^"]+)"', line)
            if len(names) != 4:
                raise SystemExit(f"extracted: cannot read the resistor in '{line.strip()}'")
            found[names[1]] = (names[2], names[3])
    return found


def spread(caps, ends):
    """The capacitors with each resistor body's share moved half to each of its ends."""
    for a, b, farads in caps:
        sides = [ends.get(node, (node,)) for node in (a, b)]
        share = farads / (len(sides[0]) * len(sides[1]))
        for one in sides[0]:
            for other in sides[1]:
                yield one, other, share


def number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)[fF]?", word)
    if not match:
        raise SystemExit(f"extracted: cannot read the value '{word}'")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def schematic(path):
    """(ports, device lines, nets) of .subckt lna_core in the schematic."""
    text = open(path).read().replace("\n+", " ")
    # xschem writes a top-level schematic's own .subckt and .ends as comments
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", text)
    lines, inside, ports, devices = text.splitlines(), False, [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == TOP:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside:
            devices.append(line.strip())
    if not devices:
        raise SystemExit(f"extracted: {path} has no .subckt {TOP}")
    nets = set(ports)
    for line in devices:
        nets.update(word for word in line.split()[1:] if "=" not in word and not re.match(r"(npn13G2|diodev|cap_|rppd|sg13_hv_[np]mos)", word, re.I))
    return ports, devices, nets


def main(gds, schematic_path, out):
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), "project_magic")
    os.makedirs(folder, exist_ok=True)
    flat_gds(gds, os.path.join(folder, "flat.gds"))
    caps, ends = magic_caps(folder)
    total = sum(farads for *_, farads in caps)
    caps = list(spread(caps, ends))
    ports, devices, nets = schematic(schematic_path)
    by_lower = {net.lower(): net for net in nets}
    substrate = {"vsubs", "sub!", "vss!", "0", "gnd"}
    kept, lost, seen = {}, 0.0, set()
    for a, b, farads in caps:
        pair = []
        for node in (a, b):
            name = by_lower.get(node.lower()) or ("VSS" if node.lower() in substrate else None)
            pair.append(name)
            if name:
                seen.add(name)
        if None in pair:
            lost += farads
        elif pair[0] != pair[1]:
            key = tuple(sorted(pair))
            kept[key] = kept.get(key, 0.0) + farads
    if missing := sorted(nets - seen - {"VSS"}):
        raise SystemExit(f"extracted: Magic names no net {' '.join(missing)}: label each in the layout")
    lines = [f"* {TOP}: the project's extraction (layout/extracted.py): the schematic's devices, matched by",
             "* the kit's LVS deck, with Magic's wiring capacitance between labelled nets (substrate as VSS).",
             f"* Magic: {total * 1e15:.4g} fF in all; kept {sum(kept.values()) * 1e15:.4g} fF; "
             f"{lost * 1e15:.4g} fF on unlabelled pieces left out.",
             f".subckt {TOP} {' '.join(ports)}", *devices]
    lines += [f"Cw{n} {a} {b} {farads:.6g}" for n, ((a, b), farads) in enumerate(sorted(kept.items()))]
    lines += [f".ends {TOP}", ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"extracted: wrote {out}: {len(devices)} devices, {len(kept)} capacitors, "
          f"{sum(kept.values()) * 1e15:.4g} fF of Magic's {total * 1e15:.4g} fF ({lost * 1e15:.3g} fF left out)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
