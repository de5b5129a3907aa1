# ------------------------------------------------------------------------------
# test_headroom.py -- saturation margins, device classes and worst picks
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import headroom      # noqa: E402
import margin        # noqa: E402
import netlist       # noqa: E402
import sim           # noqa: E402
from measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Margins and gm/Id
# ------------------------------------------------------------------------------

def test_saturation_margin_known_answer():
    assert margin.saturation_margin(0.364, 0.193) == pytest.approx(0.171)
    assert margin.saturation_margin(0.20, 0.25) == pytest.approx(-0.05)


def test_saturation_margin_refuses_bad_input():
    for vds, vdsat in ((0.5, -0.2), (0.5, 0.0), (-0.3, 0.2), ("x", 0.2), (0.5, float("nan")), (None, 0.2)):
        with pytest.raises(MeasureError):
            margin.saturation_margin(vds, vdsat)


def test_gm_over_id_known_answer():
    assert margin.gm_over_id(6.29e-4, 6.74e-5) == pytest.approx(9.332, rel=1e-3)
    with pytest.raises(MeasureError):
        margin.gm_over_id(6.29e-4, 0.0)
    with pytest.raises(MeasureError):
        margin.gm_over_id(-6.29e-4, 6.74e-5)
    with pytest.raises(MeasureError):
        margin.gm_over_id("gm", 6.74e-5)


def test_final_value_takes_a_settled_trace():
    time = np.linspace(36e-6, 40e-6, 201)
    trace = 0.3 + 2e-4 * np.sin(time * 1e6)
    assert margin.final_value(time, trace, 1e-3) == pytest.approx(trace[-1])


def test_final_value_refuses_a_moving_or_broken_trace():
    time = np.linspace(36e-6, 40e-6, 201)
    with pytest.raises(MeasureError):
        margin.final_value(time, 0.3 + 1e3 * (time - 36e-6), 1e-3)
    with pytest.raises(MeasureError):
        margin.final_value(time, np.full(200, 0.3), 1e-3)
    with pytest.raises(MeasureError):
        margin.final_value(time[:1], np.full(1, 0.3), 1e-3)
    broken = np.full(201, 0.3)
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        margin.final_value(time, broken, 1e-3)


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

def test_smallest_and_largest_in_both_orders():
    assert margin.smallest({"a": 0.12, "b": 0.05}) == ("b", 0.05)
    assert margin.smallest({"a": 0.05, "b": 0.12}) == ("a", 0.05)
    assert margin.largest({"a": 9.5, "b": 14.8}) == ("b", 14.8)
    assert margin.largest({"a": 14.8, "b": 9.5}) == ("a", 14.8)


def test_selection_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        margin.smallest({})
    with pytest.raises(MeasureError):
        margin.largest({"a": "high"})
    with pytest.raises(MeasureError):
        margin.smallest({"a": float("inf")})


def device(path, kind):
    return headroom.Device(path, "sky130_fd_pr__nfet_01v8", kind)


def test_worst_by_class_in_both_orders():
    for first, second in ((0.2, 0.05), (0.05, 0.2)):
        states = {}
        for index, value in enumerate((first, second)):
            for kind in headroom.ORDER:
                states[device(f"xdut.x{index}.{kind.replace(' ', '')}", kind)] = headroom.State(value, 1e-5, 9.0)
        worst = headroom.worst_by_class(states)
        expected = 0 if first < second else 1
        assert all(worst[kind].path.startswith(f"xdut.x{expected}.") for kind in headroom.ORDER)


# ------------------------------------------------------------------------------
# Device classes from the netlist
# ------------------------------------------------------------------------------

FILTER = """
.subckt suband inp inn outp outn vdd vss
xbq1 inp inn mp mn nbias pbias vdd vss bq
xbuf mp mn outp outn nbias vdd vss buffer
.ends
.subckt bq inp inn outp outn nbias pbias vdd vss
xgin inp inn outp outn pcm pbias nbias vdd vss gm
xgint outp outn outp outn pcm2 pbias nbias vdd vss gm
.ends
.subckt gm inp inn outp outn pcm pbias nbias vdd vss
XMp1 outn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=168 nf=7 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)'
XMp3 outn pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=6
XM1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=12
XM2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt L=1 W=12
XR1 sp sn vss sky130_fd_pr__res_high_po W=2.85 L=22
XMt1 sp nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=48
.ends
.subckt buffer inp inn outp outn nbias vdd vss
XMfp vdd inp outp outp sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16
XMsp outp nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=144
.ends
"""


def test_classify_finds_every_class():
    devices = headroom.classify(FILTER)
    kinds = {item.path: item.kind for item in devices}
    assert len(devices) == 2 * 5 + 2
    assert kinds["xdut.xbq1.xgint.xmp1"] == "pbias load"
    assert kinds["xdut.xbq1.xgin.xmp3"] == "pcm load"
    assert kinds["xdut.xbq1.xgin.xm2"] == "pair"
    assert kinds["xdut.xbq1.xgin.xmt1"] == "tail sink"
    assert kinds["xdut.xbuf.xmfp"] == "follower"
    assert kinds["xdut.xbuf.xmsp"] == "follower sink"
    pair = next(item for item in devices if item.path == "xdut.xbq1.xgin.xm1")
    assert pair.vector("vdsat") == "@m.xdut.xbq1.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]"


def test_classify_refuses_an_unknown_gate_or_a_missing_class():
    with pytest.raises(sim.SimError):
        headroom.classify(FILTER.replace("XMt1 sp nbias", "XMt1 sp vbn"))
    with pytest.raises(sim.SimError):
        headroom.classify("\n".join(line for line in FILTER.splitlines() if not line.startswith("XMsp")))
    with pytest.raises(sim.SimError):
        headroom.classify(FILTER, top="nothing")
    with pytest.raises(sim.SimError):
        headroom.classify("+ W=2\n" + FILTER)


def test_spice_numbers():
    assert netlist.number("2.85") == pytest.approx(2.85)
    assert netlist.number("22u") == pytest.approx(22e-6)
    assert netlist.number("1.5meg") == pytest.approx(1.5e6)
    assert netlist.number("5f") == pytest.approx(5e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.number("w/nf")
