# ------------------------------------------------------------------------------
# test_drift.py -- trim step, drift ratios and worst-die bounds
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import drift          # noqa: E402
import drift_bench    # noqa: E402
import sim            # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Local trim step
# ------------------------------------------------------------------------------

def test_local_step_takes_the_larger_side():
    assert drift.local_step({7: 13.0e6, 8: 13.52e6, 9: 14.196e6}, 8) == pytest.approx(0.05)
    assert drift.local_step({7: 12.844e6, 8: 13.52e6, 9: 14.06e6}, 8) == pytest.approx(0.05)


def test_local_step_at_either_end():
    assert drift.local_step({0: 10.0e6, 1: 10.4e6}, 0) == pytest.approx(0.04)
    assert drift.local_step({14: 17.0e6, 15: 17.85e6}, 15) == pytest.approx(0.85 / 17.85)


def test_local_step_refuses_missing_or_garbled_codes():
    with pytest.raises(MeasureError):
        drift.local_step({7: 13.0e6, 8: 13.5e6}, 8)
    with pytest.raises(MeasureError):
        drift.local_step({7: 13.0e6, 9: 14.0e6}, 8)
    with pytest.raises(MeasureError):
        drift.local_step({7: 13.0e6, 8: "fast", 9: 14.0e6}, 8)
    with pytest.raises(MeasureError):
        drift.local_step({7: 13.0e6, 8: 0.0, 9: 14.0e6}, 8)


# ------------------------------------------------------------------------------
# Ratios and bounds
# ------------------------------------------------------------------------------

def test_ratios_and_die_bounds_known_answer():
    ratio = drift.ratios({"cold": 14.7e6, "hot": 13.3e6}, 14.0e6)
    assert ratio == {"cold": pytest.approx(1.05), "hot": pytest.approx(0.95)}
    low, high = drift.die_bounds(14e6, 0.04, ratio)
    assert low == pytest.approx(14e6 * 0.98 * 0.95)
    assert high == pytest.approx(14e6 * 1.02 * 1.05)


def test_die_bounds_in_both_orders():
    for drift_ratio in ({"a": 0.9, "b": 1.1}, {"a": 1.1, "b": 0.9}):
        low, high = drift.die_bounds(14e6, 0.0, drift_ratio)
        assert (low, high) == (pytest.approx(12.6e6), pytest.approx(15.4e6))


def test_die_bounds_keep_a_trimmed_corner_outside_the_half_step():
    ratio = {"cold": 1.05, "hot": 0.95}
    # inside the half step the bounds are those of the target
    assert drift.die_bounds(14e6, 0.04, ratio, 14.2e6) == drift.die_bounds(14e6, 0.04, ratio)
    # a die left at 10.7 MHz by its top code, and one left at 16 MHz by code 0
    low, high = drift.die_bounds(14e6, 0.04, ratio, 10.7e6)
    assert low == pytest.approx(10.7e6 * 0.95) and high == pytest.approx(14e6 * 1.02 * 1.05)
    low, high = drift.die_bounds(14e6, 0.04, ratio, 16e6)
    assert low == pytest.approx(14e6 * 0.98 * 0.95) and high == pytest.approx(16e6 * 1.05)
    with pytest.raises(MeasureError):
        drift.die_bounds(14e6, 0.04, ratio, 0.0)


def test_ratios_and_bounds_refuse_bad_input():
    with pytest.raises(MeasureError):
        drift.ratios({}, 14e6)
    with pytest.raises(MeasureError):
        drift.ratios({"a": 14e6}, 0.0)
    with pytest.raises(MeasureError):
        drift.ratios({"a": "nan?"}, 14e6)
    with pytest.raises(MeasureError):
        drift.die_bounds(14e6, -0.01, {"a": 1.0})
    with pytest.raises(MeasureError):
        drift.die_bounds(14e6, 0.04, {})
    with pytest.raises(MeasureError):
        drift.die_bounds(14e6, "step", {"a": 1.0})


# ------------------------------------------------------------------------------
# Drift beyond the resistor
# ------------------------------------------------------------------------------

def test_resistor_excess_known_answer():
    # The resistor rises 3 % hot, which alone moves the corner to 1/1.03.
    key, excess = drift.resistor_excess({"hot": 0.95}, {"hot": 1030.0}, 1000.0)
    assert key == "hot"
    assert excess == pytest.approx(0.95 * 1.03 - 1.0)


def test_resistor_excess_picks_the_largest_magnitude_in_both_orders():
    resistance = {"cold": 1000.0, "hot": 1000.0}
    assert drift.resistor_excess({"cold": 1.02, "hot": 0.97}, resistance, 1000.0)[0] == "hot"
    assert drift.resistor_excess({"cold": 1.03, "hot": 0.98}, resistance, 1000.0)[0] == "cold"
    key, excess = drift.resistor_excess({"cold": 1.02, "hot": 0.97}, resistance, 1000.0)
    assert excess == pytest.approx(-0.03)


def test_resistor_excess_refuses_missing_or_garbled():
    with pytest.raises(MeasureError):
        drift.resistor_excess({"hot": 0.95}, {}, 1000.0)
    with pytest.raises(MeasureError):
        drift.resistor_excess({"hot": 0.95}, {"hot": -5.0}, 1000.0)
    with pytest.raises(MeasureError):
        drift.resistor_excess({}, {}, 1000.0)


# ------------------------------------------------------------------------------
# Lone resistor of the bench
# ------------------------------------------------------------------------------

GM = """.subckt gm inp inn outp outn pcm pbias nbias vdd vss
XR1 sp mid vss sky130_fd_pr__res_high_po W=2.85 L=22 mult=1 m=1
.ends
"""


def test_lone_resistor_copies_the_degeneration(tmp_path, monkeypatch):
    path = tmp_path / "gm.spice"
    path.write_text(GM)
    monkeypatch.setattr(sim, "netlist_files", lambda: [path])
    assert "sky130_fd_pr__res_high_po w=2.85 l=22 " in drift_bench.lone_resistor()


def test_lone_resistor_refuses_a_cell_without_it(tmp_path, monkeypatch):
    path = tmp_path / "gm.spice"
    path.write_text(GM.replace("L=22 ", ""))
    monkeypatch.setattr(sim, "netlist_files", lambda: [path])
    with pytest.raises(sim.SimError):
        drift_bench.lone_resistor()
    path.write_text(GM.replace("res_high_po", "res_generic_po"))
    with pytest.raises(sim.SimError):
        drift_bench.lone_resistor()
