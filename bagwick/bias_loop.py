"""The bias-loop bench: a 5 uA step into vbias inside the core, with the whole macro on the board.

Run by signoff as a command bench. The step goes on the core's own net, in signoff's netlist of bagwick_core
(schematic or extracted), so the loop is judged with the core as drawn. Prints overshoot_pct and step_mv.
"""

import sys

from . import ngspice
from .netlist import NetlistError, add_to_subcircuit

PARTS = ["bench/macro.inc", "bench/rf_fixture.inc"]
STEP = "istep_bench 0 vbias pwl(0 0 2u 0 2.001u 5u)"

CONTROL = """
.control
set num_threads=1
save v(xmacro.xcore.vbias)
tran 1n 4u 0 2n

* The loop's dominant pole is the 2 pF on vbias. A loop with a healthy phase margin settles to the new
* level without going past it, so the overshoot of the step is the figure.
meas tran before find v(xmacro.xcore.vbias) at=1.99u
meas tran after find v(xmacro.xcore.vbias) at=3.99u
meas tran peak max v(xmacro.xcore.vbias) from=2u to=3.99u
let overshoot_pct = 100*(peak - after)/abs(after - before)
let step_mv = (after - before)*1e3
print overshoot_pct step_mv
.endc
"""


def main():
    paths = ngspice.command_bench("bagwick.bias_loop")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        cells = add_to_subcircuit(netlist.read_text(), "bagwick_core", STEP, "vbias")
    except (OSError, NetlistError) as error:
        print(f"bagwick.bias_loop: {error}", file=sys.stderr)
        return 1
    (folder / "cells.spice").write_text(cells)
    ngspice.write_command_deck(folder, "bias loop bench", header, folder / "cells.spice", PARTS, CONTROL)
    try:
        log = ngspice.run(folder)
    except RuntimeError as error:
        print(f"bagwick.bias_loop: {error}", file=sys.stderr)
        return 1
    printed = [line for line in log.split("\n") if line.startswith(("overshoot_pct", "step_mv"))]
    if len(printed) != 2:
        print("bagwick.bias_loop: ngspice printed no overshoot", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
