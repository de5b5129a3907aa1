#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py -- saturation margins, pair gm/Id and pair current
# ------------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import margin
import measure
import netlist
import sim
import trim

TOP_CODE      = 15
RAMP          = 1e-6            # s, supply ramp from 0 V
STOP          = 40e-6           # s, end of the transient
STORED        = 4e-6            # s kept before the end, judged for settling
STEP          = 20e-9           # s, print and largest step
PAIR_STEP     = 100e-9          # s, the same for the pair runs, with Gear integration
VOLT_TOL      = 1e-3            # V, drift of vds or vdsat over the stored window
RELATIVE_TOL  = 0.01            # drift of id or gm over the stored window
PARALLEL_RUNS = 2               # ngspice sessions at once
CHUNK         = 16              # vectors on one save or wrdata line
QUANTITIES    = ("vds", "vdsat", "id", "gm")
FOLDER        = sim.ROOT / "build" / "headroom"

EXTREMES = [("ss", 85, 1.62), ("ss", -40, 1.62), ("ff", 85, 1.98), ("ff", 85, 1.62)]
CORNERS  = ("tt", "ss", "ff", "ss_rc_low", "ff_rc_high")
POINTS   = [(27, 1.8), (-40, 1.62), (-40, 1.98), (85, 1.62), (85, 1.98)]   # C, V
END_CODES = (0, TOP_CODE)

# Pair current budgets, greatest over least
TRIMMED_BUDGET = 2.0            # at each corner's trimmed code
CODE_BUDGET    = 6.0            # over every code

# Device classes by the net on the gate inside their cell
CLASSES = {("gm", "inp"):        "pair",
           ("gm", "inn"):        "pair",
           ("gm", "nbias"):      "tail sink",
           ("gm", "pbias"):      "pbias load",
           ("gm", "pcm"):        "pcm load",
           ("buffer", "inp"):    "follower",
           ("buffer", "inn"):    "follower",
           ("buffer", "nbias"):  "follower sink"}
ORDER    = ("pair", "tail sink", "pbias load", "pcm load", "follower", "follower sink")

# Bridge switches run in triode by design and carry no DC current, so they have no saturation margin.
SWITCH_GATES = {("gm", "t3"), ("gm", "t2"), ("gm", "t1"), ("gm", "t0"), ("gm", "th")}
MOS      = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


# ------------------------------------------------------------------------------
# Devices of the filter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path: str
    model: str
    kind: str

    @property
    def name(self):
        return self.path.split(".", 1)[1]

    def vector(self, quantity):
        return f"@m.{self.path}.m{self.model}[{quantity}]"


def classify(text, top="suband", prefix="xdut"):
    """Every transistor of the gm and buffer cells below top, with its class."""
    try:
        cells = netlist.subcircuits(text)
    except netlist.NetlistError as error:
        raise sim.SimError(str(error)) from error
    if top not in cells:
        raise sim.SimError(f"the netlist has no subcircuit {top}")
    owners = {owner for owner, _ in CLASSES}
    devices = []

    def walk(cell, path):
        for instance in cells[cell]:
            where = f"{path}.{instance.name}"
            if instance.cell in cells:
                walk(instance.cell, where)
            elif MOS.match(instance.cell) and cell in owners:
                if (cell, instance.nodes[1]) in SWITCH_GATES:
                    continue
                kind = CLASSES.get((cell, instance.nodes[1]))
                if kind is None:
                    raise sim.SimError(f"{where} in {cell} has its gate on {instance.nodes[1]}, which no class covers")
                devices.append(Device(where, instance.cell, kind))

    walk(top, prefix)
    missing = [kind for kind in ORDER if not any(device.kind == kind for device in devices)]
    if missing:
        raise sim.SimError(f"no device found for {', '.join(missing)}")
    return devices


def filter_devices():
    text = sim.filter_netlist() + "\n" + "\n".join(path.read_text() for path in sim.netlist_files())
    return classify(text)


# ------------------------------------------------------------------------------
# State after a supply ramp
# ------------------------------------------------------------------------------

@dataclass
class State:
    margin: float
    current: float
    gm_id: float


