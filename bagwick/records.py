"""Writes the records of make two-tone and make crossings from their signoff sim folders.

    python3 -m bagwick.records two-tone build/signoff/records doc/runs/two_tone.md COMMIT
    python3 -m bagwick.records crossings build/signoff/records/crossings doc/runs/crossings.md COMMIT

COMMIT names the tree that the sims ran on (make takes `git describe --always --dirty` before they start).
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from . import measure, model_fit
from .model_bench import EDGE_FIGURES

LEVELS = [-35.0, -30.0, -25.0]
TWO_TONE_CORNERS = ["tt", "ff_cold"]
TWO_TONE_FIGURES = ["tone_dbm", "output_dbm", "im3_dbc", "iip3_two_tone_dbm"]

TWO_TONE_FITTED = model_fit.TWO_TONE_WINDOW
CROSSING_BENCHES = ["sparam", "noise", "chip", "model"]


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
    for name in ("post.log", "command.log", "run.log"):
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text().splitlines():
                if "error" in line.lower() or "fail" in line.lower():
                    return line.strip().replace(f"{Path.cwd()}/", "")[:160]
    return "the run left no figures and no error line"


def im3_slope(lower, upper):
    """Rise of the third-order product's output power per dB of tone between two levels' figures.

    A product of clean third order rises 3 dB a dB. The product's power is the weaker fundamental's output
    power less its rejection, so compression of the fundamental is counted too."""
    try:
        low, high = ([float(figures[name]) for name in ("tone_dbm", "output_dbm", "im3_dbc")]
                     for figures in (lower, upper))
    except KeyError as missing:
        raise RecordError(f"a level lacks its figure {missing}") from None
    except (TypeError, ValueError):
        raise RecordError("a level's figures are not numbers") from None
    if not all(math.isfinite(value) for value in low + high):
        raise RecordError("a level's figures are not finite")
    if high[0] - low[0] < 0.1:
        raise RecordError(f"the levels {low[0]:g} and {high[0]:g} dBm do not rise")
    return ((high[1] + high[2]) - (low[1] + low[2])) / (high[0] - low[0])


def short_step_share(time, window=TWO_TONE_FITTED):
    """Share of the solver's steps within the fitted window that are under 0.9 of the longest one.

    The deck caps the step, and the products are only clean while the cap sets nearly every step. Steps
    chosen by the solver's error control follow the beat of the tones and make a false product."""
    time = np.asarray(time, float)
    if time.ndim != 1 or not np.all(np.isfinite(time)):
        raise RecordError("the record's time is not one column of numbers")
    if len(time) < 3 or time[0] > window[0] or time[-1] < window[1] * (1 - 1e-9):
        raise RecordError(f"the record does not span {window[0] * 1e9:g} to {window[1] * 1e9:g} ns")
    chosen = time[(time >= window[0]) & (time <= window[1] * (1 + 1e-9))]
    steps = np.diff(chosen)
    if np.any(steps <= 0):
        raise RecordError("the record's time does not rise")
    return float(np.mean(steps < 0.9 * steps.max()))


def level_figures(run, level):
    """The two-tone figures that one level's post step printed, checked against the level it was run at."""
    log = Path(run) / "post.log"
    if not log.is_file():
        raise RecordError(failure(run))
    figures = printed(log)
    missing = [name for name in TWO_TONE_FIGURES if name not in figures]
    if missing:
        raise RecordError(f"post.log lacks {', '.join(missing)}; {failure(run)}")
    if not all(math.isfinite(figures[name]) for name in TWO_TONE_FIGURES):
        raise RecordError("post.log gives a figure that is not finite")
    if abs(figures["tone_dbm"] - level) > 0.01:
        raise RecordError(f"post.log gives a tone of {figures['tone_dbm']:g} dBm, run at {level:g} dBm")
    try:
        time = measure.read_columns(Path(run) / "two_tone.txt", 4)[:, 0]
    except measure.InputError as error:
        raise RecordError(str(error)) from None
    return dict(figures, short_steps=short_step_share(time))


