"""The model bench: a single-tone sweep of the transistors at the corner, and the cubic fit of its fundamental.

Run by signoff as a command bench, with SIGNOFF_HEADER (models, temperature, supplies), SIGNOFF_NETLIST (the
blocks) and SIGNOFF_DIR set. Prints a1, a3 and iip3_dbm.
"""

import os
import sys

from . import measure, ngspice

PARTS = ["bench/macro.inc", "bench/rf_fixture.inc", "bench/tone.inc"]


def main():
    paths = ngspice.command_bench("bagwick.model_bench")
    if paths is None:
        return 2
    header, netlist, folder = paths
    lines = [f"* model bench, {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}", f".include {header}", f".include {netlist}"]
    lines += [ngspice.deck_body(ngspice.ROOT / part) for part in PARTS]
    (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))
    try:
        ngspice.run(folder)
        figures = measure.tone_figures(measure.read_columns(folder / "tone.txt", 2))
    except (RuntimeError, measure.InputError) as error:
        print(f"bagwick.model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