def settled_state(point, folder, code, devices, tag, step=STEP, gear=False):
    """Device state at the end of a transient that starts with the supply ramp."""
    vectors = [device.vector(quantity) for device in devices for quantity in QUANTITIES]
    chunks = [vectors[start:start + CHUNK] for start in range(0, len(vectors), CHUNK)]
    files = [f"{tag}_{index:02d}.txt" for index in range(len(chunks))]
    lines = [f"save {' '.join(chunk)}" for chunk in chunks]
    if gear:
        lines.append("option method=gear")
    lines.append(f"tran {step:g} {STOP:g} {STOP - STORED:g} {step:g}")
    lines += [f"wrdata {name} {' '.join(chunk)}" for name, chunk in zip(files, chunks)]
    text = sim.deck("suband device state after a supply ramp", point, folder,
                    sim.fixture(code, False, ramp=RAMP), "\n".join(lines))
    sim.run(folder, tag, text, files)

    data = {}
    for name, chunk in zip(files, chunks):
        data.update(measure.read_wrdata(folder / name, chunk))
    time = data["time"]
    states = {}
    for device in devices:
        try:
            vds = margin.final_value(time, data[device.vector("vds")], VOLT_TOL)
            vdsat = margin.final_value(time, data[device.vector("vdsat")], VOLT_TOL)
            current = data[device.vector("id")]
            gm = data[device.vector("gm")]
            current = margin.final_value(time, current, RELATIVE_TOL * abs(current[-1]) + 1e-12)
            gm = margin.final_value(time, gm, RELATIVE_TOL * abs(gm[-1]) + 1e-12)
            states[device] = State(margin.saturation_margin(vds, vdsat), current,
                                   margin.gm_over_id(gm, current) if device.kind == "pair" else float("nan"))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{device.name} in {folder.name}: {error}") from error
    return states


def worst_by_class(states):
    """Device with the least saturation margin in every class."""
    worst = {}
    for kind in ORDER:
        margins = {device: state.margin for device, state in states.items() if device.kind == kind}
        worst[kind], _ = margin.smallest(margins)
    return worst


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def extreme_label(process, temp, vdd):
    return f"{process}, {temp:g} C, {vdd:g} V"


def extreme_run(job):
    process, temp, vdd = job
    point = sim.Point.named(process, temp, vdd)
    folder = FOLDER / f"top_{process}_{temp:g}_{vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    return job, settled_state(point, folder, TOP_CODE, filter_devices(), "state")


def trim_run(corner):
    folder = FOLDER / f"trim_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    code, _ = trim.search(sim.Point.named(corner), folder)
    return corner, code


def point_label(temp, vdd):
    return f"{temp:g} C, {vdd:g} V"


def corner_points(corner):
    """The five points of the pair runs, and the corner's own point where it is not among them."""
    own = sim.Point.named(corner)
    return POINTS + ([] if (own.temp, own.vdd) in POINTS else [(own.temp, own.vdd)])


def pair_jobs(codes):
    """Pair runs at every corner and point, at the trimmed code and at both end codes, each once."""
    jobs = []
    for corner in CORNERS:
        if corner not in codes:
            raise measure.MeasureError(f"no trimmed code for {corner}")
        for code in (codes[corner], *END_CODES):
            for temp, vdd in corner_points(corner):
                if (corner, code, temp, vdd) not in jobs:
                    jobs.append((corner, code, temp, vdd))
    return jobs


def reused_states(extremes):
    """Pair states of the top-code runs, keyed as pair runs."""
    return {(process, TOP_CODE, temp, vdd): {device: state for device, state in states.items() if device.kind == "pair"}
            for (process, temp, vdd), states in extremes.items()}


# Pair runs read only settled current and gm, so they take a 100 ns step with Gear
# integration. The trapezoidal rule rings from point to point at that step and fails the
# settling check. At tt the pair current and gm matched the 20 ns trapezoidal run within
# 0.01 %, in a third of the time.
def pair_run(job):
    corner, code, temp, vdd = job
    pairs = [device for device in filter_devices() if device.kind == "pair"]
    folder = FOLDER / f"pair_{corner}_c{code:02d}_{temp:g}_{vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    return job, settled_state(sim.Point.named(corner, temp, vdd), folder, code, pairs, "state", PAIR_STEP, gear=True)


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    if found is None:
        raise sim.SimError("ngspice --version printed no version")
    return found.group(0)


# ------------------------------------------------------------------------------
# Pair current
# ------------------------------------------------------------------------------

def pair_states(pairs, job):
    if job not in pairs:
        corner, code, temp, vdd = job
        raise measure.MeasureError(f"no pair run at {corner}, code {code}, {point_label(temp, vdd)}")
    states = {device: state for device, state in pairs[job].items() if device.kind == "pair"}
    if not states:
        corner, code, temp, vdd = job
        raise measure.MeasureError(f"the run at {corner}, code {code}, {point_label(temp, vdd)} holds no pair device")
    return states


