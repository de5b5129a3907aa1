# ------------------------------------------------------------------------------
# test_tune.py -- edges and current windows of the tuning bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, first_crossing, largest_window_mean  # noqa: E402


# ------------------------------------------------------------------------------
# First crossing
# ------------------------------------------------------------------------------

def test_crossing_of_a_ramp():
    t = np.linspace(0.0, 10e-6, 101)
    y = 0.18e6 * t                                    # 1.8 V at 10 us
    assert first_crossing(t, y, 0.9) == pytest.approx(5e-6, rel=1e-9)


def test_crossing_direction():
    t = np.linspace(0.0, 4.0, 401)
    y = np.where(t < 1.0, 0.0, np.where(t < 3.0, 1.8, 0.0))
    assert first_crossing(t, y, 0.9, rising=True) == pytest.approx(1.0, abs=0.01)
    assert first_crossing(t, y, 0.9, rising=False) == pytest.approx(3.0, abs=0.01)


def test_crossing_takes_the_first_edge():
    t = np.linspace(0.0, 4.0, 401)
    y = 1.8 * ((t > 1.0) & (t < 2.0) | (t > 3.0))
    assert first_crossing(t, y, 0.9) == pytest.approx(1.0, abs=0.01)


def test_no_crossing_fails():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        first_crossing(t, np.zeros(11), 0.9)
    with pytest.raises(MeasureError):
        first_crossing(t, np.full(11, 1.8), 0.9)


def test_crossing_garbled_input_fails():
    t = np.linspace(0.0, 1.0, 11)
    y = np.linspace(0.0, 1.8, 11)
    y[4] = np.nan
    with pytest.raises(MeasureError):
        first_crossing(t, y, 0.9)
    with pytest.raises(MeasureError):
        first_crossing(t, y[:5], 0.9)


# ------------------------------------------------------------------------------
# Largest window mean
# ------------------------------------------------------------------------------

def test_largest_window_finds_the_burst_either_side():
    t = np.linspace(0.0, 10e-6, 10001)
    early = np.where((t > 2e-6) & (t < 3e-6), 200e-6, 50e-6)
    late = np.where((t > 7e-6) & (t < 8e-6), 200e-6, 50e-6)
    for y in (early, late):
        assert largest_window_mean(t, y, 0.0, 10e-6, 1e-6) == pytest.approx(200e-6, rel=0.01)


def test_largest_window_of_a_constant():
    t = np.linspace(0.0, 5e-6, 501)
    assert largest_window_mean(t, np.full(501, 120e-6), 0.0, 5e-6, 1e-6) == pytest.approx(120e-6, rel=1e-9)


def test_largest_window_needs_room():
    t = np.linspace(0.0, 5e-6, 501)
    with pytest.raises(MeasureError):
        largest_window_mean(t, np.ones(501), 1e-6, 1.5e-6, 1e-6)
    with pytest.raises(MeasureError):
        largest_window_mean(t, np.ones(501), 0.0, 4e-6, 0.0)
