"""Fits of the real-number model's parameters to the transistors' block simulations."""

import math

import numpy as np
from scipy import interpolate, optimize, special

from .measure import InputError, F0, Z0, available_dbm, output_dbm

# The clear falls at RELEASE_TIME, and the first strobe reads the detector the sequencer's SETTLE cycles at
# 100 MHz later. The output is taken over whole periods ending at the release, before the detector loads the
# tank, as the chip bench's tester levels it.
RELEASE_TIME = 30e-9
SETTLE_TIME = 120e-9
EARLY_TIME = 20e-9
WINDOW_PERIODS = 20


def split_runs(table):
    """The runs of a table that ngspice appended run after run, split where time starts again."""
    table = np.asarray(table, float)
    if table.ndim != 2 or len(table) < 2:
        raise InputError("the sweep holds no runs")
    starts = [0, *np.nonzero(np.diff(table[:, 0]) < 0)[0] + 1, len(table)]
    return [table[begin:end] for begin, end in zip(starts[:-1], starts[1:])]


def fundamental(time, values, frequency, stop, periods, harmonics=3):
    """Amplitude of the tone at frequency in values over the given number of whole periods ending at stop.

    The samples are fitted by least squares with the tone and its harmonics, rather than interpolated onto a
    grid, because the solver's steps of a seventh of a period would lose 2% of the amplitude to linear
    interpolation.
    """
    if np.any(np.diff(np.asarray(time, float)) <= 0):
        raise InputError("the time axis must rise")
    window = (stop - periods / frequency, stop)
    return tone_amplitudes(time, values, [order * frequency for order in range(1, harmonics + 1)], window)[0]


def detector_points(table):
    """(emf, output amplitude, vdiff at the first strobe, vdiff early) per level from the sweep's six columns."""
    rows = []
    read_time, early_time = RELEASE_TIME + SETTLE_TIME, RELEASE_TIME + EARLY_TIME
    for run in split_runs(table):
        time, vdiff, port2, emf = run[:, 0], run[:, 1], run[:, 3], run[:, 5]
        if not (np.allclose(run[:, 2], time) and np.allclose(run[:, 4], time)):
            raise InputError("the sweep's columns do not share one time axis")
        if time[-1] < read_time * (1 - 1e-9):
            raise InputError(f"a run ends at {time[-1] * 1e9:.3g} ns, before the reading")
        amplitude = fundamental(time, port2, F0, RELEASE_TIME, WINDOW_PERIODS)
        rows.append((emf[0], amplitude, np.interp(read_time, time, vdiff), np.interp(early_time, time, vdiff)))
    if len(rows) < 3:
        raise InputError("the detector fit needs three levels or more")
    return np.array(rows)


def detector_level(amplitude, tap, slope, offset=0.0):
    """vdet - vrep of a rectifying junction on a tone, offset + slope ln I0(tap A / slope), in a form that does not
    overflow. The offset is the replica's larger sink current, which lowers vrep by about n Ut ln 3."""
    x = tap * np.asarray(amplitude, float) / slope
    return offset + slope * (np.log(special.i0e(x)) + np.abs(x))


def detector_fit(amplitude, vdiff):
    """tap, slope and offset of detector_level fitted to the sweep by least squares."""
    amplitude, vdiff = np.asarray(amplitude, float), np.asarray(vdiff, float)
    if amplitude.shape != vdiff.shape or amplitude.size < 4:
        raise InputError("the detector fit needs four or more pairs")
    if np.any(amplitude <= 0) or np.any(vdiff <= 0):
        raise InputError("the detector fit needs positive amplitudes and readings")
    # For a large tone the level is tap A less a slowly growing log, so the largest reading over its
    # amplitude starts the tap, 26 mV (kT/q) the slope and Ut ln 3 the offset.
    start = [vdiff[-1] / amplitude[-1], 0.026, 0.028]
    fit = optimize.least_squares(lambda p: detector_level(amplitude, *p) - vdiff, start,
                                 bounds=([1e-3, 1e-3, -0.2], [100.0, 1.0, 0.2]), x_scale=[start[0], 0.026, 0.028])
    if not fit.success:
        raise InputError(f"the detector fit did not converge: {fit.message}")
    return tuple(float(value) for value in fit.x)


