"""Loop gain and phase margin of the bias loop, broken at the error amplifier's output: command bench bias_margin."""

import dataclasses
import math
import re
import sys

from . import ngspice
from .loop import LoopError, margins, probe_loop_gain, read_probe_runs
from .measure import InputError
from .netlist import NetlistError, add_to_subcircuit

PARTS = ["bench/macro.inc", "bench/rf_fixture.inc"]
SCHEMATIC = ngspice.ROOT / "spice/bias.spice"
CORE = "bagwick_core"
OUTPUT = "vbias"
DRIVER = "vbias_amp"
GROUND = "vssa"
PROBE = [f"vprobe {OUTPUT} {DRIVER} dc 0 ac 0", f"iprobe 0 {OUTPUT} dc 0 ac 0"]
SWEEP = "dec 50 1k 10g"
DATA = "loop.txt"

CONTROL = """
.control
set num_threads=1
set numdgt=15
set wr_singlescale
save v(xmacro.xcore.{output}) i(v.xmacro.xcore.vprobe)

* port 1 carries an AC source of its own for the S-parameter benches
alter @vport1[acmag]=0

* run 1, voltage injection; run 2, current injection
alter @v.xmacro.xcore.vprobe[acmag]=1
ac {sweep}
alter @v.xmacro.xcore.vprobe[acmag]=0
alter @i.xmacro.xcore.iprobe[acmag]=1
ac {sweep}
wrdata {data} ac1.v(xmacro.xcore.{output}) ac2.i(v.xmacro.xcore.vprobe)
.endc
"""


@dataclasses.dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def other_diffusion(self, net):
        """The drain or source that is not on net, or None if neither is."""
        drain, source = self.nodes[0], self.nodes[2]
        return source if drain == net else drain if source == net else None


