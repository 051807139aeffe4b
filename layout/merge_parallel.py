"""The project's extraction of esd_clamp: Magic's (signoff extract), with parallel fingers merged.

Magic extracts each of the clamp's 1,848 MOS fingers as a device of its own, and a transient of
the clamp alone then took over three minutes. Devices with the same nets, model and parameters
are exactly parallel, so each such group becomes one instance with m equal to its count.
"""
import re
import sys


def merge(text):
    """(the netlist with every group of identical devices as one instance, devices before, after)."""
    out, groups, order, before = [], {}, [], 0
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            out.append(line)
            continue
        before += 1
        plain = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        count = 1
        kept = []
        for word in params:
            key, value = word.split("=", 1)
            if key.lower() == "m":
                count = int(round(float(value)))
            else:
                kept.append(word)
        key = (tuple(plain), tuple(kept))
        if key not in groups:
            groups[key] = 0
            order.append(key)
            out.append(key)
        groups[key] += count
    if before == 0:
        raise SystemExit("merge_parallel: the netlist holds no devices")
    lines, index = [], 0
    for item in out:
        if isinstance(item, tuple):
            plain, kept = item
            lines.append(f"X{index} " + " ".join(plain + kept) + f" m={groups[item]}")
            index += 1
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", before, len(order)


def main(source, target):
    text = open(source).read()
    if not re.search(r"(?im)^\.subckt\s+esd_clamp\s", text):
        raise SystemExit(f"merge_parallel: {source} holds no .subckt esd_clamp")
    merged, before, after = merge(text)
    header = ("* esd_clamp: the project's extraction (layout/merge_parallel.py), Magic's as signoff extract wrote it,\n"
              f"* with its {before} devices merged into {after} instances of identical parallel fingers\n")
    with open(target, "w") as handle:
        handle.write(header + merged)
    print(f"merge_parallel: wrote {target}: {before} devices as {after} instances")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