def settling(read, early, read_time=SETTLE_TIME, early_time=EARLY_TIME):
    """Time constant and settled levels of a first-order hold rising from zero, from its readings at two times.

    v(t) = v_inf (1 - exp(-t / tau)), so the ratio of the early reading to the later one fixes tau alone. The
    time constant is the median over the levels, and each settled level is its reading over 1 - exp(-t / tau).
    """
    read, early = np.asarray(read, float), np.asarray(early, float)
    if read.shape != early.shape or read.size == 0:
        raise InputError("settling needs readings in pairs")
    ratio = early / read
    # the ratio falls from early_time / read_time for a slow hold to 1 for an instant one
    if np.any(ratio <= early_time / read_time) or np.any(ratio >= 1):
        raise InputError("the early reading must lie between its share of a ramp and the later reading")

    def share(tau, value):
        return (1 - math.exp(-early_time / tau)) / (1 - math.exp(-read_time / tau)) - value

    taus = [optimize.brentq(share, early_time * 1e-3, read_time * 1e4, args=(value,)) for value in ratio]
    tau = float(np.median(taus))
    return tau, read / (1 - math.exp(-read_time / tau))


def fine_amplitude(table):
    """Output amplitude of the fine-step run's four columns (time, v(port2), time, EMF) and its EMF, taken over the
    same whole periods before the release as the sweep's."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 2:
        raise InputError("the test-gain run needs four columns")
    time, port2, emf = table[:, 0], table[:, 1], table[:, 3]
    if not np.allclose(table[:, 2], time):
        raise InputError("the test-gain run's columns do not share one time axis")
    if emf[0] <= 0:
        raise InputError("the test-gain run needs a positive tone")
    return float(fundamental(time, port2, F0, RELEASE_TIME, WINDOW_PERIODS)), float(emf[0])


def test_gain(amplitude, emf, a1):
    """Test mode's gain over the receive mode's a1, from the fine-step run's output amplitude and EMF."""
    if emf <= 0 or a1 == 0:
        raise InputError("test gain needs a positive tone and a nonzero a1")
    return amplitude / emf / a1


# The screen's tester level and the receive gains that its references stand for
TESTER_DBM = -27.0
WINDOW_DB = (12.0, 16.0)


def screen_edges(emf, amplitude, reading, references, s21_db, step_correction_db=0.0, tester_dbm=TESTER_DBM):
    """Receive S21 in dB at which a part reads exactly at each reference (low, high) with the tester at tester_dbm.

    The sweep maps the tester's EMF to the test-mode output amplitude and that to the first-strobe reading. A part
    whose receive gain is r times this one's reads at a reference when its output, which is this part's at r times
    the EMF, is the amplitude A_ref at which the reading meets the reference, so r = emf(A_ref) / emf(tester) and the
    edge is s21_db + 20 log10 r. The sweep's own step under-reads the gain by step_correction_db, which scales its
    amplitudes against the EMF but not the reading against the amplitude. Both maps are monotone cubics through the
    sweep, which may not be extrapolated.
    """
    emf, amplitude, reading = (np.asarray(values, float) for values in (emf, amplitude, reading))
    if not emf.shape == amplitude.shape == reading.shape or emf.size < 3:
        raise InputError("the edges need three or more levels of EMF, amplitude and reading")
    if not all(np.all(np.isfinite(values)) for values in (emf, amplitude, reading)):
        raise InputError("the edges need finite EMFs, amplitudes and readings")
    if not (math.isfinite(s21_db) and math.isfinite(step_correction_db)):
        raise InputError("the edges need a finite S21 and step correction")
    order = np.argsort(emf)
    emf, amplitude, reading = emf[order], amplitude[order], reading[order]
    if np.any(emf <= 0) or np.any(np.diff(emf) <= 0) or np.any(np.diff(amplitude) <= 0):
        raise InputError("the output amplitude must rise with the EMF over the sweep")
    if np.any(np.diff(reading) <= 0):
        raise InputError("the reading must rise with the output amplitude over the sweep")
    low, high = references
    if not low < high:
        raise InputError(f"the references must rise from the low edge to the high one "
                         f"(low {low * 1e3:.3f} mV, high {high * 1e3:.3f} mV)")
    amplitude_at = interpolate.PchipInterpolator(reading, amplitude)
    emf_at = interpolate.PchipInterpolator(amplitude, emf)
    scale = 10 ** (step_correction_db / 20)
    edges = []
    for reference in references:
        if not reading[0] <= reference <= reading[-1]:
            raise InputError(f"the reference {reference * 1e3:.3f} mV lies outside the sweep's readings "
                             f"({reading[0] * 1e3:.3f} to {reading[-1] * 1e3:.3f} mV)")
        target = amplitude_at(reference) / scale
        if not amplitude[0] <= target <= amplitude[-1]:
            raise InputError(f"the reference {reference * 1e3:.3f} mV needs an output outside the sweep's")
        edges.append(float(s21_db + 20 * np.log10(emf_at(target) / emf_of_dbm(tester_dbm))))
    return tuple(edges)


