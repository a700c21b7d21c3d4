import math
import subprocess

import numpy as np
import pytest

from bagwick import measure, model_bench, model_fit
from bagwick.ngspice import ROOT

F0 = measure.F0


def test_detector_level_known_values():
    # ln I0(1) = 0.2359143, and for a small argument ln I0(x) is x^2/4
    assert model_fit.detector_level(0.040 / 2.5, 2.5, 0.040) == pytest.approx(0.040 * 0.2359143, rel=1e-6)
    assert model_fit.detector_level(1e-4, 2.0, 0.03) == pytest.approx((2.0 * 1e-4) ** 2 / (4 * 0.03), rel=1e-4)
    # a large tone reads tap A less slope ln sqrt(2 pi x), without overflow
    x = 2.0 * 5.0 / 0.03
    assert model_fit.detector_level(5.0, 2.0, 0.03) == pytest.approx(0.03 * (x - 0.5 * math.log(2 * math.pi * x)),
                                                                     rel=1e-5)


def test_detector_fit_returns_its_parameters():
    amplitude = np.linspace(0.025, 0.16, 6)
    vdiff = model_fit.detector_level(amplitude, 2.43, 0.042, 0.031)
    tap, slope, offset = model_fit.detector_fit(amplitude, vdiff)
    assert tap == pytest.approx(2.43, rel=1e-4)
    assert slope == pytest.approx(0.042, rel=1e-3)
    assert offset == pytest.approx(0.031, rel=1e-3)
    # an output amplitude read twice too large halves the tap
    tap, _, _ = model_fit.detector_fit(2 * amplitude, vdiff)
    assert tap == pytest.approx(2.43 / 2, rel=1e-4)


@pytest.mark.parametrize("amplitude, vdiff, fault", [
    ([0.02, 0.05, 0.07], [0.02, 0.07, 0.09], "four or more"),
    ([0.02, 0.05, 0.1, 0.2], [-0.02, -0.07, -0.2, -0.3], "positive"),
    ([0.02, 0.05, 0.1, 0.2], [0.02, 0.07, 0.1], "four or more"),
])
def test_detector_fit_refuses_bad_sweeps(amplitude, vdiff, fault):
    with pytest.raises(measure.InputError, match=fault):
        model_fit.detector_fit(amplitude, vdiff)


def sweep_run(emf, amplitude, settled, tau, stop=160e-9, step=30e-12, harmonic=0.0):
    time = np.arange(0, stop, step)
    after = np.maximum(time - model_fit.RELEASE_TIME, 0)
    vdiff = settled * (1 - np.exp(-after / tau))
    port2 = amplitude * np.sin(2 * np.pi * F0 * time + 0.3) + harmonic * np.sin(4 * np.pi * F0 * time)
    # the detector loads the tank once released, which the output amplitude must not see
    port2 *= np.where(time > model_fit.RELEASE_TIME, 0.9, 1.0)
    return np.column_stack([time, vdiff, time, port2, time, 0 * time + emf])


def test_fundamental_known_amplitude():
    time = np.arange(0, 130e-9, 35e-12)
    values = 0.3 * np.cos(2 * np.pi * F0 * time - 1.0) + 0.05 * np.cos(6 * np.pi * F0 * time) + 0.2
    assert model_fit.fundamental(time, values, F0, 120e-9, 80) == pytest.approx(0.3, rel=1e-3)


def test_fundamental_refuses_a_short_or_disordered_record():
    time = np.arange(0, 60e-9, 35e-12)
    with pytest.raises(measure.InputError, match="span"):
        model_fit.fundamental(time, np.sin(time), F0, 120e-9, 80)
    with pytest.raises(measure.InputError, match="rise"):
        model_fit.fundamental(time[::-1], np.sin(time), F0, 50e-9, 10)


def test_detector_points_from_appended_runs():
    runs = [sweep_run(0.01 * level, 0.025 * level, 0.02 * level, 20e-9, harmonic=0.003) for level in (1, 2, 4)]
    points = model_fit.detector_points(np.vstack(runs))
    assert points[:, 0] == pytest.approx([0.01, 0.02, 0.04])
    assert points[:, 1] == pytest.approx([0.025, 0.05, 0.1], rel=2e-3)
    assert points[:, 2] == pytest.approx(0.02 * np.array([1, 2, 4]) * (1 - math.exp(-6)), rel=1e-3)
    tau, settled = model_fit.settling(points[:, 2], points[:, 3])
    assert tau == pytest.approx(20e-9, rel=1e-2)
    assert settled == pytest.approx(0.02 * np.array([1, 2, 4]), rel=1e-3)


