import math
from pathlib import Path

import numpy as np
import pytest

from bagwick import bias_margin, loop, ngspice
from bagwick.measure import InputError
from bagwick.netlist import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = bias_margin.SCHEMATIC.read_text()


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_answer(gain, pole1, pole2):
    """Crossover in Hz and phase margin in degrees, from |T| = 1 as a quadratic in w^2."""
    p1, p2 = 2 * math.pi * pole1, 2 * math.pi * pole2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), 180 - math.degrees(math.atan(omega / p1) + math.atan(omega / p2))


SWEEP = np.logspace(3, 10, 351)


@pytest.mark.parametrize("pole2", [200e6, 2e9])
def test_two_pole_loop_known_answer(pole2):
    crossover, margin = two_pole_answer(1000, 100e3, pole2)
    found = loop.margins(SWEEP, two_pole(SWEEP, 1000, 100e3, pole2))
    assert found["loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert found["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.2)


def test_margin_moves_with_gain():
    # twice the loop gain moves the crossover up and the margin down, far beyond the tolerance above
    low = loop.margins(SWEEP, two_pole(SWEEP, 1000, 10e3, 20e6))
    high = loop.margins(SWEEP, two_pole(SWEEP, 2000, 10e3, 20e6))
    assert high["crossover_mhz"] > 1.3 * low["crossover_mhz"]
    assert high["phase_margin_deg"] < low["phase_margin_deg"] - 5


def test_positive_feedback_is_refused():
    with pytest.raises(loop.LoopError, match="positive feedback"):
        loop.margins(SWEEP, -two_pole(SWEEP, 1000, 10e3, 20e6))


@pytest.mark.parametrize("gain, pole1", [(0.5, 10e3), (1000, 1e9)])
def test_loop_without_a_crossing_is_refused(gain, pole1):
    # below unity from the start, or still above it at 10 GHz
    with pytest.raises(loop.LoopError):
        loop.margins(SWEEP, two_pole(SWEEP, gain, pole1, 20e9))


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_of_several_crossings(worst_first):
    # unity is crossed at 1 MHz, 10 MHz and 68 MHz, with margins of 20, 70 and 60 deg in one order or the other
    frequency = np.logspace(5.003, 9, 400)
    decade = np.log10(frequency)
    level = np.interp(decade, [5, 6.5, 7.5, 8.5], [20, -10, 10, -20])
    margin = [20, 70, 60] if worst_first else [60, 70, 20]
    phase = np.select([decade < 5.5, decade < 6.5, decade < 7.5], [-10, margin[0] - 180, margin[1] - 180],
                      margin[2] - 180)
    found = loop.margins(frequency, 10 ** (level / 20) * np.exp(1j * np.radians(phase)))
    assert found["phase_margin_deg"] == pytest.approx(20, abs=1e-6)
    assert found["crossover_mhz"] == pytest.approx(1 if worst_first else 10 ** (7 + 5 / 6) / 1e6, rel=0.001)


def test_garbled_sweeps_are_refused(tmp_path):
    gain = two_pole(SWEEP, 1000, 10e3, 20e6)
    with pytest.raises(InputError):
        loop.margins(SWEEP[::-1], gain)
    with pytest.raises(InputError):
        loop.margins(SWEEP[:-1], gain)
    with pytest.raises(InputError):
        loop.margins(SWEEP, np.where(SWEEP > 1e6, np.nan, gain))
    with pytest.raises(InputError):
        loop.read_probe_runs(tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("1e3 0.1 0 1 0\n1e4 0.1 0\n")
    with pytest.raises(InputError):
        loop.read_probe_runs(tmp_path / "short.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(InputError):
        loop.read_probe_runs(tmp_path / "empty.txt")


def test_probe_gain_of_a_bilateral_loop():
    # a loop as admittances at the break, driver side 1 and load side 2, with a reverse path y21
    y11, y12, y21, y22 = 1e-5, 1e-3, 2e-5, 3e-5 + 1e-6j
    total = y11 + y12 + y21 + y22
    v_load = (y11 + y21) / total
    i_probe = (y11 + y12) / total
    assert loop.probe_loop_gain([v_load], [i_probe])[0] == pytest.approx((y12 - y21) / (y11 + 2 * y21 + y22))
    # Middlebrook's combination of the two single injections agrees
    tv, ti = (1 - v_load) / v_load, i_probe / (1 - i_probe)
    assert loop.probe_loop_gain([v_load], [i_probe])[0] == pytest.approx((tv * ti - 1) / (tv + ti + 2))


def test_bench_probe_on_a_known_loop(tmp_path):
    # the bench's own control block on a two-pole loop of 40 dB, 795.8 kHz and 50 MHz, in ngspice
    body = (CASES / "loop_probe.sp").read_text()
    control = bias_margin.CONTROL.format(output="vbias", sweep=bias_margin.SWEEP, data=tmp_path / "loop.txt")
    (tmp_path / "run.sp").write_text(body + control + "\n.end\n")
    ngspice.run(tmp_path)
    found = loop.margins(*_gain(tmp_path / "loop.txt"))
    crossover, margin = two_pole_answer(100, 1 / (2 * math.pi * 200e-9), 50e6)
    assert found["loop_gain_db"] == pytest.approx(40, abs=0.01)
    assert found["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.3)


def _gain(path):
    frequency, v_load, i_probe = loop.read_probe_runs(path)
    return frequency, loop.probe_loop_gain(v_load, i_probe)


def test_break_moves_only_the_amplifier_output():
    text = (CASES / "bias_core_extracted.spice").read_text()
    edited, moved = bias_margin.break_loop(text, SCHEMATIC)
    assert moved == sorted([f"X{number}" for number in range(1, 9)] + ["X13"])
    rows = {line.split()[0]: line.split() for line in edited.split("\n") if line[:1] in "XCvi" and line.strip()}
    assert rows["X2"][1:5] == ["tail", "yb", "vbias_amp", "tail"]
    assert rows["X13"][1:5] == ["vbias_amp", "mirror", "vssa", "vssa"]
    for kept in ("X14", "X15", "X16", "X17", "X18", "Cw1"):
        assert "vbias" in rows[kept] and "vbias_amp" not in rows[kept]
    assert rows["vprobe"][1:3] == ["vbias", "vbias_amp"] and rows["iprobe"][1:3] == ["0", "vbias"]


@pytest.mark.parametrize("change", [
    ("X8 tail yb vbias tail\n+", "X8 tail yb other tail\n+"),  # a pair finger missing
    ("X1 vbias yb tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.18",
     "X1 vbias yb tail tail sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.36"),  # wrong length
    ("X13 vbias mirror vssa", "X13 vbias mirror other"),  # mirror output not to vssa
    ("X12 vssa mirror mirror", "X12 vssa ya mirror"),  # no mirror diode
    ("X5 vbias yb tail", "X5 vbias ya tail"),  # pair fingers on two gates
    (" vbias ", " vbias_core "),  # no vbias at all
])
def test_break_fails_unless_found_exactly(change):
    text = (CASES / "bias_core_extracted.spice").read_text().replace(*change)
    with pytest.raises(NetlistError):
        bias_margin.break_loop(text, SCHEMATIC)
