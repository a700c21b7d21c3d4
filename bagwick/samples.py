"""The sample file of the sizing sweep: one row a simulated point, failures kept as rows with their reason."""

import csv
import math
from pathlib import Path

import numpy as np

VARIABLES = ("w1", "w2", "lg", "ls", "cex")
FIGURES = ("s21_db", "s11_db", "nf_db", "a1", "a3", "iip3_dbm", "mu_min")
COLUMNS = ("index", "set", *VARIABLES, *FIGURES, "status")
SETS = ("fit", "holdout")


class SampleFileError(ValueError):
    """A sample file that can't serve: the message names the file and the fault."""


class Samples:
    """Points and figures of the rows that simulated, and the rows that failed with their reasons."""

    def __init__(self, rows, failed):
        self.rows = rows
        self.failed = failed

    def of(self, which):
        return [row for row in self.rows if row["set"] == which]

    def points(self, which):
        return np.array([[row[name] for name in VARIABLES] for row in self.of(which)])

    def figure(self, which, name):
        return np.array([row[name] for row in self.of(which)])


def write(path, records):
    """records: dicts with every column; a failed one has status 'failed: reason' and empty figures."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for record in records:
            writer.writerow({name: record.get(name, "") for name in COLUMNS})


def read(path):
    """Reads and checks a whole sample file before anything is done with it."""
    path = Path(path)
    if not path.is_file():
        raise SampleFileError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise SampleFileError(f"{path}: the file is empty")
    reader = csv.reader(text.splitlines())
    header = next(reader)
    if missing := [name for name in COLUMNS if name not in header]:
        raise SampleFileError(f"{path}: the header lacks the columns {', '.join(missing)}")
    rows, failed = [], []
    for number, fields in enumerate(reader, 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise SampleFileError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        record = dict(zip(header, fields))
        if record["set"] not in SETS:
            raise SampleFileError(f"{path}: line {number} has set {record['set']!r}, not one of {', '.join(SETS)}")
        if record["status"] != "ok":
            if not record["status"].startswith("failed"):
                raise SampleFileError(f"{path}: line {number} has status {record['status']!r}, not ok or failed: ...")
            failed.append(record)
            continue
        try:
            values = {name: float(record[name]) for name in (*VARIABLES, *FIGURES)}
        except ValueError:
            raise SampleFileError(f"{path}: line {number} has a figure or variable that is not a number") from None
        if not all(map(math.isfinite, values.values())):
            raise SampleFileError(f"{path}: line {number} has a value that is not finite")
        rows.append(record | values)
    if not rows:
        raise SampleFileError(f"{path}: holds no simulated sample")
    return Samples(rows, failed)
