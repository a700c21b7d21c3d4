"""The sequencer's Icarus benches around the model: the self-checking bench and the reset test.

Run by signoff as the command bench sequencer, with SIGNOFF_DIR set. Prints failures and unknown_outputs.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import ngspice, refs

SOURCES = [ngspice.ROOT / "model/bagwick_model.sv", ngspice.ROOT / "rtl/sequencer.sv"]
REFERENCES = ngspice.ROOT / "bench/refs.inc"


class Bench:
    def __init__(self, name, top, path, figure):
        self.name, self.top, self.path, self.figure = name, top, Path(path), figure


BENCHES = [
    Bench("sequencer_tb", "sequencer_tb", ngspice.ROOT / "bench/sequencer_tb.sv", "failures"),
    Bench("sequencer_reset_tb", "sequencer_reset_tb", ngspice.ROOT / "bench/sequencer_reset_tb.sv",
          "unknown_outputs"),
]
# The benches end themselves by $finish after a fixed number of clock cycles. This limit only catches a
# simulator that hangs, and running into it fails the bench.
TIMEOUT_S = 600


class BenchError(Exception):
    pass


def count(log, name):
    """The count a bench printed as "name = N"; a missing, garbled or conflicting count raises BenchError."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=(.*)$", log)
    if not found:
        raise BenchError(f"the log has no {name} line")
    values = set()
    for text in found:
        if not re.fullmatch(r"\s*\d+\s*", text):
            raise BenchError(f"{name} = {text.strip()} is not a count")
        values.add(int(text))
    if len(values) > 1:
        raise BenchError(f"the log gives {name} as {', '.join(str(value) for value in sorted(values))}")
    return values.pop()


def tool(command, folder, log_path, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran over {timeout} s") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        last = (log.strip().split("\n") or [""])[-1][:200]
        raise BenchError(f"{command[0]} exited with {done.returncode} ({log_path.name}: {last})")
    return log


def run(bench, folder, values, sources=SOURCES, timeout=TIMEOUT_S):
    """Compiles and runs one bench in folder, and returns its figure."""
    folder = Path(folder).resolve()
    image = folder / f"{bench.name}.vvp"
    parameters = [f"-P{bench.top}.VREF_LO_MV={values['vref_lo_mv']!r}",
                  f"-P{bench.top}.VREF_HI_MV={values['vref_hi_mv']!r}"]
    tool(["iverilog", "-g2012", "-Wall", "-s", bench.top, *parameters, "-o", str(image), str(bench.path),
          *(str(source) for source in sources)], folder, folder / f"{bench.name}_compile.log", timeout)
    log = tool(["vvp", "-n", str(image)], folder, folder / f"{bench.name}.log", timeout)
    figure = count(log, bench.figure)
    if bench.figure == "failures" and count(log, "checks") == 0:
        raise BenchError(f"{bench.name} made no checks")
    return figure


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("bagwick.sequencer_bench: SIGNOFF_DIR is not set; signoff sets it", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = refs.read_refs(REFERENCES)
        figures = {bench.figure: run(bench, folder, values) for bench in BENCHES}
    except (refs.RefsError, BenchError) as error:
        print(f"bagwick.sequencer_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
