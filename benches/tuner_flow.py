#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tuner_flow.py -- slack, DRC and antenna figures of the routed tuner
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import tuner_tb
from tuner_tb import LogicError

ROOT = tuner_tb.ROOT
FLOW = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "tuner" / "base"
LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")

# The flow's own corners (rtl/config.mk), each timed alone as sign-off does
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
           "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
STA_SECONDS = 300


def results():
    return FLOW / "results" / STAGE


def reports():
    return FLOW / "reports" / STAGE


def logs():
    return FLOW / "logs" / STAGE


def need(path):
    if not path.exists():
        raise LogicError(f"no {path}; run make flow")
    return path


# ------------------------------------------------------------------------------
# Reports of the flow
# ------------------------------------------------------------------------------

def metric(path, key):
    """One integer of a stage's metrics file."""
    try:
        table = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise LogicError(f"{path} is not JSON: {error}") from error
    value = table.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise LogicError(f"{path} has no count {key} (found {value!r})")
    return value


def klayout_count(path):
    """The flow's count of KLayout DRC markers, one integer alone in its file."""
    text = need(path).read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise LogicError(f"{path} holds no count: {text[:80]!r}")
    return int(text)


# ------------------------------------------------------------------------------
# Static timing, one corner a run
# ------------------------------------------------------------------------------

def sta_script(liberty, netlist, parasitics, constraints):
    return f"""read_liberty {liberty}
read_verilog {netlist}
link_design tuner
read_spef {parasitics}
read_sdc {constraints}
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


def worst_slack(text, kind):
    """report_worst_slack's figure for max (setup) or min (hold); absent or garbled raises."""
    found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
    if len(found) != 1:
        raise LogicError(f"the timing run printed {len(found)} worst {kind} slacks, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise LogicError(f"worst slack {kind} {found[0]} is not a number") from error
    if abs(value) > 1e6:
        raise LogicError(f"worst slack {kind} {found[0]}: no constrained path")
    return value


def time_corner(folder, corner):
    if shutil.which("sta") is None:
        raise LogicError("sta is not installed")
    liberty = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LIBERTY / CORNERS[corner]
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(need(liberty), need(results() / "6_final.v"), need(results() / "6_final.spef"),
                                 need(results() / "6_final.sdc")))
    log = folder / f"sta_{corner}.log"
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                              capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"sta at {corner} gave no result in {STA_SECONDS} s") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = re.findall(r"(?m)^(Error.*|.*\bError:.*)$", text)
    if done.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {done.returncode}"
        raise LogicError(f"sta at {corner} failed ({detail}); see {log}")
    return worst_slack(text, "max"), worst_slack(text, "min")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def emit(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    try:
        folder = tuner_tb.run_folder("tuner_flow")
        for corner in CORNERS:
            setup, hold = time_corner(folder, corner)
            emit(f"setup_slack_{corner}_ns", setup)
            emit(f"hold_slack_{corner}_ns", hold)

        route = logs() / "5_2_route.json"
        routed = metric(route, "detailedroute__route__drc_errors")
        drawn = klayout_count(reports() / "6_drc_count.rpt")
        emit("route_drc_violations", routed)
        emit("klayout_drc_violations", drawn)
        emit("drc_violations", routed + drawn)
        emit("antenna_violations", metric(route, "detailedroute__antenna__violating__nets")
             + metric(route, "detailedroute__antenna__violating__pins"))

        final = logs() / "6_report.json"
        emit("cells", metric(final, "finish__design__instance__count__stdcell")
             - metric(final, "finish__design__instance__count__class:tap_cell"))
    except LogicError as error:
        sys.stdout.flush()
        print(f"tuner_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
