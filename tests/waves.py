"""Test waveforms shared by the measurement tests"""

import numpy as np

NS = 1e-9


def step(time, vdd, times_levels, start=0.0, ramp_ns=0.1):
    """A waveform over time that ramps over ramp_ns to each level, a share of vdd, at each time in ns."""
    values = np.full_like(time, start * vdd)
    level = start
    for moment, target in times_levels:
        ramp = np.clip((time - moment * NS) / (ramp_ns * NS), 0, 1)
        values = np.where(time >= moment * NS, (level + (target - level) * ramp) * vdd, values)
        level = target
    return values
