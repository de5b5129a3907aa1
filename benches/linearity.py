#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# linearity.py -- in-band IIP3 and 1 dB compression at the trimmed code
# ------------------------------------------------------------------------------

import argparse
import datetime
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import filter_bench
import measure
import sim
import trim

CORNERS       = ("tt", "ss", "ff")
PARALLEL_RUNS = 3                   # one ngspice session a corner
COMMAND       = "make linearity"

# Two tones inside the band; their third-order products fall at 1.5 and 3 MHz,
# and every one of the four is a whole number of periods of 0.5 MHz.
TONES         = (2e6, 2.5e6)
PRODUCTS      = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
IM3_SPAN      = 2e-6                # s
IM3_LEVELS    = (0.05, 0.1)         # V, each tone, differential peak at the source
P1DB_TONE     = 3e6
P1DB_LEVELS   = (0.1, 0.2, 0.3, 0.4, 0.5, 0.63, 0.8, 1.0, 1.25, 1.6)   # V, differential peak at the source
STEP          = filter_bench.HD3_STEP


def tones(first, second, amplitude_first, amplitude_second):
    """Control lines that set both sine pairs; amplitudes are differential peaks."""
    lines = []
    for name, sign in (("vsp", 1), ("vsn", -1)):
        lines += [f"alter @{name}[sin] = [ {sim.INPUT_CM:g} {sign * amplitude_first / 2:g} {first:g} ]",
                  f"alter @{name}2[sin] = [ 0 {sign * amplitude_second / 2:g} {second:g} ]"]
    return lines


def im3_file(index):
    return f"im3_{index}.txt"


def p1db_file(index):
    return f"p1db_{index}.txt"


def corner_run(corner):
    point = sim.Point.named(corner)
    folder = sim.work_folder(f"linearity_{corner}")
    im3_window, im3_tran = filter_bench.window(IM3_SPAN, STEP)
    p1db_window, p1db_tran = filter_bench.window(filter_bench.HD3_PERIODS / P1DB_TONE, STEP)
    body = filter_bench.two_tone_body(0, tones=TONES, amplitude=0.0)
    with trim.open_session(point, folder, "linearity", "suband linearity", body) as session:
        code, _ = trim.search_in(session, folder)
        log = session.send(trim.at_point(point, code) +
                           [f"ac lin 1 {P1DB_TONE:g} {P1DB_TONE:g}", "let gain3 = mag(v(outp)-v(outn))", "print gain3"])
        gain3 = sim.printed(log, "gain3")
        for index, level in enumerate(IM3_LEVELS):
            session.send(tones(*TONES, level, level) + [im3_tran, f"wrdata {im3_file(index)} v(outp) v(outn)"],
                         [im3_file(index)])
        for index, level in enumerate(P1DB_LEVELS):
            session.send(tones(P1DB_TONE, TONES[1], level, 0.0) + [p1db_tran, f"wrdata {p1db_file(index)} v(outp) v(outn)"],
                         [p1db_file(index)])
    return corner, figures(folder, code, gain3, im3_window, p1db_window)


def output(folder, name):
    data = measure.read_wrdata(folder / name, ["v(outp)", "v(outn)"])
    return data["time"], data["v(outp)"] - data["v(outn)"]


def figures(folder, code, gain3, im3_window, p1db_window):
    result = {"code": code, "gain3_db": 20 * math.log10(gain3), "im3": []}
    for index, level in enumerate(IM3_LEVELS):
        time, out = output(folder, im3_file(index))
        fundamental = min(measure.tone_amplitude(time, out, tone, *im3_window) for tone in TONES)
        product = max(measure.tone_amplitude(time, out, tone, *im3_window) for tone in PRODUCTS)
        result["im3"].append({"level": level, "fundamental": fundamental, "product": product,
                              "iip3": measure.intercept_amplitude(level, fundamental, product)})
    low, high = result["im3"]
    result["slope"] = (math.log10(high["product"] / low["product"]) /
                       math.log10(high["level"] / low["level"]))
    gains = []
    for index, level in enumerate(P1DB_LEVELS):
        time, out = output(folder, p1db_file(index))
        gains.append(measure.tone_amplitude(time, out, P1DB_TONE, *p1db_window) / level)
    result["gains_db"] = [20 * math.log10(gain / gain3) for gain in gains]
    result["p1db_in"] = measure.compression_point(P1DB_LEVELS, gains, gain3)
    result["p1db_out"] = result["p1db_in"] * gain3 * 10 ** (-1 / 20)
    return result


