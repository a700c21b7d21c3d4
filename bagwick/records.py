"""Writes the records of make two-tone and make crossings from their signoff sim folders.

    python3 -m bagwick.records two-tone build/signoff/records doc/runs/two_tone.md COMMIT
    python3 -m bagwick.records crossings build/signoff/records/crossings doc/runs/crossings.md COMMIT

COMMIT names the tree that the sims ran on (make takes `git describe --always --dirty` before they start).
"""

import csv
import sys
from pathlib import Path

LEVELS = ["-30.0", "-25.0"]
TWO_TONE_FIGURES = ["tone_dbm", "output_dbm", "im3_dbc", "iip3_two_tone_dbm"]
CROSSING_BENCHES = ["sparam", "noise", "chip", "model"]
EDGE_FIGURES = ["s21_db", "edge_lo_db", "edge_hi_db", "edge_error_db"]


class RecordError(Exception):
    pass


def printed(path):
    """The 'name = value' lines of a log, as floats."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    return figures


def row_value(folder, row, where):
    path = Path(folder) / "spec/values.csv"
    if not path.is_file():
        return None
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and record["where"] == where:
                return float(record["value"])
    return None


def failure(folder):
    """The first error line of a run's logs, or a note that the run left none."""
    for name in ("post.log", "run.log", "command.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text().splitlines():
                if "error" in line.lower() or "fail" in line.lower():
                    return line.strip()[:120]
    return "the run left no figures and no error line"


def two_tone(folder, out, commit):
    folder = Path(folder)
    fit = row_value(folder / "model_tt", "iip3", "tt")
    lines = [
        "# Two-tone IIP3 at tt",
        "",
        "Written by `make two-tone` from `signoff sim bench/records.toml two_tone --corner tt --at tone_dbm=-30,-25`",
        "(two tones 10 MHz apart at 2.435 and 2.445 GHz, each at the level given, on the extracted core) and",
        "`signoff sim bench/records.toml model --corner tt` for the cubic fit of the single-tone sweep,",
        f"run on commit {commit}.",
        "",
        "| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IIP3, two tones (dBm) | IIP3, cubic fit (dBm) | Difference (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for level in LEVELS:
        run = folder / "two_tone/spec/two_tone" / f"tt_tone_dbm_{level}"
        figures = printed(run / "post.log") if (run / "post.log").is_file() else {}
        fit_text = f"{fit:.2f}" if fit is not None else "no figure (the model bench failed)"
        if all(name in figures for name in TWO_TONE_FIGURES):
            difference = f"{figures['iip3_two_tone_dbm'] - fit:+.2f}" if fit is not None else ""
            lines.append(f"| {figures['tone_dbm']:.1f} | {figures['output_dbm']:.2f} | {figures['im3_dbc']:.1f} | "
                         f"{figures['iip3_two_tone_dbm']:.2f} | {fit_text} | {difference} |")
        else:
            lines.append(f"| {level} | failed: {failure(run)} | | | {fit_text} | |")
    Path(out).write_text("\n".join(lines + [""]))


def crossings(folder, out, commit):
    folder = Path(folder)
    lines = [
        "# Crossings of process with the other ends of resistor and capacitor spread",
        "",
        "Written by `make crossings` from `signoff sim bench/records.toml` of the benches sparam, noise, chip",
        "(the inner test points, -14 and -12 dBm of output) and model (the screen's edges as receive gain, row",
        "screen_edges) at the crossing corners of bench/records.toml, on the",
        "extracted core. Each table is the sim's own spec/table.md, and every row of the sign-off is judged at",
        f"these corners too, so a row that fails here is listed as failed. Run on commit {commit}.",
        "",
    ]
    for bench in CROSSING_BENCHES:
        table = folder / bench / "spec/table.md"
        lines += [f"## {bench}", ""]
        if table.is_file():
            lines += [table.read_text().strip(), ""]
            values = folder / bench / "spec/values.csv"
            if values.is_file():
                lines += ["```", values.read_text().strip(), "```", ""]
        else:
            lines += [f"The sim of {bench} left no table: it did not run to its end.", ""]
    lines += edge_table(folder / "model/spec/model")
    Path(out).write_text("\n".join(lines))


def edge_table(folder):
    """The edges as receive gain that the model bench printed at each crossing corner, or the reason there are none."""
    lines = ["## Edges as receive gain", "",
             "| Corner | S21 (dB) | Low edge (dB) | High edge (dB) | Larger distance from 12 and 16 dB |",
             "|---|---|---|---|---|"]
    corners = sorted(path.name for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not corners:
        return lines[:2] + ["The model bench left no run folders.", ""]
    for corner in corners:
        log = Path(folder) / corner / "command.log"
        figures = printed(log) if log.is_file() else {}
        if all(name in figures for name in EDGE_FIGURES):
            lines.append(f"| {corner} | " + " | ".join(f"{figures[name]:.2f}" for name in EDGE_FIGURES) + " |")
        else:
            lines.append(f"| {corner} | failed: {failure(Path(folder) / corner)} | | | |")
    return lines + [""]


def main(arguments):
    writers = {"two-tone": two_tone, "crossings": crossings}
    if len(arguments) != 4 or arguments[0] not in writers or not arguments[3].strip():
        print("usage: python3 -m bagwick.records {two-tone,crossings} FOLDER OUT COMMIT", file=sys.stderr)
        return 2
    writers[arguments[0]](arguments[1], arguments[2], arguments[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
