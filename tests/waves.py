"""Full-swing test clocks with linear edges, sampled as a variable-step simulator would."""

import numpy as np


def square(t, rises, falls, ramp, vdd):
    """Wave with linear ramps of the given length centred on the edge times."""
    v = np.zeros_like(t)
    for up, down in zip(rises, falls):
        v += np.clip((t - up) / ramp + 0.5, 0, 1) - np.clip((t - down) / ramp + 0.5, 0, 1)
    return vdd * v


def clock(cycles, duty, period, start):
    rises = start + period * np.arange(cycles)
    return rises, rises + duty * period


def irregular_times(stop, seed=7):
    # Steps of 0.2 to 1.9 ps, in no pattern, as a variable-step simulator gives.
    steps = np.random.default_rng(seed).uniform(0.2e-12, 1.9e-12, int(stop / 0.2e-12))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= stop]
