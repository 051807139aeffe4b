"""Reading one cell out of a netlist file, as the benches and the sizing need it."""

import re
from pathlib import Path


class NetlistError(ValueError):
    """A netlist the bench reads is missing, garbled, or lacks a device or wire load it needs."""


# reading a cell

def _joined(text):
    """Lines with their continuations (+, and *+ after xschem's commented .subckt) joined."""
    lines = []
    for line in text.splitlines():
        if lines and (line.startswith("+") or line.startswith("*+") and lines[-1].lower().startswith("**.subckt")):
            lines[-1] += " " + line.lstrip("*+")
        else:
            lines.append(line)
    return lines


def read_cell(path, cell):
    """The subcircuit cell from a netlist file, as plain .subckt ... .ends text with device lines only."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"can't read {path}: {error}") from None
    return cell_text(text, cell, path)


def cell_text(text, cell, path="netlist"):
    # xschem comments out its top cell's .subckt and .ends, so both forms are read
    body, state = [], "outside"
    for number, line in enumerate(_joined(text), 1):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if state == "outside" and head in (".subckt", "**.subckt") and len(words) > 1:
            if words[1].lower() != cell.lower():
                state = "other"
            elif body:
                raise NetlistError(f"{path}: {cell} is defined twice")
            else:
                state = "inside"
                body.append(" ".join([".subckt", cell] + words[2:]))
        elif state == "other":
            state = "outside" if head in (".ends", "**.ends") else state
        elif state == "inside" and head in (".ends", "**.ends"):
            state = "outside"
            body.append(f".ends {cell}")
        elif line.startswith("*"):
            continue
        elif state == "inside":
            if not re.fullmatch(r"[a-z]\w*", head) or len(words) < 3 or "=" in words[1] + words[2]:
                raise NetlistError(f"{path}: line {number} is not a device line: {line.strip()[:60]!r}")
            if any(entry.split()[0].upper() == words[0].upper() for entry in body):
                raise NetlistError(f"{path}: line {number} repeats the instance {words[0]}")
            body.append(" ".join(words))
        elif not head.startswith("."):
            raise NetlistError(f"{path}: line {number} is not a netlist line: {line.strip()[:60]!r}")
    if state == "inside":
        raise NetlistError(f"{path}: {cell} has no .ends (cut short?)")
    if not body:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return "\n".join(body) + "\n"
