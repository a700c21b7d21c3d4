"""Runs the project's decks in ngspice at a corner, one folder a run, one thread a run."""

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"  # typ, high or low: the kit's resistor and capacitor corner


# The specification's corners (the locked limits name the same five)
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 85, "high"),
    "ss_cold": Corner("ss_cold", "ss", 1.62, -20, "high"),
    "ff_hot": Corner("ff_hot", "ff", 1.98, 85, "low"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -20, "low"),
}


def _section(path, name):
    """A section of the kit's library with its nested sections written out and whole paths."""
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(corner):
    """The model cards of a corner. The kit pairs its passive corners with typical devices only, so we swap them in."""
    lines = "\n".join(_section(KIT_LIBRARY, corner.process))
    if corner.passives != "typ":
        lines = lines.replace("res_nom", f"res_{corner.passives}").replace("cap_nom", f"cap_{corner.passives}")
        lines = lines.replace("res_typical__cap_typical", f"res_{corner.passives}__cap_{corner.passives}")
    return lines


def deck_body(path, root=None, top=True):
    """A bench deck without its title, its own model library and .end. The project's own .include files are read
    in, with $ROOT filled in, because ngspice expands $ROOT only in .include lines and d_cosim needs it elsewhere."""
    root = Path(root or ROOT)
    text = Path(path).read_text().replace("$ROOT", str(root))
    kept = []
    for line in text.split("\n")[1 if top else 0:]:
        included = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if included and included[1].startswith(str(root) + "/") and Path(included[1]).is_file():
            kept += [f"* from {included[1]}", deck_body(included[1], root, top=False)]
        elif not re.match(r"(?i)\s*\.lib\s.*sky130\.lib\.spice", line) and not re.fullmatch(r"(?i)\s*\.end\s*", line):
            kept.append(line)
    return "\n".join(kept)


def write_deck(folder, corner, body, params=()):
    """The deck run.sp in folder. Later .param lines win, so the corner's and the caller's come last."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = [("vdd", corner.vdd), ("vddd", corner.vdd), *params]
    text = "\n".join([
        f"* {corner.name} run",
        models(corner),
        f".temp {corner.temp}",
        body,
        *(f".param {name}={value}" for name, value in settings),
        ".end",
        "",
    ])
    (folder / "run.sp").write_text(text)
    return folder / "run.sp"


def run(folder, timeout=600):
    """ngspice on folder/run.sp with one thread; returns the log's text or raises RuntimeError."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    # ngspice expands $ROOT in the .include lines of nested files from the environment
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1", "ROOT": str(ROOT)}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran over {timeout} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {(bad or [f'exit code {done.returncode}'])[0].strip()[:160]}")
    return log


def write_command_deck(folder, title, header, netlist, parts, control=None):
    """run.sp of a command bench in folder: its title and corner, signoff's header and netlist, the bench's parts
    as deck_body reads them, and its own .control block if it has one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {title}, {os.environ.get('SIGNOFF_CORNER', 'unnamed corner')}", f".include {header}",
             f".include {netlist}"]
    lines += [deck_body(ROOT / part) for part in parts]
    if control is not None:
        lines.append(control)
    (folder / "run.sp").write_text("\n".join(lines + [".end", ""]))


def command_bench(program):
    """The models header, the cells netlist and the run folder that signoff gives a command bench, or None after
    saying which variable is missing."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if name not in os.environ]
    if missing:
        print(f"{program}: {missing[0]} is not set; signoff sets it", file=sys.stderr)
        return None
    return tuple(Path(os.environ[name]) for name in names)
