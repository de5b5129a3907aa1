#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py -- block benches at the crossings of the ranges
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import filter_bench
import measure
import sim
import stab_bench
import startup_bench
import trim

PARALLEL_RUNS = 2
DOC           = sim.ROOT / "doc" / "crossings.md"
RUNS          = sim.ROOT / "build" / "crossings"
EDGE_CODES    = (0, 15)

# gm cell
GM_FREQ       = 14e6            # Hz, Gm is read at the wide corner
TONE          = 3e6
# A lone gm cell into its node capacitors settles far more slowly than the
# filter: read from 0.5 us to 1.17 us, its node swing came out a third lower
# and its HD3 about 10 dB higher than over the second microsecond, where it is read.
HD3_WINDOW    = (1e-6, 2e-6)    # s, three periods of 3 MHz
HD3_TRAN      = "tran 0.25n 2u 0 0.25n"
TONE_IN_PK    = 0.122           # V differential, first guess of the drive
NODE_PK       = 0.125           # V differential, bq2 node b at 200 mVpp out behind the followers
NODE_MIM_UM   = 35.36           # cap_mim_m3_1 side for 2.5 pF at 2 fF/um^2
GM_SWEEP      = "ac dec 10 1meg 100meg"
HD3_LIMIT     = -46.0           # dBc
PM_LIMIT      = 50.0            # deg
LOOP_LEAST    = 1.0
LOOP          = "in"
SECTION       = "cell"

# bias
RAMP          = 1e-6
SETTLE_LIMIT  = 20e-6           # s, after the end of the ramp
LEAST_CORE    = 0.5e-6          # A, below this the core is in its dead state

# buffer and bank
BUFFER_OUT_PK = filter_bench.HD3_OUT_PK
GAIN_FREQ     = 100e3
BANK_SWEEP    = "ac dec 20 1meg 100meg"
BANK_CORNERS  = {"wide": sim.TARGET_HZ, "narrow": sim.TARGET_HZ / 4}


class Miss(Exception):
    """A figure that a block reached but that misses its limit at a crossing."""


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

@dataclass
class Crossing:
    key: str
    label: str
    about: str
    point: sim.Point


CROSSINGS = (
    Crossing("reference", "reference", "tt, typical res and cap", sim.Point.named("tt")),
    Crossing("slow_cold", "slow cold", "ss, res and cap high as in the locked ss corner",
             sim.Point.named("ss", -40, 1.62)),
    Crossing("fast_hot_low", "fast hot, low supply", "ff, res and cap low as in the locked ff corner",
             sim.Point.named("ff", 85, 1.62)),
    Crossing("ss_passives_low", "ss, passives low", "ss, res and cap low",
             sim.Point("ss", "ss", "low", "low", -40, 1.62)),
    Crossing("ff_passives_high", "ff, passives high", "ff, res and cap high",
             sim.Point("ff", "ff", "high", "high", 85, 1.98)),
)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def magnitude_at(freq, h, f):
    """|h| at f, interpolated in log frequency."""
    return 10.0 ** (measure.gain_db_at(freq, h, f) / 20.0)


def transconductance(freq, current_p, current_n, input_p, input_n, f):
    """Differential Gm = (ip - in) / (vp - vn) at f; an integrator on C a side has unity gain at Gm/C."""
    voltage = np.asarray(input_p, dtype=complex) - np.asarray(input_n, dtype=complex)
    if voltage.size == 0 or np.any(voltage == 0.0):
        raise measure.MeasureError("the differential input is zero")
    current = np.asarray(current_p, dtype=complex) - np.asarray(current_n, dtype=complex)
    return magnitude_at(freq, current / voltage, f)


