import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from core import gate_resistance  # noqa: E402


def test_forty_fingers_one_end():
    assert gate_resistance(40, 7, 0.15, 1) == pytest.approx(18.7, abs=0.05)


def test_forty_fingers_both_ends():
    assert gate_resistance(40, 7, 0.15, 2) == pytest.approx(4.7, abs=0.05)


def test_scales_with_fingers_and_width():
    # half the fingers doubles it, half the finger width halves it
    assert gate_resistance(20, 7, 0.15, 1) == pytest.approx(2 * gate_resistance(40, 7, 0.15, 1))
    assert gate_resistance(40, 3.5, 0.15, 1) == pytest.approx(gate_resistance(40, 7, 0.15, 1) / 2)


@pytest.mark.parametrize("arguments", [(0, 7, 0.15, 1), (40, 0, 0.15, 1), (40, 7, 0, 1), (40, 7, 0.15, 3)])
def test_rejects_a_malformed_gate(arguments):
    with pytest.raises(ValueError):
        gate_resistance(*arguments)