def test_detector_points_refuse_short_and_foreign_tables():
    short = [sweep_run(0.01, 0.025, 0.02, 20e-9, stop=130e-9) for _ in range(3)]
    with pytest.raises(measure.InputError, match="before the reading"):
        model_fit.detector_points(np.vstack(short))
    with pytest.raises(measure.InputError, match="three levels"):
        model_fit.detector_points(np.vstack([sweep_run(0.01, 0.025, 0.02, 20e-9)] * 2))
    skewed = sweep_run(0.01, 0.025, 0.02, 20e-9)
    skewed[:, 2] *= 1.5
    with pytest.raises(measure.InputError, match="time axis"):
        model_fit.detector_points(np.vstack([skewed] * 3))


def test_settling_known_values_and_refusals():
    # a 40 ns hold is not settled at 120 ns, and the settled level must come back all the same
    settled = np.array([0.1, 0.2, 0.3])
    read = settled * (1 - np.exp(-120e-9 / 40e-9))
    early = settled * (1 - np.exp(-20e-9 / 40e-9))
    tau, found = model_fit.settling(read, early)
    assert tau == pytest.approx(40e-9, rel=1e-6)
    assert found == pytest.approx(settled, rel=1e-6)
    # readings in the wrong order, or one that fell, are refused
    with pytest.raises(measure.InputError):
        model_fit.settling(early, read)
    with pytest.raises(measure.InputError):
        model_fit.settling(read, -early)
    with pytest.raises(measure.InputError):
        model_fit.settling(read, early[:2])


def test_test_gain_and_s21():
    # 23.5 mV of output for 10 mV of EMF over a1 = 2.5, with the output taken before the release
    time = np.arange(0, 31e-9, 3.1e-12)
    port2 = 0.0235 * np.sin(2 * np.pi * F0 * time + 0.4) * np.where(time > model_fit.RELEASE_TIME, 0.5, 1.0)
    table = np.column_stack([time, port2, time, 0 * time + 0.01])
    assert model_fit.test_gain(*model_fit.fine_amplitude(table), 2.5) == pytest.approx(0.94, rel=1e-4)
    with pytest.raises(measure.InputError, match="four columns"):
        model_fit.fine_amplitude(table[:, :3])
    with pytest.raises(measure.InputError, match="span"):
        model_fit.fine_amplitude(table[: len(table) // 2])
    with pytest.raises(measure.InputError, match="nonzero a1"):
        model_fit.test_gain(0.0235, 0.01, 0.0)
    assert model_fit.s21_db(0.02, 0.05) == pytest.approx(20 * math.log10(5))
    # arguments swapped give a loss, not a gain
    assert model_fit.s21_db(0.05, 0.02) == pytest.approx(20 * math.log10(0.8))
    with pytest.raises(measure.InputError):
        model_fit.s21_db(0.0, 0.05)


def test_emf_of_dbm():
    # -27 dBm available from 50 ohm is 2.0 uW, 28.25 mV of EMF amplitude
    assert model_fit.emf_of_dbm(-27) == pytest.approx(math.sqrt(8 * 50 * 1e-3 * 10 ** -2.7))
    assert model_fit.emf_of_dbm(-27) == pytest.approx(0.028251, rel=1e-4)


@pytest.mark.parametrize("text, fault", [
    ("tone 0.01 0.02 0.02 0.001\n", "end"),
    ("done\n", "no tones"),
    ("tone 0.01 0.02 x 0.001\ndone\n", "not numeric"),
    ("tone 0.01 0.02 0.001\ndone\n", "four"),
    ("tone 0.01 0.02 nan 0.001\ndone\n", "four"),
])
def test_model_output_refused(text, fault):
    with pytest.raises(measure.InputError, match=fault):
        model_fit.read_model_output(text)


def test_model_output_read():
    rows = model_fit.read_model_output("VCD info\ntone 0.01 0.025 0.024 0.003\ntone 0.02 0.05 0.047 0.009\ndone\n")
    assert rows.shape == (2, 4)
    assert rows[1, 2] == 0.047


def test_model_follows_its_equations(tmp_path):
    a1, a3, gain, tap, slope, offset = 2.5, -8.0, 0.9, 2.4, 0.04, 0.03
    parameters = {"A1": a1, "A3": a3, "TEST_GAIN": gain, "DETECTOR_TAP": tap, "DETECTOR_SLOPE": slope,
                  "DETECTOR_OFFSET": offset,
                  "DETECTOR_TAU_NS": 10.0, "NOISE": 0}
    (tmp_path / "model_parameters.sv").write_text(model_bench.parameter_module(parameters, "a test"))
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-s", "model_parameters", "-o", str(tmp_path / "model.vvp"),
                    str(ROOT / "model/bagwick_model.sv"), str(ROOT / "bench/model_tb.sv"),
                    str(tmp_path / "model_parameters.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp")], capture_output=True, text=True,
                            check=True).stdout
    tones = model_fit.read_model_output(output)
    emf = tones[:, 0]
    assert tones[:, 1] == pytest.approx(a1 * emf + 0.75 * a3 * emf**3, rel=1e-6)
    assert tones[:, 2] == pytest.approx(gain * (a1 * emf + 0.75 * a3 * emf**3), rel=1e-6)
    # read 120 ns after the clear falls, twelve time constants: settled within a part in 1e5
    assert tones[:, 3] == pytest.approx(model_fit.detector_level(tones[:, 2], tap, slope, offset), rel=1e-4,
                                                                     abs=1e-7)


