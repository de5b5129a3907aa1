#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tune_bench.py -- tuning loop run, then the filter at the code found
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np

import cosim
import measure
import sim
from filter_bench import emit

CLOCK_HZ     = 20e6
EDGE         = 5e-9           # s, rst_n rise
RELEASE      = 1e-6           # s, rst_n rises
STOP         = 26.5e-6        # s, the run ends near 22 us
STEP_MAX     = 10e-9          # s, ten steps over an integration of two periods
CURRENT_SPAN = 1e-6           # s, window of the tuner current while tuning
IDLE_AFTER   = (3e-6, 4e-6)   # s after done, once the master's nodes have risen to vdd
STATIC_CODE  = 8              # t3..t0 while the run goes on; any code serves
HOST_LOAD    = "10f"          # each digital output into the host
AC_SWEEP     = "ac dec 40 100k 100meg"
BITS         = ("q4", "q3", "q2", "q1", "q0")


# ------------------------------------------------------------------------------
# Netlist of the tuned filter
# ------------------------------------------------------------------------------

def levels():
    """SPICE levels of the tuned filter; a drawn level comes from the extraction."""
    return [name for name in sim.levels() if name != "suband.spice"] + ["master.spice", "suband_auto.spice"]


# The master, its divider and the comparator draw from vdd through a 0 V
# source inside the top cell, which the bench adds as its ammeter.
METERED = (("xmaster", "master"), ("xcmp", "comparator"))


def netlist(metered=True):
    parts = [(sim.ROOT / "spice" / name).read_text() for name in levels()]
    text = "\n".join(re.sub(r"(?m)^\.include .*$", "", part) for part in parts)
    if not metered:
        return text
    for instance, cell in METERED:
        line = next((line for line in text.splitlines() if line.startswith(instance + " ")), None)
        if line is None or not line.endswith(f" vdd vss {cell}"):
            raise sim.SimError(f"suband_auto has no line '{instance} ... vdd vss {cell}' to meter")
        text = text.replace(line, line[:-len(f" vdd vss {cell}")] + f" vddt vss {cell}")
    if ".ends suband_auto" not in text:
        raise sim.SimError("suband_auto.spice has no '.ends suband_auto'")
    return text.replace(".ends suband_auto", "vtune vdd vddt 0\n.ends suband_auto")


def fixture(code=STATIC_CODE, clocked=True):
    """Supply, pins, mixer source and loads of suband_auto, with a clock and a rst_n edge.

    The reference is a full-swing sine, as from a crystal oscillator. A
    trapezoid's corners cost the run three times the time steps, at the
    same code (tt: code 16 either way).
    """
    bits = sim.code_bits(code)
    pins = "\n".join(f"vt{bit} t{bit} 0 {{vdd*{bits[bit]}}}" for bit in range(4))
    digital = ("vclk clks 0 sin({vdd/2} {vdd/2} " f"{CLOCK_HZ:g})\n"
               "vrst rsts 0 pwl(0 0 " f"{RELEASE:g} 0 {RELEASE + EDGE:g} " "{vdd})") if clocked else \
              "vclk clks 0 0\nvrst rsts 0 {vdd}"
    loads = "\n".join(f"c{name} {name} 0 {HOST_LOAD}" for name in (*BITS, "done", "sat"))
    return f"""
vdd  vdd 0 {{vdd}}
vrng rng 0 0
vauto auto 0 {{vdd}}
{pins}
{digital}
rclk clks clk 50
rrst rsts rst_n 50
vsp  sp  0 dc {sim.INPUT_CM} ac 0.5
vsn  sn  0 dc {sim.INPUT_CM} ac -0.5
rsp  sp  inp {sim.SOURCE_OHM}
rsn  sn  inn {sim.SOURCE_OHM}
cinp inp 0 {sim.SOURCE_CAP}
cinn inn 0 {sim.SOURCE_CAP}
xdut inp inn outp outn rng t3 t2 t1 t0 clk rst_n auto done sat q4 q3 q2 q1 q0 vdd 0 suband_auto
cldp outp 0 {sim.LOAD_CAP}
cldn outn 0 {sim.LOAD_CAP}
{loads}
"""