def cubic_fit_iip3(folder, corner):
    """The iip3 row of a model bench sim at one corner, and why it is missing (empty when it is there).

    A model bench that stopped after its receive deck left no row, and then the cubic fit is taken from its
    single-tone sweep with the bench's own fit."""
    value = row_value(folder, "iip3", corner)
    if value is not None:
        return value, ""
    run = Path(folder) / "spec/model" / corner
    reason = failure(run)
    try:
        tone = measure.read_columns(run / "receive/tone.txt", 2)
        a1, a3 = measure.cubic_fit(tone[:, 0], tone[:, 1])
    except measure.InputError as error:
        raise RecordError(f"the model bench gave no iip3 ({reason}) and no sweep to fit ({error})") from None
    return measure.iip3_dbm(a1, a3), reason


def two_tone(folder, out, commit):
    """Writes the two-tone record and returns the number of levels, slopes and fits that gave no figure."""
    folder = Path(folder)
    failures = 0
    lines = [
        "# Two-tone IIP3",
        "",
        "Written by `make two-tone` from `signoff sim bench/records.toml two_tone "
        f"--corner {','.join(TWO_TONE_CORNERS)} --at tone_dbm={','.join(f'{level:g}' for level in LEVELS)}`",
        "(two tones 10 MHz apart at 2.435 and 2.445 GHz, each at the level given, on the extracted core) and",
        f"`signoff sim bench/records.toml model --corner {','.join(TWO_TONE_CORNERS)}` for the cubic fit of",
        f"the single-tone sweep, run on commit {commit}.",
        "",
        "The IM3 slope is the rise of the stronger third-order product's output power per dB of tone since the",
        "previous row. A product of clean third order rises 3.0 dB a dB. The tones are fitted over 200 ns after",
        f"{TWO_TONE_FITTED[0] * 1e9:.0f} ns of settling. Short steps are the share of the solver's steps there that are",
        "under 0.9 of the deck's cap. They must stay near zero, because steps that follow the tones' beat make",
        "a false product.",
    ]
    for corner in TWO_TONE_CORNERS:
        try:
            fit, fit_note = cubic_fit_iip3(folder / "model", corner)
            fit_text = f"{fit:.2f} (sweep only)" if fit_note else f"{fit:.2f}"
        except RecordError as error:
            fit, fit_note, fit_text = None, "", f"no figure: {error}"
            failures += 1
        if fit_note:
            failures += 1
        lines += [
            "",
            f"## {corner}",
            "",
            "| Tone level (dBm) | Output a tone (dBm) | IM3 (dBc) | IM3 slope (dB/dB) | IIP3, two tones (dBm) "
            "| IIP3, cubic fit (dBm) | Difference (dB) | Short steps (%) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        previous = None
        for level in LEVELS:
            run = folder / "two_tone/spec/two_tone" / f"{corner}_tone_dbm_{level:.1f}"
            try:
                figures = level_figures(run, level)
            except RecordError as error:
                failures += 1
                lines.append(f"| {level:.1f} | failed: {error} | | | | {fit_text} | | |")
                previous = None
                continue
            if level == LEVELS[0]:
                slope = ""
            elif previous is None:
                failures += 1
                slope = "no slope: the level above failed"
            else:
                try:
                    slope = f"{im3_slope(previous, figures):.2f}"
                except RecordError as error:
                    failures += 1
                    slope = f"no slope: {error}"
            difference = f"{figures['iip3_two_tone_dbm'] - fit:+.2f}" if fit is not None else ""
            lines.append(f"| {figures['tone_dbm']:.1f} | {figures['output_dbm']:.2f} | {figures['im3_dbc']:.1f} | "
                         f"{slope} | {figures['iip3_two_tone_dbm']:.2f} | {fit_text} | {difference} | "
                         f"{100 * figures['short_steps']:.1f} |")
            previous = figures
        if fit_note:
            lines += ["", f"The cubic fit at {corner} is that of the model bench's receive sweep alone, because",
                      f"the bench gave no iip3 row: {fit_note}"]
    Path(out).write_text("\n".join(lines + [""]))
    return failures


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
    failures = writers[arguments[0]](arguments[1], arguments[2], arguments[3])
    if failures:
        print(f"bagwick.records: {failures} figures of the record are missing; {arguments[2]} names them",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
