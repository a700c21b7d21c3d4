"""Edits of the core's netlist that a bench needs: an element added on an inner net of bagwick_core."""

import re


class NetlistError(ValueError):
    """The netlist lacks the subcircuit or the net that an edit needs."""


def add_to_subcircuit(text, subcircuit, line, net):
    """text with line added just before the .ends of subcircuit; net must be a node of that subcircuit."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(subcircuit)}\s.*?^\.ends\b[^\n]*$", text)
    if not found:
        raise NetlistError(f"the netlist holds no subcircuit {subcircuit}")
    lines = found[0].split("\n")
    if not any(net in row.split()[1:] for row in lines[:-1] if row and row[0] not in "*."):
        raise NetlistError(f"no net {net} in subcircuit {subcircuit}")
    lines.insert(len(lines) - 1, line)
    return text[:found.start()] + "\n".join(lines) + text[found.end():]