def current_span(pairs, jobs):
    """Least and greatest pair drain current over the runs of jobs, keyed by run and device."""
    return margin.span({(job, device): state.current for job in jobs for device, state in pair_states(pairs, job).items()})


def trimmed_jobs(codes, corner):
    if corner not in codes:
        raise measure.MeasureError(f"no trimmed code for {corner}")
    return [(corner, codes[corner], temp, vdd) for temp, vdd in POINTS]


def code_jobs(corner):
    return [(corner, code, temp, vdd) for code in END_CODES for temp, vdd in POINTS]


def verdict(ratio, budget):
    return "met" if ratio <= budget else "missed"


def setter(key, code=False):
    """Device and run that set a least or greatest current."""
    (corner, run_code, temp, vdd), device = key
    where = f"{corner}, {point_label(temp, vdd)}"
    if code:
        where = f"code {run_code}, {where}"
    return f"{device.name} ({where})"


def budget_table(overall, budget, code):
    return ["| least (uA) | set by | greatest (uA) | set by | greatest / least | budget |",
            "|---:|---|---:|---|---:|---|",
            f"| {1e6 * overall.least:.1f} | {setter(overall.least_key, code)} | {1e6 * overall.greatest:.1f} | "
            f"{setter(overall.greatest_key, code)} | {overall.ratio:.2f} | within {budget:g} times, "
            f"{verdict(overall.ratio, budget)} |"]