def capacitance(freq, current, voltage, f):
    """Capacitance and phase error (deg from 90) of a node driven by a source; current as ngspice prints it."""
    freq = np.asarray(freq, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    if voltage.size == 0 or np.any(voltage == 0.0):
        raise measure.MeasureError("the drive is zero")
    admittance = -np.asarray(current, dtype=complex) / voltage
    if admittance.shape != freq.shape or not np.all(np.isfinite(admittance)):
        raise measure.MeasureError("current and voltage do not match the sweep")
    frequency = float(f)
    if not freq[0] <= frequency <= freq[-1]:
        raise measure.MeasureError(f"{frequency:g} Hz is outside the sweep")
    farads = admittance.imag / (2.0 * np.pi * freq)
    error = 90.0 - np.degrees(np.angle(admittance))
    value = float(np.interp(np.log(frequency), np.log(freq), farads))
    if value <= 0.0:
        raise measure.MeasureError("the node is not capacitive (sign of the current)")
    return value, float(np.interp(np.log(frequency), np.log(freq), error))


def loop_figures(freq, loop_gain):
    """Loop gain at the lowest frequency (signed), the phase margin and the misses, keyed by figure."""
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.size == 0:
        raise measure.MeasureError("the loop gain is empty")
    dc = float(np.real(loop_gain[0]))
    if dc < LOOP_LEAST:
        return dc, None, [("loop_dc", f"loop gain at DC is {dc:.3g}")]
    margin = measure.phase_margin(freq, loop_gain)
    if margin < PM_LIMIT:
        return dc, margin, [("pm_deg", f"phase margin {margin:.1f} deg below {PM_LIMIT:g} deg")]
    return dc, margin, []


def latest_settling(traces, t_from):
    """The last of several traces to settle: (seconds, label). traces: (label, t, y, final, tolerance)."""
    if not traces:
        raise measure.MeasureError("no trace to judge")
    worst, which = None, None
    for label, time, values, final, tolerance in traces:
        try:
            seconds = measure.settle_time(time, values, final, tolerance, t_from)
        except measure.MeasureError as error:
            raise Miss(f"{label} {error}") from error
        if worst is None or seconds > worst:
            worst, which = seconds, label
    return worst, which


# ------------------------------------------------------------------------------
# Cells, wired by port name
# ------------------------------------------------------------------------------

def ports(cell):
    for path in sim.netlist_files():
        found = re.search(rf"(?mi)^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text())
        if found:
            return [word for word in found.group(1).split() if "=" not in word]
    raise sim.SimError(f"no subcircuit {cell} in the netlists")


def instance(name, cell, nets):
    names = ports(cell)
    unknown = [port for port in names if port not in nets]
    if unknown:
        raise sim.SimError(f"{cell} has ports {', '.join(unknown)} that the crossing bench does not wire")
    return f"{name} {' '.join(nets[port] for port in names)} {cell}"


def instances_of(cell, text):
    return sum(1 for line in text.splitlines() if line[:1].lower() == "x" and line.split()[-1] == cell)


def diodes(text, net):
    """Device paths below the bias cell of every MOS whose drain and gate are net."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][:1].lower() == "x" and "fet" in words[5] \
                and words[1] == net and words[2] == net:
            found.append(f"@m.xdut.xbias.{words[0].lower()}.m{words[5].lower()}[id]")
    if not found:
        raise sim.SimError(f"no diode-connected device on {net} in the bias cell")
    return found


def bias_text():
    paths = [path for path in sim.netlist_files() if re.search(r"(?mi)^\.subckt\s+bias\s", path.read_text())]
    if not paths:
        raise sim.SimError("no bias cell in the netlists")
    return paths[0].read_text()


BIAS_NETS = {"t3": "t3", "t2": "t2", "t1": "t1", "t0": "t0", "th": "vss", "vcm": "vcm", "vcmi": "vcmi",
             "nbias": "nbias", "pbias": "pbias", "ready": "ready", "vdd": "vdd", "vss": "vss"}
NODECM_NETS = {"vdd": "vdd", "vcmi": "vcmi", "vss": "vss"}
GATE_NETS = {"pbias": "pbias", "nbias": "nbias", "t3": "t3", "t2": "t2", "t1": "t1", "t0": "t0",
             "th": "vss", "vdd": "vdd", "vss": "vss"}
NODE_CM_RATIO = 2 / 3         # nodecm divides the supply to the integrator common mode


def supply(ramp=False):
    level = f"dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})" if ramp else "{vdd}"
    common = f"dc {sim.INPUT_CM} pwl(0 0 {RAMP:g} {sim.INPUT_CM})" if ramp else f"{sim.INPUT_CM}"
    return f"vdd vdd 0 {level}\nvcm vcm 0 {common}\n"


def pins(code, ramp=False):
    lines = []
    for bit, value in enumerate(sim.code_bits(code)):
        level = (f"dc {{vdd}} pwl(0 0 {RAMP:g} {{vdd}})" if ramp else "{vdd}") if value else "0"
        lines.append(f"vt{bit} t{bit} 0 {level}")
    return "\n".join(lines) + "\n"


def node_cap(name, node):
    return f"{name} {node} vss sky130_fd_pr__cap_mim_m3_1 w={NODE_MIM_UM} l={NODE_MIM_UM}"


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def held(net):
    """A stiff copy of a common-mode net, vcm_held, for drains that the bench holds there.

    Tied to vcmi itself, the drains' unbalanced current would pull the divider
    down and move the replica and every cmfb reference with it.
    """
    return f"eheld vcm_held vss {net} vss 1"


def gm_netlist():
    """One gm cell, its cmfb with the pcm break of stab_bench, and its node load."""
    gate = GATE_NETS
    lines = [".subckt gmcell inp inn vcm pbias nbias t3 t2 t1 t0 vdd vss",
             instance("xgin", "gm", {**gate, "inp": "inp", "inn": "inn", "outp": "dp", "outn": "dn",
                                     "pcm": f"pcm_{LOOP}_g"}),
             "vop dp outp 0",
             "von dn outn 0",
             instance("xcin", "cmfb", {**gate, "outp": "outp", "outn": "outn", "vcm": "vcm", "pcm": f"pcm_{LOOP}"}),
             f"vbrk_{LOOP} pcm_{LOOP}_g pcm_{LOOP} dc 0 ac 0",
             f"ibrk_{LOOP} 0 pcm_{LOOP}_g dc 0 ac 0",
             node_cap("xnode_p", "outp"),
             node_cap("xnode_n", "outn"),
             held("vcm")]
    # The node drives the pairs of two cells, whose drains sit on the held copy of vcm.
    for index in range(2):
        lines.append(instance(f"xload{index}", "gm", {**gate, "inp": "outp", "inn": "outn", "outp": "vcm_held",
                                                     "outn": "vcm_held", "pcm": "vdd"}))
    lines += [".ends gmcell", "",
              ".subckt gmbench inp inn t3 t2 t1 t0 vcm vdd vss",
              instance("xbias", "bias", BIAS_NETS),
              instance("xnodecm", "nodecm", NODECM_NETS),
              f"x{SECTION} inp inn vcmi pbias nbias t3 t2 t1 t0 vdd vss gmcell",
              ".ends gmbench"]
    return "\n".join(lines) + "\n"


def gm_deck(point, folder, code):
    # The cell stands for one that a node of the filter feeds, so its input sits at the node common mode.
    half = TONE_IN_PK / 2
    common = NODE_CM_RATIO * point.vdd
    body = (supply() + pins(code)
            + f"vinp inp 0 dc {common:.6g} ac 0.5 sin({common:.6g} {half:g} {TONE:g} 0 0 90)\n"
            + f"vinn inn 0 dc {common:.6g} ac 0.5 180 sin({common:.6g} {-half:g} {TONE:g} 0 0 90)\n"
            + "xdut inp inn t3 t2 t1 t0 vcm vdd 0 gmbench\n")
    base = f"xdut.x{SECTION}"
    # The tone is scaled from the cell's own gain into its node at 3 MHz, so the node
    # swings as far as the filter's largest node does at 200 mVpp out, at every code.
    lines = ["op", f"print v({base}.outp) v({base}.outn) v(xdut.vcmi)",
             GM_SWEEP, f"wrdata gm.txt i(v.{base}.vop) i(v.{base}.von) v(inp) v(inn)",
             f"ac lin 1 {TONE:g} {TONE:g}",
             f"let node_gain = mag(v({base}.outp) - v({base}.outn)) / mag(v(inp) - v(inn))",
             f"let drive = {NODE_PK / 2:g} / node_gain",
             f"alter @vinp[sin] = [ {common:.6g} $&drive {TONE:g} 0 0 90 ]",
             "let drive = -drive",
             f"alter @vinn[sin] = [ {common:.6g} $&drive {TONE:g} 0 0 90 ]",
             "alter @vinp[acmag] = 0", "alter @vinn[acmag] = 0",
             *stab_bench.measurement(SECTION, (LOOP,), "loop"),
             HD3_TRAN, f"wrdata hd3.txt i(v.{base}.vop) i(v.{base}.von) v({base}.outp) v({base}.outn)"]
    return sim.deck("suband gm cell at a crossing", point, folder, body, "\n".join(lines), netlist=gm_netlist())


def gm_block(point, folder, code):
    log = sim.run(folder, "gm", gm_deck(point, folder, code), ["gm.txt", "loop_v.txt", "loop_i.txt", "hd3.txt"])
    base = f"xdut.x{SECTION}"
    common = 0.5 * (sim.printed(log, f"v({base}.outp)") + sim.printed(log, f"v({base}.outn)"))
    figures = {"cm_mv": 1e3 * (common - sim.printed(log, "v(xdut.vcmi)"))}
    misses = []
    if abs(common - sim.printed(log, "v(xdut.vcmi)")) > startup_bench.CM_WINDOW:
        misses.append(("cm_mv", f"latched, output common mode {common:.3f} V"))

    names = [f"i(v.{base}.vop)", f"i(v.{base}.von)"]
    ac = measure.read_wrdata(folder / "gm.txt", names + ["v(inp)", "v(inn)"])
    figures["gm_us"] = 1e6 * transconductance(ac["frequency"], ac[names[0]], ac[names[1]], ac["v(inp)"],
                                              ac["v(inn)"], GM_FREQ)

    tran = measure.read_wrdata(folder / "hd3.txt", names + [f"v({base}.outp)", f"v({base}.outn)"])
    current = tran[names[0]] - tran[names[1]]
    figures["hd3_dbc"] = measure.hd3_dbc(tran["time"], current, TONE, *HD3_WINDOW)
    swing = tran[f"v({base}.outp)"] - tran[f"v({base}.outn)"]
    figures["swing_mv"] = 1e3 * measure.tone_amplitude(tran["time"], swing, TONE, *HD3_WINDOW)
    if figures["hd3_dbc"] > HD3_LIMIT:
        misses.append(("hd3_dbc", f"HD3 {figures['hd3_dbc']:.1f} dBc above {HD3_LIMIT:g} dBc"))

    freq, gain = stab_bench.loop_gain(folder, SECTION, LOOP, "loop")
    try:
        dc, margin, loop_misses = loop_figures(freq, gain)
    except measure.MeasureError as error:
        dc, margin, loop_misses = float(np.real(gain[0])), None, [("pm_deg", f"no phase margin, {error}")]
    return {"gm": (figures, misses), "cmfb": ({"loop_dc": dc, "pm_deg": margin}, loop_misses)}


def schematic_levels():
    """Every level above the leaf cells, bq2 too, to count the cells that the bias feeds.

    sim.filter_netlist leaves bq2 out where its extraction stands in, and the
    extraction names no cells.
    """
    return "\n".join((sim.ROOT / "spice" / name).read_text() for name in ("bq1.spice", "bq2.spice", "suband.spice"))


def bias_netlist():
    """The bias with every gate that it feeds in the filter: all gm and cmfb cells and the buffer."""
    filter_text = schematic_levels()
    gm_count, cmfb_count = instances_of("gm", filter_text), instances_of("cmfb", filter_text)
    if gm_count == 0 or gm_count != cmfb_count:
        raise sim.SimError(f"the filter has {gm_count} gm cells and {cmfb_count} cmfb cells")
    gate = GATE_NETS
    lines = [".subckt biasbench t3 t2 t1 t0 vcm vdd vss", instance("xbias", "bias", BIAS_NETS),
             instance("xnodecm", "nodecm", NODECM_NETS), held("vcmi")]
    for index in range(gm_count):
        lines.append(instance(f"xg{index}", "gm", {**gate, "inp": "vcmi", "inn": "vcmi", "outp": "vcm_held",
                                                   "outn": "vcm_held", "pcm": f"pcm{index}"}))
        lines.append(instance(f"xc{index}", "cmfb", {**gate, "outp": "vcmi", "outn": "vcmi", "vcm": "vcmi",
                                                     "pcm": f"pcm{index}"}))
    for index in range(instances_of("buffer", filter_text)):
        lines.append(instance(f"xbuf{index}", "buffer", {**gate, "inp": "vcmi", "inn": "vcmi", "outp": f"bp{index}",
                                                          "outn": f"bn{index}"}))
        lines += [f"cbp{index} bp{index} vss {sim.LOAD_CAP}", f"cbn{index} bn{index} vss {sim.LOAD_CAP}"]
    lines.append(".ends biasbench")
    return "\n".join(lines) + "\n"


BIAS_BRANCHES = (("core_ua", "core", "pcore"), ("nbias_ua", "nbias", "nbias"), ("pbias_ua", "pbias", "pbias"))


def bias_block(point, folder, code):
    text = bias_text()
    devices = {key: diodes(text, net) for key, _, net in BIAS_BRANCHES}
    vectors = [path for paths in devices.values() for path in paths]
    levels = ["v(xdut.nbias)", "v(xdut.pbias)"]
    stop = RAMP + startup_bench.AFTER_RAMP
    control = "\n".join(["op", f"print {' '.join(vectors + levels)}", f"save {' '.join(vectors + levels)}",
                         f"tran {stop / 20000:.4g} {stop:.4g} 0 {min(stop / 2000, 50e-9):.4g}",
                         f"wrdata startup.txt {' '.join(vectors + levels)}"])
    body = supply(ramp=True) + pins(code, ramp=True) + "xdut t3 t2 t1 t0 vcm vdd 0 biasbench\n"
    log = sim.run(folder, "bias", sim.deck("suband bias at a crossing", point, folder, body, control,
                                           netlist=bias_netlist()), ["startup.txt"])

    figures, misses = {}, []
    reference = {path: abs(sim.printed(log, path)) for path in vectors}
    for key, _, _ in BIAS_BRANCHES:
        figures[key] = 1e6 * sum(reference[path] for path in devices[key])
    for level in levels:
        reference[level] = sim.printed(log, level)
    if figures["core_ua"] < 1e6 * LEAST_CORE:
        misses.append(("core_ua", f"dead operating point, core {figures['core_ua']:.3g} uA"))
        return {"bias": (figures, misses)}

    data = measure.read_wrdata(folder / "startup.txt", vectors + levels)
    time = data["time"]
    traces = []
    for key, label, _ in BIAS_BRANCHES:
        current = sum(np.abs(data[path]) for path in devices[key])
        final = 1e-6 * figures[key]
        traces.append((f"{label} current", time, current, final, startup_bench.CURRENT_TOL * final))
    traces += [(level, time, data[level], reference[level], startup_bench.BIAS_TOL) for level in levels]
    try:
        seconds, which = latest_settling(traces, RAMP)
        figures["settle_us"] = 1e6 * seconds
        if seconds > SETTLE_LIMIT:
            misses.append(("settle_us", f"settles {seconds * 1e6:.1f} us after the ramp ({which}), "
                                        f"limit {SETTLE_LIMIT * 1e6:g} us"))
    except Miss as miss:
        misses.append(("settle_us", f"start-up does not settle, {miss}"))
    return {"bias": (figures, misses)}


def buffer_block(point, folder, code):
    netlist = "\n".join([".subckt bufbench inp inn outp outn t3 t2 t1 t0 vcm vdd vss",
                         instance("xbias", "bias", BIAS_NETS),
                         instance("xnodecm", "nodecm", NODECM_NETS),
                         instance("xbuf", "buffer", {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
                                                     "nbias": "nbias", "vdd": "vdd", "vss": "vss"}),
                         ".ends bufbench"]) + "\n"
    common = NODE_CM_RATIO * point.vdd
    body = (supply() + pins(code)
            + f"vinp inp 0 dc {common:g} ac 0.5 sin({common:g} 0.05 {TONE:g})\n"
            + f"vinn inn 0 dc {common:g} ac 0.5 180 sin({common:g} -0.05 {TONE:g})\n"
            + "xdut inp inn outp outn t3 t2 t1 t0 vcm vdd 0 bufbench\n"
            + f"cldp outp 0 {sim.LOAD_CAP}\ncldn outn 0 {sim.LOAD_CAP}\n")
    # The drive is scaled from this point's own gain at 3 MHz, so the output is 200 mVpp.
    control = f"""
op
print v(outp) v(outn)
ac dec 10 {GAIN_FREQ:g} 100meg
wrdata buffer_ac.txt v(outp) v(outn) v(inp) v(inn)
{filter_bench.scaled_drive(BUFFER_OUT_PK, common, TONE, ("vinp", "vinn"))}
{HD3_TRAN}
wrdata buffer_tran.txt v(outp) v(outn)
"""
    log = sim.run(folder, "buffer", sim.deck("suband buffer at a crossing", point, folder, body, control,
                                             netlist=netlist), ["buffer_ac.txt", "buffer_tran.txt"])
    ac = measure.read_wrdata(folder / "buffer_ac.txt", ["v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    ratio = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(inp)"] - ac["v(inn)"])
    tran = measure.read_wrdata(folder / "buffer_tran.txt", ["v(outp)", "v(outn)"])
    output = tran["v(outp)"] - tran["v(outn)"]
    figures = {"gain": magnitude_at(ac["frequency"], ratio, GAIN_FREQ),
               "out_cm_v": 0.5 * (sim.printed(log, "v(outp)") + sim.printed(log, "v(outn)")),
               "hd3_dbc": measure.hd3_dbc(tran["time"], output, TONE, *HD3_WINDOW)}
    return {"buffer": (figures, [])}


def bank_block(point, folder, _code):
    netlist = "\n".join([".subckt bankbench p n rng vss",
                         instance("xbank", "capbank", {"p": "p", "n": "n", "rng": "rng", "vss": "vss"}),
                         ".ends bankbench"]) + "\n"
    body = (f"vp p 0 dc {sim.INPUT_CM} ac 1\nvn n 0 dc {sim.INPUT_CM} ac 1 180\nvrng rng 0 0\n"
            "xdut p n rng 0 bankbench\n")
    control = f"""
{BANK_SWEEP}
wrdata bank_wide.txt i(vp) i(vn) v(p) v(n)
alter vrng dc = {point.vdd:g}
{BANK_SWEEP}
wrdata bank_narrow.txt i(vp) i(vn) v(p) v(n)
"""
    sim.run(folder, "bank", sim.deck("suband capacitor bank at a crossing", point, folder, body, control,
                                     netlist=netlist), ["bank_wide.txt", "bank_narrow.txt"])
    figures = {}
    for name, corner in BANK_CORNERS.items():
        data = measure.read_wrdata(folder / f"bank_{name}.txt", ["i(vp)", "i(vn)", "v(p)", "v(n)"])
        sides = [capacitance(data["frequency"], data[f"i(v{side})"], data[f"v({side})"], corner) for side in "pn"]
        figures[f"c_{name}_ff"] = 1e15 * 0.5 * (sides[0][0] + sides[1][0])
        figures[f"phase_{name}_deg"] = max(side[1] for side in sides)
    figures["c_ratio"] = figures["c_wide_ff"] / figures["c_narrow_ff"]
    return {"bank": (figures, [])}


BLOCKS = {"gm": gm_block, "bias": bias_block, "buffer": buffer_block}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    failure: str = ""


def guarded(work, crossing, name, code):
    folder = RUNS / crossing.key / (name if code is None else f"{name}_c{code:02d}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = work(crossing.point, folder, code)
    except (sim.SimError, measure.MeasureError, OSError) as error:
        return crossing.key, name, code, None, str(error)
    return crossing.key, name, code, found, ""


def search(crossing):
    folder = RUNS / crossing.key / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        code, _ = trim.search(crossing.point, folder)
    except (sim.SimError, measure.MeasureError) as error:
        return crossing.key, None, str(error)
    return crossing.key, code, ""


def run_everything():
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        trims = {key: (code, error) for key, code, error in pool.map(search, CROSSINGS)}
        jobs = []
        for crossing in CROSSINGS:
            codes = sorted(set(EDGE_CODES) | ({trims[crossing.key][0]} - {None}))
            jobs += [(BLOCKS[name], crossing, name, code) for name in BLOCKS for code in codes]
            jobs.append((bank_block, crossing, "bank", None))
        done = list(pool.map(lambda job: guarded(*job), jobs))

    outcomes = {}
    for key, name, code, found, failure in done:
        if failure:
            blocks = ["gm", "cmfb"] if name == "gm" else [name]
            for block in blocks:
                outcomes[(key, block, code)] = Outcome(failure=failure)
            continue
        for block, (figures, misses) in found.items():
            outcomes[(key, block, code)] = Outcome(figures, misses)
    return trims, outcomes


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

TABLES = (
    ("gm", "gm cell", "The gm cell drives 2.5 pF of MIM a side, the pairs of two gm cells and its own cmfb. Gm is "
     "read at 14 MHz from AC, and HD3 is that of the output current for a 3 MHz tone scaled from the "
     "cell's own gain so that its node swings 125 mV peak differential, as bq2's output node does at "
     "200 mVpp behind the followers. The node swing column gives the swing reached.",
     (("Gm (uS)", "gm_us", ".1f"), ("HD3 of the output current (dBc)", "hd3_dbc", ".1f"),
      ("node swing (mV peak)", "swing_mv", ".0f"), ("output common mode less vcmi (mV)", "cm_mv", ".1f"))),
    ("cmfb", "Common-mode loop", "The loop of the same gm cell is broken at its pcm gate with the probe pair "
     "of the stability bench. The low-frequency loop gain is taken at the sweep's first point, 1 kHz.",
     (("loop gain at 1 kHz", "loop_dc", ".2f"), ("phase margin (deg)", "pm_deg", ".1f"))),
    ("bias", "Bias", "The bias feeds the gates of every gm cell, cmfb and buffer of the filter. Currents come "
     "from the operating point, and settling is counted from the end of a 1 us supply ramp from 0 V.",
     (("core current (uA)", "core_ua", ".2f"), ("nbias current (uA)", "nbias_ua", ".2f"),
      ("pbias current (uA)", "pbias_ua", ".2f"), ("settling (us)", "settle_us", ".2f"))),
    ("buffer", "Buffer", "The followers take their inputs at the node common mode, two thirds of the supply, and drive 2 pF a side. Gain is read at 100 kHz, "
     "and HD3 at 200 mVpp differential output for a 3 MHz tone.",
     (("gain (V/V)", "gain", ".3f"), ("output common mode (V)", "out_cm_v", ".3f"),
      ("HD3 (dBc)", "hd3_dbc", ".1f"))),
)

BANK_ROWS = (("capacitance, wide (fF a side)",                         "c_wide_ff",        ".1f"),
             ("capacitance, narrow (fF a side)",                       "c_narrow_ff",      ".1f"),
             ("corner ratio, narrow over wide (C wide over C narrow)", "c_ratio",          ".4f"),
             ("phase error at 14 MHz, wide (deg)",                     "phase_wide_deg",   ".4f"),
             ("phase error at 3.5 MHz, narrow (deg)",                  "phase_narrow_deg", ".4f"))


def cell(outcome, key, style):
    if outcome is None:
        return "not run"
    if outcome.failure:
        return "**fail**"
    value = outcome.figures.get(key)
    text = "none" if value is None else format(value, style)
    return f"**{text} miss**" if any(figure == key for figure, _ in outcome.misses) else text


def code_rows(block, rows, trims, outcomes):
    lines = []
    for label, key, style in rows:
        for kind in ("0", "15", "trim"):
            cells = []
            for crossing in CROSSINGS:
                code = trims[crossing.key][0] if kind == "trim" else int(kind)
                cells.append("not run" if code is None else cell(outcomes.get((crossing.key, block, code)), key, style))
            where = "trimmed code" if kind == "trim" else f"code {kind}"
            lines.append(f"| {label}, {where} | " + " | ".join(cells) + " |")
    return lines


def table_head():
    return ["| figure | " + " | ".join(crossing.label for crossing in CROSSINGS) + " |",
            "|---|" + "---:|" * len(CROSSINGS)]


BLOCK_NAMES = {"gm": "gm cell", "cmfb": "common-mode loop", "bias": "bias", "buffer": "buffer",
               "bank": "capacitor bank"}


def marks(trims, outcomes):
    """Failures and misses, in the order of the crossings, blocks and codes; failures first."""
    failures, misses = [], []
    for crossing in CROSSINGS:
        trimmed, error = trims[crossing.key]
        if error:
            failures.append(f"{crossing.label}, trim search: {error}")
        for block in BLOCK_NAMES:
            found = [(code, outcome) for (key, name, code), outcome in outcomes.items()
                     if key == crossing.key and name == block]
            for code, outcome in sorted(found, key=lambda item: -1 if item[0] is None else item[0]):
                where = "" if code is None else f", code {code}" + (" (trimmed)" if code == trimmed else "")
                if outcome.failure:
                    failures.append(f"{crossing.label}, {BLOCK_NAMES[block]}{where}: could not run or measure, "
                                    f"{outcome.failure}")
                misses += [f"{crossing.label}, {BLOCK_NAMES[block]}{where}: {text}" for _, text in outcome.misses]
    return failures, misses


def document(trims, outcomes):
    lines = ["# Suband blocks at the crossings", "",
             "Generated by `make crossings` (benches/crossings.py). Every figure comes from the schematic: the "
             "xschem netlists of the leaf cells, simulated in ngspice with the combined sky130 model library. "
             "Each block bench runs once for each crossing and code, outside CI, in a folder of its own "
             "(build/crossings/CROSSING/BLOCK_cCODE, and trim for the search).", "",
             "## 1. Crossings", "",
             "The crossings are the corners of the specification's ranges that the locked corners leave out, with "
             "the typical point as reference. The trimmed code is the one that the shared trim search picks at "
             "the crossing's process and passives, at 27 C and 1.8 V. The crossings are listed below.", "",
             "| crossing | models | temperature (C) | supply (V) | trimmed code |", "|---|---|---:|---:|---:|"]
    for crossing in CROSSINGS:
        code, _ = trims[crossing.key]
        lines.append(f"| {crossing.label} | {crossing.about} | {crossing.point.temp:g} | {crossing.point.vdd:g} | "
                     f"{'fail' if code is None else code} |")
    section = 2
    for block, title, intro, rows in TABLES:
        lines += ["", f"## {section}. {title}", "", intro, "", *table_head(), *code_rows(block, rows, trims, outcomes)]
        section += 1
    lines += ["", f"## {section}. Capacitor bank", "",
              "One capbank cell is driven on each side at vcm from AC. The capacitance is that of one side, and the "
              "phase error is the admittance angle short of 90 degrees at the range's corner, which the switch "
              "resistance sets in the narrow range.", "", *table_head()]
    for label, key, style in BANK_ROWS:
        lines.append(f"| {label} | " + " | ".join(cell(outcomes.get((crossing.key, "bank", None)), key, style)
                                                  for crossing in CROSSINGS) + " |")
    section += 1
    failures, misses = marks(trims, outcomes)
    lines += ["", f"## {section}. Marked results", "",
              f"A bold figure above is marked. The gm cell is held to {HD3_LIMIT:g} dBc of HD3 at every code, since "
              f"that is the budget at the trimmed code of every corner and crossing. Every common-mode loop is held "
              f"to a loop gain of at least {LOOP_LEAST:g} and {PM_LIMIT:g} degrees of margin, a gm cell's output "
              f"common mode to {startup_bench.CM_WINDOW * 1e3:g} mV of vcmi, and the bias to settling within "
              f"{SETTLE_LIMIT * 1e6:g} us. A bench that could not run or be measured shows **fail**.", ""]
    if failures:
        lines += ["The following benches could not run or be measured.", "", *[f"- {entry}" for entry in failures], ""]
    if misses:
        lines += ["The following figures miss.", "", *[f"- {entry}" for entry in misses]]
    if not failures and not misses:
        lines.append("No result is marked.")
    return "\n".join(lines) + "\n", failures, misses


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband block benches at the crossings")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    try:
        sim.netlist_files()
        trims, outcomes = run_everything()
    except (sim.SimError, measure.MeasureError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text, failures, misses = document(trims, outcomes)
    args.out.write_text(text)
    print(text)
    print(f"crossings: {len(misses)} figures miss, {len(failures)} benches failed; see {args.out}")
    # Misses are records of the circuit; a bench that could not run is a failure of the target.
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
