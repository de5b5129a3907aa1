#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_table.py -- trim code of each process corner at 27 C
# ------------------------------------------------------------------------------

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import measure
import sim
import trim

CORNERS       = ("tt", "ss", "ff", "ss_rc_low", "ff_rc_high")
PARALLEL_RUNS = 2             # ngspice sessions at once


def sweep(corner):
    point = sim.Point.named(corner)
    return corner, trim.search(point, sim.work_folder(f"trim_{corner}"))


def table_text(results):
    lines = ["# Suband trim table", "",
             "Written by `make trim` (benches/trim_table.py) from the schematic with bq2 extracted from its layout, in ngspice, at 27 C and 1.8 V.",
             "The chosen code of each corner is the one whose wide-range -3 dB frequency lies nearest 14 MHz.",
             "The corners ss_rc_low and ff_rc_high cross slow and fast transistors with low and high passives.", "",
             "| code | " + " | ".join(f"{corner} (MHz)" for corner in CORNERS) + " |",
             "|---:|" + "---:|" * len(CORNERS)]
    for code in sim.CODES:
        cells = []
        for corner in CORNERS:
            chosen, table = results[corner]
            mark = " *" if code == chosen else ""
            cells.append(f"{table[code] / 1e6:.3f}{mark}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "A star marks the chosen code. Steps of the corner, in percent:", "",
              "| step | " + " | ".join(CORNERS) + " |", "|---:|" + "---:|" * len(CORNERS)]
    for code in list(sim.CODES)[1:]:
        steps = [100.0 * (results[corner][1][code] / results[corner][1][code - 1] - 1.0) for corner in CORNERS]
        lines.append(f"| {code - 1} to {code} | " + " | ".join(f"{step:.2f}" for step in steps) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim code of each process corner")
    parser.add_argument("--out", default="")
    args = parser.parse_args(argv)
    try:
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            results = dict(pool.map(sweep, CORNERS))
    except (sim.SimError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    text = table_text(results)
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