def current_sections(codes, pairs):
    lines = ["", "## 4. Pair current at the trimmed code", "",
             "Each corner runs at the code that the trim search chose for it at 27 C and 1.8 V (section 3), with",
             "the corner's own process and passives, at 27 C and 1.8 V and at -40 C and 85 C on 1.62 V and 1.98 V.",
             "The figures are simulated from the schematic with bq2 extracted, and cover every pair device of bq1's",
             "gm cells. The table below gives the least and greatest pair drain current at each point, in uA.", "",
             "| corner | code | " + " | ".join(point_label(*point) for point in POINTS) + " |",
             "|---|---:|" + "---:|" * len(POINTS)]
    for corner in CORNERS:
        cells = []
        for job in trimmed_jobs(codes, corner):
            found = current_span(pairs, [job])
            cells.append(f"{1e6 * found.least:.1f} to {1e6 * found.greatest:.1f}")
        lines.append(f"| {corner} | {codes[corner]} | " + " | ".join(cells) + " |")

    overall = current_span(pairs, [job for corner in CORNERS for job in trimmed_jobs(codes, corner)])
    lines += ["", f"The design budget holds the greatest pair current at the trimmed code within {TRIMMED_BUDGET:g} times the",
              "least over every corner and point. The table below gives both extremes, with the device, corner and",
              "point that set them.", "", *budget_table(overall, TRIMMED_BUDGET, False)]

    lines += ["", "## 5. Pair current over every code", "",
              f"The bias current, and with it the pair current, is least at code {END_CODES[0]} and greatest at code",
              f"{END_CODES[1]}, so these two codes are simulated at every corner and at the five points of section 4, from",
              "the schematic with bq2 extracted. The codes between them are not simulated here. The table below",
              "gives the least and greatest pair drain current of bq1's gm cells over both codes and every point, with",
              "the code, point and device that set each.", "",
              "| corner | least (uA) | set by | greatest (uA) | set by | greatest / least |",
              "|---|---:|---|---:|---|---:|"]
    for corner in CORNERS:
        found = current_span(pairs, code_jobs(corner))
        lines.append(f"| {corner} | {1e6 * found.least:.1f} | {setter(found.least_key, True)} | "
                     f"{1e6 * found.greatest:.1f} | {setter(found.greatest_key, True)} | {found.ratio:.2f} |")

    overall = current_span(pairs, [job for corner in CORNERS for job in code_jobs(corner)])
    lines += ["", f"The design budget holds the greatest pair current within {CODE_BUDGET:g} times the least over every",
              "code, corner and point. The table below gives both extremes.", "", *budget_table(overall, CODE_BUDGET, True)]
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(extremes, codes, pairs, version, runs):
    labels = [extreme_label(*job) for job in EXTREMES]
    lines = ["# Suband headroom", "",
             "This file is generated by `make headroom` (benches/headroom.py) and is not edited by hand.",
             f"Every figure comes from the schematic (xschem netlists of the leaf cells with the SPICE levels",
             f"above them, bq2 extracted from its layout), simulated in {version} with the sky130A combined models. Each state is the end of",
             f"a {STOP * 1e6:g} us transient that starts with a {RAMP * 1e6:g} us supply ramp from 0 V, and every",
             f"quantity must hold within {VOLT_TOL * 1e3:g} mV or {RELATIVE_TOL * 100:g} % over its last {STORED * 1e6:g} us. The largest",
             f"step is {STEP * 1e9:g} ns, or {PAIR_STEP * 1e9:g} ns with Gear integration in the runs that read the pair devices",
             "alone (sections 3 to 5).",
             f"The record takes {runs} ngspice runs.", "",
             "## 1. Saturation margin at the top code", "",
             f"The filter runs at code {TOP_CODE} in the wide range, where every current derived from the bias is",
             "largest. The slow points take the ss corner's high passives and the fast points the ff corner's",
             "low passives. The table below gives the smallest VDS - VDSsat (VSD - VSDsat for a PMOS) of each",
             "device class over every gm cell of bq1, or over both output followers, in mV, with the device",
             "that sets it. bq2 is simulated from its extraction, whose devices carry no cell names, so its",
             "cells are not read; they are the same devices as bq1's at the same bias.", "",
             "| class | " + " | ".join(labels) + " |",
             "|---|" + "---:|" * len(labels)]
    for kind in ORDER:
        cells = []
        for job in EXTREMES:
            states = extremes[job]
            device = worst_by_class(states)[kind]
            cells.append(f"{1e3 * states[device].margin:.0f} ({device.name})")
        lines.append(f"| {kind} | " + " | ".join(cells) + " |")

    pair_worst = {job: states[worst_by_class(states)["pair"]].margin for job, states in extremes.items()}
    worst_job, _ = margin.smallest({job: pair_worst[job] for job in EXTREMES})
    lines += ["", "## 2. Pair devices at the worst point", "",
              "The pair's least margin is found at "
              f"{extreme_label(*worst_job)}. The table below gives every pair device there.", "",
              "| device | margin (mV) | Id (uA) | gm/Id (1/V) |", "|---|---:|---:|---:|"]
    states = extremes[worst_job]
    for device in sorted((device for device in states if device.kind == "pair"), key=lambda item: item.path):
        state = states[device]
        lines.append(f"| {device.name} | {1e3 * state.margin:.0f} | {1e6 * state.current:.1f} | {state.gm_id:.2f} |")

    lines += ["", "## 3. Pair gm/Id at the trimmed code", "",
              "Each corner's code is chosen by the shared trim search at 27 C and 1.8 V. The table below gives the",
              "largest gm/Id of any pair device at that code, at 27 C and 1.8 V and at the corner's own temperature",
              "and supply. The design budget is a gm/Id of 9 or less.", "",
              "| corner | code | 27 C, 1.8 V | at the corner | corner point |", "|---|---:|---:|---:|---|"]
    for corner in CORNERS:
        point = sim.Point.named(corner)
        code = codes[corner]
        at_trim = pair_states(pairs, (corner, code, sim.TRIM_TEMP, sim.TRIM_VDD))
        at_own = pair_states(pairs, (corner, code, point.temp, point.vdd))
        _, trim_gm_id = margin.largest({device: state.gm_id for device, state in at_trim.items()})
        _, own_gm_id = margin.largest({device: state.gm_id for device, state in at_own.items()})
        lines.append(f"| {corner} | {code} | {trim_gm_id:.2f} | {own_gm_id:.2f} | "
                     f"{point.process}, res {point.res}, cap {point.cap}, {point.temp:g} C, {point.vdd:g} V |")

    lines += current_sections(codes, pairs)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Saturation margins at the top code, pair gm/Id and pair current")
    parser.add_argument("--out", default="")
    args = parser.parse_args(argv)
    try:
        version = ngspice_version()
        filter_devices()
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            try:
                tops = [pool.submit(extreme_run, job) for job in EXTREMES]
                trims = [pool.submit(trim_run, corner) for corner in CORNERS]
                extremes = dict(future.result() for future in tops)
                codes = dict(future.result() for future in trims)
                pairs = reused_states(extremes)
                jobs = [job for job in pair_jobs(codes) if job not in pairs]
                pairs.update(pool.map(pair_run, jobs))
            except BaseException:
                # Drop the queued runs, so a failure ends the record within one run.
                pool.shutdown(wait=True, cancel_futures=True)
                raise
        runs = len(EXTREMES) + len(CORNERS) + len(jobs)
        text = report(extremes, codes, pairs, version, runs)
    except (sim.SimError, measure.MeasureError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