def _subcircuit(text, name):
    """The match of subcircuit name in text, with its continuation lines joined."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text)
    if not found:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    return found, re.sub(r"\n\+", " ", found[0]).split("\n")


def _device(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return Device(words[0], plain[:-1], plain[-1], params)


def _transistors(lines):
    parsed = [_device(line) for line in lines if line[:1] in ("x", "X")]
    # dummies, with drain and source on one net, carry no current
    return [device for device in parsed
            if len(device.nodes) == 4 and "fet" in device.model and device.nodes[0] != device.nodes[2]]


def _drawn(name, text):
    """A device of the bias subcircuit in the schematic, with its length, total width and finger count."""
    _, lines = _subcircuit(text, "bias")
    for line in lines:
        if line.split()[:1] == [name]:
            device = _device(line)
            try:
                return device, float(device.params["l"]), float(device.params["w"]), int(device.params.get("nf", 1))
            except (KeyError, ValueError):
                raise NetlistError(f"{name} in the bias schematic needs numbers for l, w and nf") from None
    raise NetlistError(f"the bias schematic holds no {name}")


def _same_size(found, drawn, what):
    model, length, width, fingers = drawn[0].model, *drawn[1:]
    total = sum(float(device.params.get("w", "nan")) for device in found)
    lengths = {float(device.params.get("l", "nan")) for device in found}
    if (len(found) != fingers or not math.isclose(total, width, rel_tol=1e-3)
            or not all(math.isclose(value, length, rel_tol=1e-3) for value in lengths)):
        names = " ".join(device.name for device in found)
        raise NetlistError(f"{what} ({names}) are {len(found)} {model} of {total:g} um in all and L "
                           f"{sorted(lengths)} um, where the schematic draws {fingers} of {width:g} um "
                           f"and L {length:g} um")


def amplifier_output(text, schematic):
    """The extracted devices of the pair's output side (xpb) and of the mirror's output (xnb), by topology and size.

    xpb is every pair device with a diffusion on vbias. They share one gate and one tail, which is also their
    well. The pair's other half shares the tail and drives the mirror net, and xnb is the mirror device
    between vbias and vssa whose gate is that net.
    """
    _, lines = _subcircuit(text, CORE)
    transistors = _transistors(lines[1:-1])
    pair, mirror = _drawn("xpb", schematic), _drawn("xnb", schematic)

    pull_up = [device for device in transistors if device.model == pair[0].model and device.other_diffusion(OUTPUT)]
    if not pull_up:
        raise NetlistError(f"no {pair[0].model} has a drain or source on {OUTPUT}: the amplifier's pair is not found")
    gates = {device.nodes[1] for device in pull_up}
    tails = {device.other_diffusion(OUTPUT) for device in pull_up} | {device.nodes[3] for device in pull_up}
    if len(gates) != 1 or len(tails) != 1 or OUTPUT in gates | tails:
        raise NetlistError(f"the {pair[0].model} on {OUTPUT} do not share one gate and one tail that is also "
                           f"their well (gates {sorted(gates)}, tails and wells {sorted(tails)})")
    gate, tail = gates.pop(), tails.pop()
    _same_size(pull_up, pair, "the pair's output side")

    # the pair's other half, down to the mirror
    other_half = [device for device in transistors if device.model == pair[0].model and device.nodes[3] == tail
                  and device.nodes[1] != gate and device.other_diffusion(tail)]
    mirror_nets = {device.other_diffusion(tail) for device in other_half}
    if len(mirror_nets) != 1 or OUTPUT in mirror_nets:
        raise NetlistError(f"the pair's other half on tail {tail} drives {sorted(mirror_nets) or 'no net'}, "
                           "where one mirror net was expected")
    mirror_net = mirror_nets.pop()
    if not any(device.nodes[1] == mirror_net and device.other_diffusion(mirror_net) == GROUND
               for device in transistors if device.model == mirror[0].model):
        raise NetlistError(f"no diode-connected {mirror[0].model} from {mirror_net} to {GROUND}: "
                           "the mirror is not found")

    pull_down = [device for device in transistors if device.model == mirror[0].model
                 and device.nodes[1] == mirror_net and device.other_diffusion(OUTPUT)]
    if not pull_down or any(device.other_diffusion(OUTPUT) != GROUND for device in pull_down):
        raise NetlistError(f"the mirror's output from {OUTPUT} to {GROUND}, gate {mirror_net}, is not found "
                           f"({' '.join(device.name for device in pull_down) or 'no device'})")
    _same_size(pull_down, mirror, "the mirror's output")
    return pull_up + pull_down


def break_loop(text, schematic):
    """text with the amplifier's output drains moved from vbias to their own node and the probe between them;
    also the names of the moved devices."""
    if re.search(rf"(?m)\s{DRIVER}(\s|$)", text):
        raise NetlistError(f"the netlist already holds a net {DRIVER}")
    moved = amplifier_output(text, schematic)
    names = {device.name for device in moved}
    found, lines = _subcircuit(text, CORE)
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0] in names:
            for place in (1, 3):
                if words[place] == OUTPUT:
                    words[place] = DRIVER
            lines[number] = " ".join(words)
    text = text[:found.start()] + "\n".join(lines) + text[found.end():]
    for line in PROBE:
        text = add_to_subcircuit(text, CORE, line, DRIVER)
    return text, sorted(names)


def main():
    paths = ngspice.command_bench("bagwick.bias_margin")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        cells, moved = break_loop(netlist.read_text(), SCHEMATIC.read_text())
    except (OSError, ValueError) as error:
        print(f"bagwick.bias_margin: {error}", file=sys.stderr)
        return 1
    (folder / "cells.spice").write_text(f"* {CORE} with the bias loop broken at {' '.join(moved)}\n{cells}")

    control = CONTROL.format(output=OUTPUT, sweep=SWEEP, data=folder / DATA)
    ngspice.write_command_deck(folder, "bias loop gain bench", header, folder / "cells.spice", PARTS, control)
    try:
        ngspice.run(folder)
        frequency, v_load, i_probe = read_probe_runs(folder / DATA)
        figures = margins(frequency, probe_loop_gain(v_load, i_probe))
    except (RuntimeError, InputError, LoopError) as error:
        print(f"bagwick.bias_margin: {error}", file=sys.stderr)
        return 1
    for name in ("phase_margin_deg", "loop_gain_db", "crossover_mhz"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
