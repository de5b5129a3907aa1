#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuner_gate.py -- tuner testbench on the routed netlist
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import tuner_tb
from tuner_tb import LogicError

ROOT = tuner_tb.ROOT
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "tuner" / "base" / "6_final.v"
FIGURE = "tuner_gate_failures"

# Clock gates pass the clock on to the registers and are not registers themselves
GATE_CELLS = ("dlclkp", "sdlclkp")

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(([^;]*)\);", re.M)


def cell_models():
    verilog = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in models if not path.exists()]
    if missing:
        raise LogicError(f"no cell models at {', '.join(missing)}")
    return models


def registers(text):
    """Instance names of the netlist's flip-flops: every cell with a CLK pin but the clock gates."""
    names = []
    for cell, name, pins in INSTANCE.findall(text):
        if re.search(r"\.CLK\s*\(", pins) and not any(f"__{gate}_" in cell for gate in GATE_CELLS):
            names.append(name)
    return names


def clock_probes(names):
    """Testbench lines that count rising edges on every register's clock pin."""
    if not names:
        raise LogicError("the netlist holds no register")
    lines = []
    for name in names:
        reference = f"{name} " if name.startswith("\\") else name
        lines.append(f"    always @(posedge dut.{reference}.CLK) register_edges++;")
    return "\n".join(lines) + "\n"


def main():
    try:
        if not NETLIST.exists():
            raise LogicError(f"no routed netlist at {NETLIST}; run make flow")
        folder = tuner_tb.run_folder("tuner_gate")
        names = registers(NETLIST.read_text())
        (folder / "register_clocks.svh").write_text(clock_probes(names))
        print(f"{len(names)} registers in {NETLIST.relative_to(ROOT)}")
        image = tuner_tb.compile_bench(folder, [*cell_models(), NETLIST],
                                       defines=["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"], includes=[folder])
        tuner_tb.report(tuner_tb.simulate(folder, image), FIGURE)
    except LogicError as error:
        sys.stdout.flush()
        print(f"tuner_gate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
