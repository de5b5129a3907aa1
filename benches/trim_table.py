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
PARALLEL_RUNS = 2             # corners at once, each a sweep then a search


def narrow_at(point, folder, code):
    """Narrow-range -3 dB frequency at one code, at 27 C and 1.8 V."""
    lines = [sim.set_code(code, sim.TRIM_VDD), f"alter vrng dc = {sim.TRIM_VDD:g}", trim.AC_SWEEP,
             "wrdata narrow.txt v(outp) v(outn)"]
    text = sim.deck("suband narrow range at the trimmed code", point, folder, sim.fixture(0, False),
                    "\n".join([*trim.SETUP, *lines]))
    sim.run(folder, "narrow", text, ["narrow.txt"])
    data = measure.read_wrdata(folder / "narrow.txt", ["v(outp)", "v(outn)"])
    return measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])


def sweep(corner):
    """The full sweep of one corner, the bisection that every bench runs, and the narrow range at its code."""
    point = sim.Point.named(corner)
    chosen, table = trim.sweep_all(point, sim.work_folder(f"trim_{corner}"))
    found, evaluated = trim.search(point, sim.work_folder(f"trim_search_{corner}"))
    narrow = narrow_at(point, sim.work_folder(f"trim_narrow_{corner}"), chosen)
    return corner, (chosen, table, found, evaluated, narrow)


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
            chosen, table = results[corner][:2]
            mark = " *" if code == chosen else ""
            cells.append(f"{table[code] / 1e6:.3f}{mark}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    lines += ["", "A star marks the chosen code. Steps of the corner, in percent:", "",
              "| step | " + " | ".join(CORNERS) + " |", "|---:|" + "---:|" * len(CORNERS)]
    for code in list(sim.CODES)[1:]:
        steps = [100.0 * (results[corner][1][code] / results[corner][1][code - 1] - 1.0) for corner in CORNERS]
        lines.append(f"| {code - 1} to {code} | " + " | ".join(f"{step:.2f}" for step in steps) + " |")
    lines += ["", "## Bisection", "",
              "Every bench finds its code by the bisection of benches/trim.py, in one ngspice session that "
              "evaluates only the codes below; this table compares it with the full sweep above, each corner "
              "in a run of its own.", "",
              "| corner | full sweep | bisection | codes evaluated | largest difference at an evaluated code (MHz) |",
              "|---|---:|---:|---|---:|"]
    for corner in CORNERS:
        chosen, table, found, evaluated, _ = results[corner]
        difference = max(abs(evaluated[code] - table[code]) for code in evaluated) / 1e6
        lines.append(f"| {corner} | {chosen} | {found} | {', '.join(str(code) for code in sorted(evaluated))} "
                     f"| {difference:.2g} |")
    agree = all(results[corner][0] == results[corner][2] for corner in CORNERS)
    lines += ["", "The bisection picks the full sweep's code at every corner." if agree
              else "THE BISECTION AND THE FULL SWEEP DISAGREE at a corner above."]
    lines += ["", "## Narrow range at the trimmed code", "",
              "The narrow range (rng high) needs no trim of its own. At the code chosen above, at 27 C and 1.8 V, "
              "the two ranges give the following -3 dB frequencies.", "",
              "| corner | code | wide (MHz) | narrow (MHz) | narrow over wide |", "|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        chosen, table, _, _, narrow = results[corner]
        lines.append(f"| {corner} | {chosen} | {table[chosen] / 1e6:.3f} | {narrow / 1e6:.3f} | "
                     f"{narrow / table[chosen]:.4f} |")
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
    return 0 if all(results[corner][0] == results[corner][2] for corner in CORNERS) else 1


if __name__ == "__main__":
    sys.exit(main())