def two_tone_record(a1, a3, emf, step=10e-12):
    low, high = model_fit.TWO_TONES
    time = np.arange(0, 321e-9, step)
    x = emf * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.7))
    y = a1 * x + a3 * x**3
    return np.column_stack([time, y, time, 0 * time + emf])


def test_two_tone_iip3_of_a_cubic():
    # With two tones of amplitude A, y = a1 x + a3 x^3 gives a1 A + (9/4) a3 A^3 at each tone and
    # (3/4) a3 A^3 at each product, so IIP3 is the tone's power plus 10 log10 of their ratio.
    a1, a3 = 2.6, -10.0
    for level, cubic in ((-30, a3), (-25, a3), (-30, 4 * a3)):
        emf = model_fit.emf_of_dbm(level)
        ratio = abs(a1 * emf + 2.25 * cubic * emf**3) / abs(0.75 * cubic * emf**3)
        figures = model_fit.two_tone_figures(two_tone_record(a1, cubic, emf))
        assert figures["tone_dbm"] == pytest.approx(level, abs=1e-9)
        assert figures["iip3_two_tone_dbm"] == pytest.approx(level + 10 * math.log10(ratio), abs=0.01)
    # far below compression it is the single-tone formula's, and four times the cubic term is 6 dB lower
    weak = model_fit.two_tone_figures(two_tone_record(a1, a3, model_fit.emf_of_dbm(-50)))
    strong = model_fit.two_tone_figures(two_tone_record(a1, 4 * a3, model_fit.emf_of_dbm(-50)))
    assert weak["iip3_two_tone_dbm"] == pytest.approx(measure.iip3_dbm(a1, a3), abs=0.01)
    assert weak["iip3_two_tone_dbm"] - strong["iip3_two_tone_dbm"] == pytest.approx(6.02, abs=0.01)


