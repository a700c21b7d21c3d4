"""Figures that the benches measure: S-parameters, stability, noise figure and the cubic fit for IIP3."""

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0
F0 = 2.44e9
BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 10e9)


class InputError(ValueError):
    """A measurement's input file is missing, empty or garbled."""


def _exists(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise InputError(f"{path}: the file is empty")
    return path


def read_touchstone(path):
    """(frequency in Hz, S as an array of 2x2 matrices) from a two-port Touchstone file."""
    import skrf

    path = _exists(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise InputError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.nports != 2 or len(network.f) < 2:
        raise InputError(f"{path}: needs a two-port network at two frequencies or more")
    if not np.all(np.isfinite(network.s)):
        raise InputError(f"{path}: holds values that are not finite")
    return network.f, network.s


def read_columns(path, columns):
    """The rows of a whitespace-separated numeric table with exactly this many columns."""
    path = _exists(path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("#", "*")):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise InputError(f"{path}: line {number} needs {columns} finite numbers")
        rows.append(values)
    if not rows:
        raise InputError(f"{path}: holds no data rows")
    return np.array(rows)


def _in_band(frequency, band):
    chosen = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not chosen.any():
        raise InputError(f"no frequency lies within {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")
    return chosen


def value_at(frequency, values, f0):
    if not frequency.min() <= f0 <= frequency.max():
        raise InputError(f"{f0 / 1e9:g} GHz lies outside the data")
    return np.interp(f0, frequency, values)


def db20(value):
    return 20 * np.log10(np.abs(value))


def mu(s):
    """Edwards-Sinsky mu of the input: above 1 at every frequency means unconditionally stable."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def sparam_figures(frequency, s):
    """s21_db at 2.44 GHz, s11_db worst (highest) over the band, mu_min over 0.1 to 10 GHz."""
    band = _in_band(frequency, BAND)
    wide = _in_band(frequency, STABILITY_BAND)
    return {
        "s21_db": float(value_at(frequency, db20(s[:, 1, 0]), F0)),
        "s11_db": float(np.max(db20(s[band, 0, 0]))),
        "mu_min": float(np.min(mu(s[wide]))),
    }


def noise_figure_db(frequency, inoise, resistance=Z0):
    """NF from the input-referred noise of .noise, the source resistor at 290 K: 10 log10(v^2 / 4kT0R)."""
    inoise = np.asarray(inoise, float)
    if np.any(inoise <= 0):
        raise InputError("input-referred noise must be positive")
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * resistance))


def noise_figures(table):
    frequency, inoise = table[:, 0], table[:, 1]
    band = _in_band(frequency, BAND)
    return {"nf_db": float(np.max(noise_figure_db(frequency[band], inoise[band])))}


def cubic_fit(amplitude_in, amplitude_out):
    """a1 and a3 of y = a1 x + a3 x^3 from the fundamental of a single-tone sweep.

    The fundamental of such a y is a1 A + (3/4) a3 A^3, which is linear in a1 and a3, so a least-squares fit
    over the sweep gives both. A compressing amplifier has a3 of the opposite sign to a1.
    """
    x, y = np.asarray(amplitude_in, float), np.asarray(amplitude_out, float)
    if x.size < 3 or x.shape != y.shape:
        raise InputError("the cubic fit needs three or more pairs of amplitudes")
    if np.any(x <= 0) or len(set(x)) < 3:
        raise InputError("the sweep needs three or more different positive amplitudes")
    (a1, a3), *_ = np.linalg.lstsq(np.column_stack([x, 0.75 * x**3]), y, rcond=None)
    return float(a1), float(a3)


def iip3_dbm(a1, a3, resistance=Z0):
    """IIP3 as available power of the source whose open-circuit amplitude A_IP3 = sqrt(4/3 |a1/a3|)."""
    if a3 == 0:
        return math.inf
    amplitude_squared = 4 / 3 * abs(a1 / a3)
    return 10 * math.log10(amplitude_squared / (8 * resistance) / 1e-3)


def available_dbm(amplitude, resistance=Z0):
    """Available power of a source of open-circuit amplitude A behind R: A^2 / 8R."""
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (8 * resistance) / 1e-3)


def output_dbm(amplitude, resistance=Z0):
    """Power of a tone of amplitude A into the load R: A^2 / 2R."""
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (2 * resistance) / 1e-3)


def tone_figures(table):
    a1, a3 = cubic_fit(table[:, 0], table[:, 1])
    return {"a1": a1, "a3": a3, "iip3_dbm": iip3_dbm(a1, a3)}
