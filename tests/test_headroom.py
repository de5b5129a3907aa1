# ------------------------------------------------------------------------------
# test_headroom.py -- margins, device classes, worst picks and pair current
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
# Spans and ratios
# ------------------------------------------------------------------------------

def test_span_known_answer_in_both_orders():
    found = margin.span({"a": 40e-6, "b": 80e-6})
    assert (found.least_key, found.least, found.greatest_key, found.greatest) == ("a", 40e-6, "b", 80e-6)
    assert found.ratio == pytest.approx(2.0)
    found = margin.span({"a": 80e-6, "b": 40e-6})
    assert (found.least_key, found.greatest_key) == ("b", "a")
    assert found.ratio == pytest.approx(2.0)


def test_ratio_known_answer_and_refusals():
    assert margin.ratio(120e-6, 40e-6) == pytest.approx(3.0)
    assert margin.ratio(40e-6, 40e-6) == pytest.approx(1.0)
    for greatest, least in ((40e-6, 120e-6), (80e-6, 0.0), (80e-6, -40e-6), (-40e-6, -80e-6),
                            (float("nan"), 40e-6), (80e-6, float("inf")), ("high", 40e-6), (80e-6, None)):
        with pytest.raises(MeasureError):
            margin.ratio(greatest, least)


def test_span_refuses_empty_garbled_or_non_positive():
    for values in ({}, {"a": float("nan")}, {"a": 40e-6, "b": 0.0}, {"a": -1e-6, "b": 40e-6}, {"a": "high"}, {"a": None}):
        with pytest.raises(MeasureError):
            margin.span(values)


# ------------------------------------------------------------------------------
# Pair current over runs
# ------------------------------------------------------------------------------

def pair_run(currents, tail=1e-3):
    """States of one run: a pair device per current, and a tail sink that must be left out."""
    states = {device(f"xdut.xbq1.x{index}.xm1", "pair"): headroom.State(0.3, current, 9.0)
              for index, current in enumerate(currents)}
    states[device("xdut.xbq1.x0.xmt1", "tail sink")] = headroom.State(0.1, tail, float("nan"))
    return states


def test_current_span_in_both_orders():
    first, second = ("tt", 8, 27, 1.8), ("ss", 8, -40, 1.62)
    for low, high in ((40e-6, 90e-6), (90e-6, 40e-6)):
        pairs = {first: pair_run([60e-6, low]), second: pair_run([high, 60e-6], tail=1e-9)}
        found = headroom.current_span(pairs, [first, second])
        assert (found.least, found.greatest) == (40e-6, 90e-6)
        assert found.ratio == pytest.approx(2.25)
        least_job, least_device = found.least_key
        greatest_job, greatest_device = found.greatest_key
        assert least_job == (first if low < high else second)
        assert greatest_job == (second if low < high else first)
        assert least_device.kind == greatest_device.kind == "pair"


def test_current_span_refuses_a_missing_or_broken_run():
    job = ("tt", 8, 27, 1.8)
    with pytest.raises(MeasureError):
        headroom.current_span({job: pair_run([40e-6])}, [job, ("ff", 8, 85, 1.98)])
    with pytest.raises(MeasureError):
        headroom.current_span({job: {device("xdut.xbq1.x0.xmt1", "tail sink"): headroom.State(0.1, 1e-4, 9.0)}}, [job])
    with pytest.raises(MeasureError):
        headroom.current_span({job: pair_run([40e-6, float("nan")])}, [job])
    with pytest.raises(MeasureError):
        headroom.current_span({job: pair_run([40e-6, -40e-6])}, [job])
    with pytest.raises(MeasureError):
        headroom.current_span({job: pair_run([40e-6])}, [])


def test_pair_jobs_run_every_point_once_and_reuse_the_top_code():
    codes = {"tt": 8, "ss": 13, "ff": 2, "ss_rc_low": 2, "ff_rc_high": 15}
    jobs = headroom.pair_jobs(codes)
    assert len(jobs) == len(set(jobs)) == 4 * 15 + 10
    assert ("ss_rc_low", 2, -40, 1.62) in jobs and ("tt", 0, 85, 1.98) in jobs
    reused = headroom.reused_states({job: pair_run([40e-6]) for job in headroom.EXTREMES})
    assert set(reused) <= set(jobs)
    assert ("ss", 15, -40, 1.62) in reused and ("ff", 15, 85, 1.62) in reused
    assert all(state.current < 1e-3 for states in reused.values() for state in states.values())
    del codes["ff"]
    with pytest.raises(MeasureError):
        headroom.pair_jobs(codes)


def record_runs(codes, trimmed, code_current):
    """Pair runs at every corner, code and point, with currents given per run."""
    pairs = {}
    for corner in headroom.CORNERS:
        for temp, vdd in headroom.POINTS:
            pairs[(corner, codes[corner], temp, vdd)] = pair_run([trimmed(corner, temp, vdd), 50e-6])
            for code in headroom.END_CODES:
                pairs[(corner, code, temp, vdd)] = pair_run([code_current(corner, code, temp, vdd), 50e-6])
    return pairs


def test_current_sections_known_answer():
    codes = {corner: 7 for corner in headroom.CORNERS}
    pairs = record_runs(codes,
                        lambda corner, temp, vdd: 100e-6 if (corner, temp, vdd) == ("ff", 85, 1.98) else 60e-6,
                        lambda corner, code, temp, vdd: {0: 20e-6, 15: 130e-6}[code] if (corner, temp) == ("ss", -40) else 60e-6)
    text = "\n".join(headroom.current_sections(codes, pairs))
    assert "| 50.0 | xbq1.x1.xm1 (tt, 27 C, 1.8 V) | 100.0 | xbq1.x0.xm1 (ff, 85 C, 1.98 V) | 2.00 | within 2 times, met |" in text
    assert "| ff | 7 | 50.0 to 60.0 | 50.0 to 60.0 | 50.0 to 60.0 | 50.0 to 60.0 | 50.0 to 100.0 |" in text
    assert ("| 20.0 | xbq1.x0.xm1 (code 0, ss, -40 C, 1.62 V) | 130.0 | xbq1.x0.xm1 (code 15, ss, -40 C, 1.62 V) | "
            "6.50 | within 6 times, missed |") in text


def test_current_sections_refuse_a_missing_run_or_code():
    codes = {corner: 7 for corner in headroom.CORNERS}
    pairs = record_runs(codes, lambda *point: 60e-6, lambda *run: 60e-6)
    headroom.current_sections(codes, pairs)
    del codes["ff_rc_high"]
    with pytest.raises(MeasureError):
        headroom.current_sections(codes, pairs)
    codes["ff_rc_high"] = 7
    del pairs[("ss_rc_low", 0, 85, 1.62)]
    with pytest.raises(MeasureError):
        headroom.current_sections(codes, pairs)


def test_verdict_at_the_edge():
    assert headroom.verdict(2.0, 2.0) == "met"
    assert headroom.verdict(2.001, 2.0) == "missed"
    assert headroom.verdict(1.2, 2.0) == "met"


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
