#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# headroom.py -- saturation margins at the top code, pair gm/Id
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
VOLT_TOL      = 1e-3            # V, drift of vds or vdsat over the stored window
RELATIVE_TOL  = 0.01            # drift of id or gm over the stored window
PARALLEL_RUNS = 2               # ngspice sessions at once
CHUNK         = 16              # vectors on one save or wrdata line
QUANTITIES    = ("vds", "vdsat", "id", "gm")
FOLDER        = sim.ROOT / "build" / "headroom"

EXTREMES = [("ss", 85, 1.62), ("ss", -40, 1.62), ("ff", 85, 1.98), ("ff", 85, 1.62)]
CORNERS  = ("tt", "ss", "ff", "ss_rc_low", "ff_rc_high")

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
SWITCH_GATES = {("gm", "t3"), ("gm", "t2"), ("gm", "t1"), ("gm", "t0")}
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


def settled_state(point, folder, code, devices, tag):
    """Device state at the end of a transient that starts with the supply ramp."""
    vectors = [device.vector(quantity) for device in devices for quantity in QUANTITIES]
    chunks = [vectors[start:start + CHUNK] for start in range(0, len(vectors), CHUNK)]
    files = [f"{tag}_{index:02d}.txt" for index in range(len(chunks))]
    lines = [f"save {' '.join(chunk)}" for chunk in chunks]
    lines.append(f"tran {STEP:g} {STOP:g} {STOP - STORED:g} {STEP:g}")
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
            raise measure.MeasureError(f"{device.name} at {tag}: {error}") from error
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


def corner_run(corner):
    """Trim at 27 C and 1.8 V, then the pair at that code, there and at the corner's own point."""
    pairs = [device for device in filter_devices() if device.kind == "pair"]
    folder = FOLDER / f"trim_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    code, _ = trim.search(sim.Point.named(corner), folder)
    result = {"code": code}
    for tag, point in (("trim", sim.Point.named(corner, sim.TRIM_TEMP, sim.TRIM_VDD)),
                       ("own", sim.Point.named(corner))):
        result[f"{tag}_point"] = point
        if tag == "own" and point == result["trim_point"]:
            result[tag] = result["trim"]
            continue
        where = folder / tag
        where.mkdir(exist_ok=True)
        states = settled_state(point, where, code, pairs, "state")
        result[tag] = margin.largest({device: state.gm_id for device, state in states.items()})
    return corner, result


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    if found is None:
        raise sim.SimError("ngspice --version printed no version")
    return found.group(0)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(extremes, corners, version):
    labels = [extreme_label(*job) for job in EXTREMES]
    lines = ["# Suband headroom", "",
             "This file is generated by `make headroom` (benches/headroom.py) and is not edited by hand.",
             f"Every figure comes from the schematic (xschem netlists of the leaf cells with the SPICE levels",
             f"above them, bq2 extracted from its layout), simulated in {version} with the sky130A combined models. Each state is the end of",
             f"a {STOP * 1e6:g} us transient that starts with a {RAMP * 1e6:g} us supply ramp from 0 V, and every",
             f"quantity must hold within {VOLT_TOL * 1e3:g} mV or {RELATIVE_TOL * 100:g} % over its last {STORED * 1e6:g} us.", "",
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
        result = corners[corner]
        point = result["own_point"]
        lines.append(f"| {corner} | {result['code']} | {result['trim'][1]:.2f} | {result['own'][1]:.2f} | "
                     f"{point.process}, res {point.res}, cap {point.cap}, {point.temp:g} C, {point.vdd:g} V |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Saturation margins at the top code and pair gm/Id")
    parser.add_argument("--out", default="")
    args = parser.parse_args(argv)
    try:
        version = ngspice_version()
        filter_devices()
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            extremes = dict(pool.map(extreme_run, EXTREMES))
            corners = dict(pool.map(corner_run, CORNERS))
        text = report(extremes, corners, version)
    except (sim.SimError, measure.MeasureError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