def farads(value):
    """A SPICE capacitance in picofarads ('1.6p') as text with its unit."""
    if not value.endswith("p"):
        raise sim.SimError(f"capacitance {value!r} is not in picofarads")
    return f"{value[:-1]} pF"


def dbv(amplitude):
    """dB re 1 V of a peak amplitude."""
    return 20 * math.log10(amplitude)


def record(results, when):
    intro = (f"Written by `{COMMAND}` (benches/linearity.py) on {when}, from the schematic with bq2 extracted from "
             "its layout, in ngspice, at each corner's own temperature and supply (tt 27 C and 1.8 V, ss -40 C "
             "and 1.62 V, ff 85 C and 1.98 V), wide range, at the code that the trim search picks at 27 C and 1.8 V.\n"
             "Amplitudes are differential peaks, and dBV is dB re 1 V of the peak. Input amplitudes are those of the "
             f"mixer source behind its {sim.SOURCE_OHM} Ohm and {farads(sim.SOURCE_CAP)} per side; the output "
             f"carries {farads(sim.LOAD_CAP)} per side. Each transient runs {filter_bench.SETTLE * 1e6:g} us before its window, "
             f"in steps of {STEP * 1e9:g} ns.")
    im3_text = (f"Two equal tones at {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz; the third-order products at "
                f"{PRODUCTS[0] / 1e6:g} and {PRODUCTS[1] / 1e6:g} MHz are read over {IM3_SPAN * 1e6:g} us, whole "
                "periods of all four. The intercept takes the smaller fundamental and the larger product, "
                "IIP3 = A_in sqrt(A_fund / A_im3), at two input levels; their product slope shows that both lie in "
                "the third-order region (3 is ideal).")
    im3_columns = ["corner", "code", *(f"IIP3 at {level * 1e3:g} mV" for level in IM3_LEVELS),
                   "IM3 below the tones at the larger level", "IM3 slope"]
    p1db_text = (f"One tone at {P1DB_TONE / 1e6:g} MHz at each input level below, read over two periods. The gain is "
                 "the output fundamental over the input amplitude, against the small-signal gain from an AC point at "
                 "3 MHz in the same session; the compression point is interpolated in dB against log amplitude.")
    p1db_columns = ["corner", "small-signal gain at 3 MHz", *(f"{level * 1e3:g} mV" for level in P1DB_LEVELS),
                    "input 1 dB point", "output 1 dB point"]
    lines = ["# Suband in-band linearity", "", *intro.split("\n"),
             *section("Two-tone third-order intercept", im3_text, im3_columns, corner_rows(results, im3_row)),
             *section("1 dB compression of a 3 MHz tone", p1db_text, p1db_columns, corner_rows(results, p1db_row)),
             "", "The columns by input level give the gain change from the small-signal gain, in dB."]
    return "\n".join(lines) + "\n"


def section(title, text, columns, rows):
    """A titled table with its sentence; the first column is text, the others numbers."""
    return ["", f"## {title}", "", text, "", "| " + " | ".join(columns) + " |",
            "|---|" + "---:|" * (len(columns) - 1), *rows]


def corner_rows(results, row):
    """One table row a corner, or the corner's failure."""
    return [f"| {corner} | fail: {results[corner]['error']} |" if "error" in results[corner]
            else row(corner, results[corner]) for corner in CORNERS]


def im3_row(corner, result):
    cells = [f"{entry['iip3']:.3g} V ({dbv(entry['iip3']):+.1f} dBV)" for entry in result["im3"]]
    last = result["im3"][-1]
    return (f"| {corner} | {result['code']} | " + " | ".join(cells)
            + f" | {dbv(last['fundamental'] / last['product']):.1f} dB | {result['slope']:.2f} |")


def p1db_row(corner, result):
    return (f"| {corner} | {result['gain3_db']:.2f} dB | " + " | ".join(f"{gain:+.2f}" for gain in result["gains_db"])
            + f" | {result['p1db_in'] * 1e3:.0f} mV ({dbv(result['p1db_in']):+.1f} dBV) "
            f"| {result['p1db_out'] * 1e3:.0f} mV ({dbv(result['p1db_out']):+.1f} dBV) |")


def checked(corner):
    try:
        return corner_run(corner)
    except (sim.SimError, measure.MeasureError) as error:
        return corner, {"error": str(error)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband in-band IIP3 and 1 dB compression")
    parser.add_argument("--out", default="")
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = dict(pool.map(checked, CORNERS))
    text = record(results, datetime.date.today().isoformat())
    print(text)
    if args.out:
        Path(args.out).write_text(text)
    failed = [corner for corner in CORNERS if "error" in results[corner]]
    for corner in failed:
        print(f"linearity: {corner}: {results[corner]['error']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