def test_two_tone_refuses_short_or_narrow_records():
    record = two_tone_record(2.6, -10.0, 0.01)
    with pytest.raises(measure.InputError, match="span"):
        model_fit.two_tone_figures(record[: len(record) // 2])
    with pytest.raises(measure.InputError, match="four columns"):
        model_fit.two_tone_figures(record[:, :3])


def edge_sweep(gain_db=14.0, test_gain_db=-0.3, tap=2.4, slope=0.04, offset=0.03, under_read_db=0.0):
    """EMFs, amplitudes and readings of a detector sweep from -35 to -20 dBm, and the references of parts of 12 and
    16 dB. The sweep's amplitudes can be under-read, as at a coarse step, with the readings following them."""
    emf = np.array([model_fit.emf_of_dbm(level) for level in range(-35, -19, 3)])
    gain = 10 ** (gain_db / 20) / 2 * 10 ** ((test_gain_db - under_read_db) / 20)
    amplitude = gain * emf
    tester = model_fit.emf_of_dbm(model_fit.TESTER_DBM) * 10 ** (test_gain_db / 20) / 2
    references = tuple(model_fit.detector_level(tester * 10 ** (edge / 20), tap, slope, offset) for edge in (12.0, 16.0))
    return emf, amplitude, model_fit.detector_level(amplitude, tap, slope, offset), references


def test_screen_edges_known_answer():
    emf, amplitude, reading, references = edge_sweep()
    edges = model_fit.screen_edges(emf, amplitude, reading, references, 14.0)
    assert edges == pytest.approx((12.0, 16.0), abs=0.01)
    assert model_fit.edge_error_db(edges) < 0.01
    # a test mode that loses 0.4 dB more against the receive S21 moves both edges up by 0.4 dB
    assert model_fit.screen_edges(emf, amplitude, reading, references, 14.4) == pytest.approx((12.4, 16.4), abs=0.01)
    # and a part of 0.4 dB more gain in both modes reads the same edges
    assert model_fit.screen_edges(emf * 10 ** (-0.4 / 20), amplitude, reading, references, 14.4) == pytest.approx(
        (12.0, 16.0), abs=0.01)
    assert model_fit.edge_error_db((11.2, 16.3)) == pytest.approx(0.8)


def test_screen_edges_step_correction():
    # a sweep that under-reads the gain by 0.4 dB, as the 35 ps step does at ss_hot, gives the edges 0.4 dB high
    # unless its correction is given
    emf, amplitude, reading, references = edge_sweep(under_read_db=0.4)
    assert model_fit.screen_edges(emf, amplitude, reading, references, 14.0) == pytest.approx((12.4, 16.4), abs=0.01)
    assert model_fit.screen_edges(emf, amplitude, reading, references, 14.0, 0.4) == pytest.approx((12.0, 16.0),
                                                                                                  abs=0.01)


def test_screen_edges_swapped_fail():
    emf, amplitude, reading, (low, high) = edge_sweep()
    with pytest.raises(measure.InputError, match="rise from the low edge"):
        model_fit.screen_edges(emf, amplitude, reading, (high, low), 14.0)
    # readings that fall with the amplitude, as with vdet and vrep swapped, are refused too
    with pytest.raises(measure.InputError, match="must rise"):
        model_fit.screen_edges(emf, amplitude, -reading, (-high, -low), 14.0)


@pytest.mark.parametrize("fault", ["short", "nan", "outside", "s21"])
def test_screen_edges_garbled_input_fails(fault):
    emf, amplitude, reading, references = edge_sweep()
    s21_db = 14.0
    if fault == "short":
        emf, amplitude, reading = emf[:2], amplitude[:2], reading[:2]
    elif fault == "nan":
        reading[2] = np.nan
    elif fault == "outside":
        references = (references[0], 2 * reading[-1])
    else:
        s21_db = math.nan
    with pytest.raises(measure.InputError):
        model_fit.screen_edges(emf, amplitude, reading, references, s21_db)


def test_edge_figures_read_the_references(tmp_path):
    emf, amplitude, reading, (low, high) = edge_sweep()
    points = np.column_stack([emf, amplitude, reading])
    path = tmp_path / "refs.inc"
    path.write_text("* Tester references, generated by python3 -m bagwick.refs (make refs) at tt; do not edit.\n"
                    f".param vref_lo_mv={low * 1e3:.6f} vref_hi_mv={high * 1e3:.6f} vdet_stale=0.6\n")
    figures = model_bench.edge_figures(points, 14.0, 0.0, path)
    assert (figures["edge_lo_db"], figures["edge_hi_db"]) == pytest.approx((12.0, 16.0), abs=0.01)
    # a missing or garbled references file fails rather than giving edges
    with pytest.raises(measure.InputError):
        model_bench.edge_figures(points, 14.0, 0.0, tmp_path / "none.inc")
    path.write_text(path.read_text().replace("vref_hi_mv=", "vref_hi_mv=x"))
    with pytest.raises(measure.InputError):
        model_bench.edge_figures(points, 14.0, 0.0, path)