def edge_error_db(edges, window=WINDOW_DB):
    """The larger distance of the two edges from the window's gains."""
    return max(abs(edge - target) for edge, target in zip(edges, window))


def s21_db(emf, rfout):
    """S21 of a two-port between 50 ohm ports from the output amplitude and the source's EMF: 2 V2 / Vs."""
    if emf <= 0 or rfout <= 0:
        raise InputError("S21 needs a positive tone and output")
    return 20 * math.log10(2 * rfout / emf)


def emf_of_dbm(level_dbm, resistance=Z0):
    """EMF amplitude of a source of available power level_dbm behind resistance."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


def read_model_output(text):
    """The model bench's lines 'tone emf rfout_receive rfout_test vdiff' from Icarus, which must end with 'done'."""
    rows = []
    finished = False
    for line in text.splitlines():
        words = line.split()
        if words == ["done"]:
            finished = True
        elif words[:1] == ["tone"]:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise InputError(f"the model printed a line that is not numeric: {line.strip()[:60]!r}") from None
            if len(values) != 4 or not all(map(math.isfinite, values)):
                raise InputError(f"the model printed a line without four finite numbers: {line.strip()[:60]!r}")
            rows.append(values)
    if not finished:
        raise InputError("the model's run did not reach its end")
    if not rows:
        raise InputError("the model printed no tones")
    return np.array(rows)


TWO_TONES = (2.435e9, 2.445e9)
# the two-tone bench settles for 120 ns, which the products at -25 dBm a tone need, and records 200 ns
TWO_TONE_WINDOW = (120e-9, 320e-9)


def tone_amplitudes(time, values, frequencies, window):
    """Amplitudes of the given tones in values over window, fitted together by least squares with a DC term.

    Four samples or more a fitted column are needed: the solver's own samples are fitted, not a grid
    interpolated from them."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    chosen = (time >= window[0]) & (time <= window[1] * (1 + 1e-9))
    if time[0] > window[0] or time[-1] < window[1] * (1 - 1e-9):
        raise InputError(f"the record does not span {window[0] * 1e9:.3g} to {window[1] * 1e9:.3g} ns")
    columns = [np.ones(chosen.sum())]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * time[chosen]
        columns += [np.cos(phase), np.sin(phase)]
    if chosen.sum() < 4 * len(columns):
        raise InputError("the record holds too few samples a period")
    (_, *pairs), *_ = np.linalg.lstsq(np.column_stack(columns), values[chosen], rcond=None)
    return [float(np.hypot(pairs[2 * index], pairs[2 * index + 1])) for index in range(len(frequencies))]


def two_tone_figures(table):
    """IIP3 from a two-tone record (time, v(port2), time, tone EMF): the tone's available power plus half the
    distance from the weaker fundamental to the stronger third-order product, in dB."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 4:
        raise InputError("the two-tone record needs four columns")
    time, port2, emf = table[:, 0], table[:, 1], table[:, 3]
    low, high = TWO_TONES
    frequencies = [low, high, 2 * low - high, 2 * high - low, 2 * low, 2 * high, low + high, high - low]
    amplitude = tone_amplitudes(time, port2, frequencies, TWO_TONE_WINDOW)
    fundamental = min(amplitude[0], amplitude[1])
    product = max(amplitude[2], amplitude[3])
    if fundamental <= 0 or product <= 0:
        raise InputError("the record holds no tones")
    tone_dbm = float(available_dbm(emf[0]))
    rejection_db = 20 * math.log10(fundamental / product)
    return {
        "tone_dbm": tone_dbm,
        "output_dbm": float(output_dbm(fundamental)),
        "im3_dbc": -rejection_db,
        "iip3_two_tone_dbm": tone_dbm + rejection_db / 2,
    }
