"""Known answers and broken inputs for the shared edge measurements."""

import os
import sys

import numpy as np
import pytest

import waves
from waves import irregular_times

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import traces  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
RAMP = 16e-12
START = 30e-12
STEP = 1e-12


def square(t, rises, falls):
    return waves.square(t, rises, falls, RAMP, VDD)


def clock(cycles, duty, period=PERIOD):
    return waves.clock(cycles, duty, period, START)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 0.6, 0.2, 0.0])
    assert traces.crossings(t, v, 0.35) == pytest.approx([1.375])
    assert traces.crossings(t, v, 0.35, rising=False) == pytest.approx([2.625])


def test_crossings_keep_rising_and_falling_apart():
    rises, falls = clock(6, 0.3)
    t = np.arange(0, 1.4e-9, STEP)
    wave = square(t, rises, falls)
    assert traces.crossings(t, wave, VDD / 2) == pytest.approx(rises, abs=0.1e-12)
    assert traces.crossings(t, wave, VDD / 2, rising=False) == pytest.approx(falls, abs=0.1e-12)


def test_crossings_find_edges_on_irregular_samples():
    rises, falls = clock(8, 0.4)
    t = irregular_times(rises[-1] + PERIOD)
    wave = square(t, rises, falls)
    assert traces.crossings(t, wave, VDD / 2) == pytest.approx(rises, abs=0.05e-12)
    assert traces.crossings(t, wave, VDD / 2, rising=False) == pytest.approx(falls, abs=0.05e-12)


def test_crossings_of_a_flat_trace_are_none():
    t = np.arange(0, 10e-12, STEP)
    assert len(traces.crossings(t, np.zeros_like(t), VDD / 2)) == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 1.0, 3.0]), np.array([0.0, 1.0, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.nan, 0.0, 1.0])),
    (np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, np.inf, 0.0, 1.0])),
    (np.array([[0.0, 1.0], [2.0, 3.0]]), np.array([[0.0, 1.0], [0.0, 1.0]])),
])
def test_crossings_reject_garbled_traces(t, v):
    with pytest.raises(traces.MeasureError):
        traces.crossings(t, v, 0.5)


def test_trace_checks():
    t = np.arange(0, 10e-12, STEP)
    with pytest.raises(traces.MeasureError):
        traces.crossings(t, np.zeros(len(t) - 1), 0.35)
    with pytest.raises(traces.MeasureError):
        traces.crossings(t[::-1], np.zeros(len(t)), 0.35)
    bad = np.zeros(len(t))
    bad[3] = np.inf
    with pytest.raises(traces.MeasureError):
        traces.check_trace(t, bad)
    good_t, good_v = traces.check_trace(list(t), [0.0] * len(t))
    assert good_t.dtype == float and len(good_v) == len(t)