def held_logic(code):
    """The logic after a run: its outputs hold the code, done high, master off, as static levels."""
    levels = [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    lines = [".subckt tuner clk rst_n auto ready cmp t3 t2 t1 t0 q4 q3 q2 q1 q0 m4 m3 m2 m1 m0",
             "+ mrst men strobe done sat vdd vss"]
    for prefix in ("q", "m"):
        for bit, level in zip((4, 3, 2, 1, 0), levels):
            lines.append(f"r{prefix}{bit} {prefix}{bit} {'vdd' if level else 'vss'} 1")
    for name, high in (("mrst", True), ("men", False), ("strobe", False), ("done", True),
                       ("sat", code in (0, 31))):
        lines.append(f"r{name} {name} {'vdd' if high else 'vss'} 1")
    lines.append(".ends tuner")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# The run
# ------------------------------------------------------------------------------

MASTER = ["v(xdut.map)", "v(xdut.man)", "v(xdut.refp)", "v(xdut.refn)", *(f"v(xdut.m{bit})" for bit in (4, 3, 2, 1, 0))]
PROBES = ["v(done)", "v(rst_n)", "v(xdut.ready)", *(f"v({bit})" for bit in BITS), "i(v.xdut.vtune)", *MASTER]


def run_loop(point, folder):
    """The whole filter with its tuner from rst_n's rising edge to past done."""
    body = cosim.subckt(cosim.build(folder), point.vdd) + fixture()
    control = [f"save {' '.join(PROBES)}", f"tran {STEP_MAX:g} {STOP:g} 0 {STEP_MAX:g}",
               f"wrdata loop.txt {' '.join(PROBES)}"]
    text = sim.deck("suband tuning loop", point, folder, body, "\n".join(control), netlist=netlist())
    sim.run(folder, "loop", text, ["loop.txt"])
    return measure.read_wrdata(folder / "loop.txt", PROBES)


def loop_figures(point, data):
    """Code, tuning time and tuner currents from the run's waveforms."""
    time, half = data["time"], point.vdd / 2
    done_at = measure.first_crossing(time, data["v(done)"], half, rising=True)
    ready = data["v(xdut.ready)"]
    start = measure.first_crossing(time, data["v(rst_n)"], half, rising=True)
    if ready[0] < half or min(ready[time <= start]) < half:
        start = max(start, measure.first_crossing(time, ready, half, rising=True))
    if time[-1] < done_at + IDLE_AFTER[1]:
        raise sim.SimError(f"done rose at {done_at * 1e6:.2f} us, too late to read the idle current")
    read_at = done_at + IDLE_AFTER[0]
    code = cosim.code([float(np.interp(read_at, time, data[f"v({bit})"])) for bit in BITS], point.vdd)
    supply = data["i(v.xdut.vtune)"]
    tuning = measure.largest_window_mean(time, supply, start, done_at, CURRENT_SPAN)
    idle = measure.window_mean(time, supply, done_at + IDLE_AFTER[0], done_at + IDLE_AFTER[1])
    return code, done_at - start, tuning, idle


def filter_at(point, folder, code):
    """Wide-range -3 dB frequency of the filter with the logic holding code."""
    control = ["save v(outp) v(outn)", AC_SWEEP, "wrdata tuned.txt v(outp) v(outn)"]
    text = sim.deck("suband at the tuned code", point, folder, held_logic(code) + fixture(clocked=False),
                    "\n".join(control), netlist=netlist(metered=False))
    sim.run(folder, "tuned", text, ["tuned.txt"])
    data = measure.read_wrdata(folder / "tuned.txt", ["v(outp)", "v(outn)"])
    return measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])


def bench(point, folder):
    code, took, tuning, idle = loop_figures(point, run_loop(point, folder))
    emit("tune_code", code)
    emit("tune_time_us", took * 1e6)
    emit("tune_current_ua", tuning * 1e6)
    emit("idle_current_ua", idle * 1e6)
    emit("f3db_mhz", filter_at(point, folder, code) / 1e6)


def main():
    point = sim.Point.from_signoff()
    return sim.exit_code("tune", bench, point, sim.work_folder("tune"))


if __name__ == "__main__":
    sys.exit(main())
