"""Figures that benches/logic/run.py reads from the logs of its programs."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))
import run  # noqa: E402

SPECTRUM_LOG = """# spectrum of build/bench/logic/stream_18_77_1000.txt, 131072 samples, y is +-1000
# quantizer gain 0.0806, least squares of y on v about their means
ntf_error_db = 0.038
# cpu 0.19 s
"""


def test_spectrum_figure_read():
    assert run.figure(SPECTRUM_LOG, "ntf_error_db", "spectrum", float) == pytest.approx(0.038)


def test_counts_stay_integers():
    with pytest.raises(run.BenchError):
        run.figure("failures = 0.5\n", "failures", "logic_bench")


def test_missing_figure_fails():
    with pytest.raises(run.BenchError):
        run.figure(SPECTRUM_LOG.replace("ntf_error_db", "ntf_error"), "ntf_error_db", "spectrum", float)


def test_second_figure_fails():
    with pytest.raises(run.BenchError):
        run.figure(SPECTRUM_LOG + "ntf_error_db = 0.5\n", "ntf_error_db", "spectrum", float)


def test_garbled_figure_fails():
    with pytest.raises(run.BenchError):
        run.figure("ntf_error_db = 0.0.38\n", "ntf_error_db", "spectrum", float)
