"""Loop gain from a probe that breaks a loop in AC only, and the loop's phase margin and crossover."""

import numpy as np

from .measure import InputError, db20, read_columns


class LoopError(ValueError):
    """The loop gain has no phase margin to measure: no unity crossing in the sweep, or positive feedback."""


def probe_loop_gain(v_load, i_probe):
    """Loop gain T, with 1 + T = 0 at the closed loop's poles, from the two AC runs of a double-injection probe.

    The probe is a 0 V source from the load node (+) to the driver node (-) and a 0 A source into the load
    node. Run 1 drives the voltage source with 1 V and gives v_load, the load node's voltage. Run 2 drives
    the current source with 1 A and gives i_probe, the voltage source's current from load to driver.
    Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2), with Tv = (1 - v_load) / v_load and Ti = i_probe / (1 - i_probe),
    reduces to the form below, which is exact for a bilateral loop too.
    """
    v_load, i_probe = np.asarray(v_load, complex), np.asarray(i_probe, complex)
    if v_load.shape != i_probe.shape or v_load.ndim != 1 or v_load.size == 0:
        raise InputError("the two probe runs need equal, non-empty sweeps")
    if not (np.all(np.isfinite(v_load)) and np.all(np.isfinite(i_probe))):
        raise InputError("the probe runs hold values that are not finite")
    denominator = 1 + v_load - i_probe
    if np.any(denominator == 0):
        raise InputError("the probe runs give an infinite loop gain")
    return (i_probe - v_load) / denominator


def read_probe_runs(path):
    """(frequency, v_load, i_probe) from ngspice's wrdata of the two runs: f, Re v, Im v, Re i, Im i."""
    table = read_columns(path, 5)
    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def _checked(frequency, gain):
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise InputError("frequency and loop gain need one value each per point")
    if frequency.size < 10:
        raise InputError(f"the sweep has {frequency.size} points; the margins need 10 or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise InputError("the sweep holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError("the frequencies must be positive and rising")
    if np.any(gain == 0):
        raise InputError("the loop gain is exactly zero at some frequency")
    return frequency, gain


def margins(frequency, gain):
    """loop_gain_db at the lowest frequency, and phase_margin_deg and crossover_mhz at the unity crossing with
    the least margin. Raises LoopError if the sweep holds no crossing or the loop is positive at low frequency."""
    frequency, gain = _checked(frequency, gain)
    level = db20(gain)

    # phase unwrapped up from the lowest frequency, where a negative loop sits near 0 degrees
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise LoopError(f"the loop gain's phase is {phase[0]:.0f} deg at {frequency[0]:g} Hz: positive feedback")
    if level[0] <= 0:
        raise LoopError(f"the loop gain is {level[0]:.1f} dB at {frequency[0]:g} Hz, never above unity")
    if level[-1] >= 0:
        raise LoopError(f"the loop gain is still {level[-1]:.1f} dB at {frequency[-1]:g} Hz, the sweep's end")

    # every unity crossing, down or up, interpolated in log frequency
    found = []
    for k in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        share = level[k] / (level[k] - level[k + 1])
        crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), crossing))
    margin, crossing = min(found)
    return {"loop_gain_db": float(level[0]), "phase_margin_deg": float(margin), "crossover_mhz": float(crossing / 1e6)}
