# ------------------------------------------------------------------------------
# test_crossings.py -- block measurements of the crossing benches
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossings     # noqa: E402
import measure       # noqa: E402
import sim           # noqa: E402

FREQ = np.logspace(6, 8, 81)


# ------------------------------------------------------------------------------
# Transconductance and capacitance
# ------------------------------------------------------------------------------

def test_transconductance_known_answer():
    ones = np.ones(FREQ.size, dtype=complex)
    # 176 uS: 88 uA out of each side for 1 V across the inputs
    gm = crossings.transconductance(FREQ, 88e-6 * ones, -88e-6 * ones, 0.5 * ones, -0.5 * ones, 14e6)
    assert gm == pytest.approx(176e-6, rel=1e-6)
    rolled = 1.0 / (1.0 + 1j * FREQ / 28e6)
    gm = crossings.transconductance(FREQ, 88e-6 * rolled, -88e-6 * rolled, 0.5 * ones, -0.5 * ones, 28e6)
    assert gm == pytest.approx(176e-6 / math.sqrt(2.0), rel=1e-3)


def test_transconductance_refuses_a_dead_input():
    ones = np.ones(FREQ.size, dtype=complex)
    with pytest.raises(measure.MeasureError):
        crossings.transconductance(FREQ, ones, -ones, ones, ones, 14e6)


def series_rc(resistance, farads, drive):
    admittance = 2j * np.pi * FREQ * farads / (1.0 + 2j * np.pi * FREQ * resistance * farads)
    return -admittance * drive


def test_capacitance_and_phase_error_of_a_series_rc():
    farads, resistance, f = 1e-12, 10e3, 3.5e6
    drive = np.full(FREQ.size, -1.0 + 0j)
    value, error = crossings.capacitance(FREQ, series_rc(resistance, farads, drive), drive, f)
    x = 2 * math.pi * f * resistance * farads
    assert value == pytest.approx(farads / (1 + x * x), rel=2e-3)
    assert error == pytest.approx(math.degrees(math.atan(x)), abs=0.05)


def test_capacitance_refuses_a_swapped_sign_or_a_far_frequency():
    drive = np.ones(FREQ.size, dtype=complex)
    current = series_rc(10e3, 1e-12, drive)
    with pytest.raises(measure.MeasureError):
        crossings.capacitance(FREQ, -current, drive, 3.5e6)
    with pytest.raises(measure.MeasureError):
        crossings.capacitance(FREQ, current, drive, 200e6)
    with pytest.raises(measure.MeasureError):
        crossings.capacitance(FREQ, current[:-1], drive[:-1], 3.5e6)


# ------------------------------------------------------------------------------
# Common-mode loop
# ------------------------------------------------------------------------------

def loop(gain, *poles):
    freq = np.logspace(0, 9, 361)
    value = gain * np.ones(freq.size, dtype=complex)
    for pole in poles:
        value /= 1.0 + 1j * freq / pole
    return freq, value


def test_loop_figures_known_margin():
    freq, gain = loop(40.0, 50e3, 8e6)
    dc, margin, misses = crossings.loop_figures(freq, gain)
    crossing = np.sqrt(0.5 * (math.sqrt((8e6 ** 2 + 50e3 ** 2) ** 2 + 4 * (1600 - 1) * (8e6 * 50e3) ** 2)
                              - 8e6 ** 2 - 50e3 ** 2))
    expected = 180 - math.degrees(math.atan(crossing / 50e3) + math.atan(crossing / 8e6))
    assert dc == pytest.approx(40.0, rel=1e-6)
    assert margin == pytest.approx(expected, abs=0.5)
    assert misses == []


def test_loop_figures_mark_a_small_or_positive_loop():
    for gain in (0.4, -12.0):
        freq, value = loop(gain, 50e3)
        dc, margin, misses = crossings.loop_figures(freq, value)
        assert dc == pytest.approx(gain, rel=1e-6) and margin is None
        assert [key for key, _ in misses] == ["loop_dc"]


def test_loop_figures_mark_a_low_margin():
    freq, gain = loop(1000.0, 1e3, 1e6, 2e6)
    _, margin, misses = crossings.loop_figures(freq, gain)
    assert margin < crossings.PM_LIMIT
    assert [key for key, _ in misses] == ["pm_deg"]


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def rise(time, tau):
    return np.where(time < 1e-6, 0.0, 1.0 - np.exp(-np.clip(time - 1e-6, 0.0, None) / tau))


