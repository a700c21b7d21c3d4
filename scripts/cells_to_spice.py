#!/usr/bin/env python3
"""Turn a Yosys gate-level Verilog netlist of kit cells into a SPICE subcircuit.

Cell pins are written in the order of the kit's own SPICE subcircuits, which
Yosys's write_spice does not follow.
"""

import argparse
import re
import sys

POWER_PINS = {"VPWR", "VPB"}
GROUND_PINS = {"VGND", "VNB"}

TOKEN = re.compile(r"\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bh][0-9a-fA-FxXzZ]+|\d+|[()\[\].,;=:{}]")


class NetlistError(Exception):
    pass


def read_kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    ports = {}
    current = None
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and current is not None:
                ports[current].extend(line[1:].split())
                continue
            current = None
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                current = words[1]
                ports[current] = [w for w in words[2:] if "=" not in w]
    return ports


def read_liberty_directions(path, cells):
    """Pin directions of the given cells, from a Liberty file."""
    directions = {}
    cell = None
    pin = None
    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    with open(path) as handle:
        for line in handle:
            match = cell_pattern.match(line)
            if match:
                cell = match.group(1) if match.group(1) in cells else None
                pin = None
                continue
            if cell is None:
                continue
            match = pin_pattern.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_pattern.match(line)
            if match and pin is not None:
                directions.setdefault(cell, {})[pin] = match.group(1)
                pin = None
    return directions


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        skipped = text[position:match.start()]
        if skipped.strip():
            raise NetlistError(f"unexpected text {skipped.strip()!r}")
        tokens.append(match.group(0).strip())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()!r}")
    return tokens


def parse_verilog(path, top):
    """Ports, assigns and cell instances of one flat module."""
    with open(path) as handle:
        tokens = tokenize(handle.read())

    index = 0

    def peek():
        if index >= len(tokens):
            raise NetlistError("unexpected end of netlist")
        return tokens[index]

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise NetlistError("unexpected end of netlist")
        token = tokens[index]
        index += 1
        if expected is not None and token != expected:
            raise NetlistError(f"expected {expected!r}, found {token!r}")
        return token

    def take_net():
        token = take()
        if token in "()[].,;=:{}":
            raise NetlistError(f"expected a single-bit net, found {token!r}")
        if peek() == "[":
            raise NetlistError(f"part select of {token} is not supported; run splitnets")
        return token

    def take_nets():
        if peek() != "{":
            return [take_net()]
        take("{")
        nets = [take_net()]
        while peek() == ",":
            take(",")
            nets.append(take_net())
        take("}")
        return nets

    modules = {}
    while index < len(tokens):
        take("module")
        name = take()
        ports = []
        if peek() == "(":
            take("(")
            while peek() != ")":
                token = take()
                if token != ",":
                    ports.append(token)
            take(")")
        take(";")
        assigns = []
        instances = []
        while peek() != "endmodule":
            keyword = take()
            if keyword in ("input", "output", "inout", "wire"):
                while take() != ";":
                    pass
            elif keyword == "assign":
                left = take_nets()
                take("=")
                right = take_nets()
                take(";")
                if len(left) != len(right):
                    raise NetlistError(f"assign of {len(right)} bits to {len(left)}")
                assigns.extend(zip(left, right))
            else:
                instance = take()
                pins = {}
                take("(")
                while peek() != ")":
                    take(".")
                    pin = take()
                    take("(")
                    pins[pin] = None if peek() == ")" else take_net()
                    take(")")
                    if peek() == ",":
                        take(",")
                take(")")
                take(";")
                instances.append((keyword, instance, pins))
        take("endmodule")
        modules[name] = (ports, assigns, instances)

    if top not in modules:
        raise NetlistError(f"module {top} not found")
    return modules[top]


def is_constant(net):
    return re.fullmatch(r"\d+'[bh][0-9a-fA-FxXzZ]+", net) is not None


def spice_name(net):
    name = net[1:] if net.startswith("\\") else net
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog, kit, liberty, top, power, ground, source):
    ports, assigns, instances = parse_verilog(verilog, top)
    kit_ports = read_kit_ports(kit)
    cells = {cell for cell, _, _ in instances}
    missing = sorted(cells - set(kit_ports))
    if missing:
        raise NetlistError(f"cells not in the kit's SPICE: {', '.join(missing)}")
    directions = read_liberty_directions(liberty, cells)

    # Net aliases from assign statements
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in assigns:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are shorted; insert a buffer")
        if a in ports or is_constant(b):
            parent[b] = a
        else:
            parent[a] = b

    def node(net):
        net = find(net)
        if is_constant(net):
            value = net.split("'")[1][1:]
            if value == "1":
                return power
            if value == "0":
                return ground
            raise NetlistError(f"undefined constant {net}")
        return spice_name(net)

    used = set()
    lines = [
        f"* Generated by scripts/cells_to_spice.py from the Yosys netlist {source}. Do not edit.",
        f".subckt {top} {' '.join(ports)} {power} {ground}",
    ]
    for cell, instance, pins in instances:
        name = "x" + spice_name(instance).lstrip("_")
        if name in used:
            raise NetlistError(f"duplicate instance name {name}")
        used.add(name)
        nodes = []
        for pin in kit_ports[cell]:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif directions.get(cell, {}).get(pin) == "output":
                nodes.append(f"nc_{name}_{pin.lower()}")
            else:
                raise NetlistError(f"{instance} ({cell}) leaves input {pin} open")
        unknown = set(pins) - set(kit_ports[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has pins {sorted(unknown)} the kit does not")
        lines.append(f"{name} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--kit", required=True, help="the kit's SPICE cell library")
    parser.add_argument("--liberty", required=True, help="Liberty file, for pin directions")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vssd")
    args = parser.parse_args()
    try:
        text = convert(args.verilog, args.kit, args.liberty, args.top,
                       args.power, args.ground, args.verilog)
    except (NetlistError, OSError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
