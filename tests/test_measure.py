import math

import numpy as np
import pytest

from bagwick import figures, measure

FOUR_KT0R = 4 * measure.BOLTZMANN * 290 * 50


def touchstone(path, frequency, s):
    lines = ["# Hz S RI R 50"]
    for f, matrix in zip(frequency, s):
        # Touchstone orders a two-port's entries S11 S21 S12 S22
        entries = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        lines.append(f"{f:.6e} " + " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in entries))
    path.write_text("\n".join(lines) + "\n")
    return path


def network(s11, s21=5.0, s12=0.01, s22=0.2):
    frequency = np.arange(0.1e9, 10.0001e9, 0.01e9)
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11(frequency), s21, s12, s22
    return frequency, s


def test_mu_known_values():
    s = np.array([[[0.5, 0.1], [2.0, 0.2]]], complex)
    # delta = -0.1, |S22 - delta S11*| = 0.25, |S12 S21| = 0.2: mu = 0.75 / 0.45
    assert measure.mu(s)[0] == pytest.approx(0.75 / 0.45)
    unilateral = np.array([[[0.0, 0.2], [5.0, 0.0]]], complex)
    assert measure.mu(unilateral)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("rising", [True, False])
def test_sparam_figures_take_the_worst_in_band(tmp_path, rising):
    # S11 moves from -20 dB to -10 dB across the band, one way or the other; the worst is -10 dB
    def s11(f):
        share = np.clip((f - 2.40e9) / 0.08e9, 0, 1)
        level = -20 + 10 * (share if rising else 1 - share)
        return 10 ** (level / 20)

    frequency, s = network(s11)
    path = touchstone(tmp_path / "a.s2p", frequency, s)
    found = measure.sparam_figures(*measure.read_touchstone(path))
    assert found["s11_db"] == pytest.approx(-10, abs=1e-6)
    assert found["s21_db"] == pytest.approx(20 * math.log10(5), abs=1e-6)


@pytest.mark.parametrize("dip_at", [0.2e9, 9.5e9])
def test_mu_min_is_the_lowest_over_the_whole_range(tmp_path, dip_at):
    frequency, s = network(lambda f: 0.1 * np.ones_like(f))
    s[np.argmin(np.abs(frequency - dip_at)), 0, 1] = 0.5  # one frequency with strong feedback
    path = touchstone(tmp_path / "b.s2p", frequency, s)
    found = measure.sparam_figures(*measure.read_touchstone(path))
    assert found["mu_min"] == pytest.approx(min(measure.mu(s)), rel=1e-6)
    assert found["mu_min"] < 0.5


def test_noise_figure_known_values():
    # a source resistor alone gives 0 dB; twice its noise power gives 3.01 dB
    assert measure.noise_figure_db([2.44e9], [math.sqrt(FOUR_KT0R)])[0] == pytest.approx(0, abs=1e-9)
    assert measure.noise_figure_db([2.44e9], [math.sqrt(2 * FOUR_KT0R)])[0] == pytest.approx(10 * math.log10(2))


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figure_takes_the_worst_in_band_only(tmp_path, order):
    frequency = np.arange(2.38e9, 2.5001e9, 0.01e9)
    factor = np.linspace(1.5, 2.5, len(frequency))[::order]
    factor[0] = factor[-1] = 10  # out of band, and ignored
    path = tmp_path / "noise.txt"
    path.write_text("".join(f"{f:.6e} {math.sqrt(k * FOUR_KT0R):.9e}\n" for f, k in zip(frequency, factor)))
    inside = factor[(frequency >= 2.40e9 - 1) & (frequency <= 2.48e9 + 1)]
    found = measure.noise_figures(measure.read_columns(path, 2))
    assert found["nf_db"] == pytest.approx(10 * math.log10(inside.max()), abs=1e-6)


@pytest.mark.parametrize("a3", [-40.0, 40.0])
def test_cubic_fit_and_iip3(a3):
    x = np.array([0.01, 0.02, 0.04, 0.06, 0.08])
    y = 5 * x + 0.75 * a3 * x**3
    a1, found = measure.cubic_fit(x, y)
    assert a1 == pytest.approx(5) and found == pytest.approx(a3)
    # A^2 = 4/3 * 5/40 = 1/6 V^2; available power A^2 / 400 ohm
    assert measure.iip3_dbm(a1, found) == pytest.approx(10 * math.log10(1 / 6 / 400 / 1e-3))


def test_available_power():
    # 0.632 V of open-circuit amplitude behind 50 ohm is 1 mW available
    assert measure.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0)


@pytest.mark.parametrize("text, fault", [
    ("", "empty"),
    ("1 2\n3 x\n", "not numeric"),
    ("1 2 3\n", "needs 2"),
    ("# only a comment\n", "no data rows"),
])
def test_garbled_tables_fail(tmp_path, text, fault):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.InputError, match=fault):
        measure.read_columns(path, 2)


def test_missing_and_garbled_touchstone_fail(tmp_path):
    with pytest.raises(measure.InputError, match="no such file"):
        measure.read_touchstone(tmp_path / "none.s2p")
    (tmp_path / "bad.s2p").write_text("# Hz S RI R 50\n1e9 nonsense\n")
    with pytest.raises(measure.InputError):
        measure.read_touchstone(tmp_path / "bad.s2p")


def test_cubic_fit_needs_a_sweep():
    with pytest.raises(measure.InputError):
        measure.cubic_fit([0.01, 0.01, 0.01], [1, 1, 1])


def test_figures_command_prints_and_fails(tmp_path, capsys):
    path = tmp_path / "tone.txt"
    x = np.array([0.01, 0.02, 0.04, 0.06])
    path.write_text("".join(f"{a} {5 * a - 30 * a**3}\n" for a in x))
    assert figures.main(["tone", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "iip3_dbm = " in printed and "a3 = -40" in printed
    assert figures.main(["tone", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err