def test_latest_settling_in_both_orders():
    time = np.linspace(0.0, 26e-6, 5201)
    fast = ("fast", time, rise(time, 1e-6), 1.0, 0.02)
    slow = ("slow", time, rise(time, 3e-6), 1.0, 0.02)
    for traces in ([fast, slow], [slow, fast]):
        seconds, which = crossings.latest_settling(traces, 1e-6)
        assert which == "slow"
        assert seconds == pytest.approx(3e-6 * math.log(50.0), rel=0.01)


def test_latest_settling_marks_a_stuck_trace():
    time = np.linspace(0.0, 26e-6, 5201)
    with pytest.raises(crossings.Miss):
        crossings.latest_settling([("dead", time, np.zeros(time.size), 1.0, 0.02)], 1e-6)
    with pytest.raises(measure.MeasureError):
        crossings.latest_settling([], 1e-6)


# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

BIAS = """.subckt bias t0 vcm nbias pbias vdd vss
XMp3 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=48 nf=2
+ m=1
XMp4 nref pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=48 nf=2
XM5 nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=24 nf=4
XRf pcore pcore vss sky130_fd_pr__res_high_po W=2.85 L=61.26
.ends
"""


def test_diodes_by_net():
    assert crossings.diodes(BIAS, "pcore") == ["@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]"]
    assert crossings.diodes(BIAS, "nbias") == ["@m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[id]"]
    with pytest.raises(sim.SimError):
        crossings.diodes(BIAS, "pbias")


def test_instance_wires_by_port_name(monkeypatch):
    monkeypatch.setattr(crossings, "ports", lambda cell: ["inp", "inn", "vdd"])
    assert crossings.instance("x1", "gm", {"vdd": "a", "inn": "b", "inp": "c"}) == "x1 c b a gm"
    with pytest.raises(sim.SimError):
        crossings.instance("x1", "gm", {"vdd": "a", "inp": "c"})


def test_instances_of_counts_the_filter_cells():
    text = "xgin a b c d pcm pbias nbias vdd vss gm\nxcin a b vcm pcm nbias vdd vss cmfb\n* gm\nxgfb e f g h gm\n"
    assert crossings.instances_of("gm", text) == 2
    assert crossings.instances_of("cmfb", text) == 1


PORTS = {"gm": "inp inn outp outn pcm pbias nbias vdd vss", "cmfb": "outp outn vcm pcm nbias vdd vss",
         "bias": "t3 t2 t1 t0 th vcm vcmi nbias pbias ready vdd vss", "nodecm": "vdd vcmi vss",
         "buffer": "inp inn outp outn nbias vdd vss"}


def test_held_drains_leave_the_divider_alone(monkeypatch):
    monkeypatch.setattr(crossings, "ports", lambda cell: PORTS[cell].split())
    cells = "xg a b c d p pb nb vdd vss gm\nxc c d vcm p nb vdd vss cmfb\n"
    monkeypatch.setattr(sim, "filter_netlist", lambda text=None: cells)
    monkeypatch.setattr(crossings, "schematic_levels", lambda: cells)
    for text, reference in ((crossings.gm_netlist(), "vcm"), (crossings.bias_netlist(), "vcmi")):
        assert f"eheld vcm_held vss {reference} vss 1" in text.splitlines()
        cells = [line.split() for line in text.splitlines() if line.endswith(" gm")]
        assert any("vcm_held" in words[3:5] for words in cells)
        for words in cells:
            assert not {"vcm", "vcmi"} & set(words[3:5])


def test_bias_counts_both_biquads():
    # bq2 is extracted outside signoff, so its cells are counted from its schematic level;
    # bq1 and bq2 each place their four cells twice
    text = crossings.schematic_levels()
    assert crossings.instances_of("gm", text) == 16
    assert crossings.instances_of("cmfb", text) == 16
    assert crossings.instances_of("buffer", text) == 1


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def test_only_the_missed_figure_is_marked():
    outcome = crossings.Outcome({"gm_us": 150.0, "hd3_dbc": -40.0}, [("hd3_dbc", "HD3 -40.0 dBc above -46 dBc")])
    assert crossings.cell(outcome, "gm_us", ".1f") == "150.0"
    assert crossings.cell(outcome, "hd3_dbc", ".1f") == "**-40.0 miss**"
    assert crossings.cell(crossings.Outcome(failure="no tran"), "gm_us", ".1f") == "**fail**"
    assert crossings.cell(None, "gm_us", ".1f") == "not run"
