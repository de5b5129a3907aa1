#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# curves.py -- typical curves of the whole filter
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import filter_bench  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import trim  # noqa: E402

PARALLEL_RUNS = 2
DOC           = sim.ROOT / "doc" / "curves.md"
RUNS          = sim.ROOT / "build" / "curves"
CORNERS       = ("tt", "ss", "ff")
TRIM_CORNERS  = ("tt", "ss", "ff", "ss_rc_low", "ff_rc_high")
NOISE_CORNERS = TRIM_CORNERS

AC_SWEEP      = "ac dec 40 10k 100meg"
NOISE_SWEEP   = "dec 20 10k 100meg"
NOISE_BAND    = filter_bench.NOISE_BAND
NOISE_LIMIT   = 400e-6                # Vrms
HD3_MVPP      = (50, 100, 200, 300, 400)
TONE          = filter_bench.TONE_LOW
HD3_WINDOW, HD3_TRAN = filter_bench.window(filter_bench.HD3_PERIODS / TONE, filter_bench.HD3_STEP)
PASSBAND_FREQ = 100e3
DENSITY_FREQS = (1e6, 10e6)
LIMITS_MHZ    = (12.88, 15.12)

FIGURE_INCHES = (6.4, 4.2)
FIGURE_DPI    = 100
COLOURS       = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green",
                 "ss_rc_low": "tab:red", "ff_rc_high": "tab:purple"}


@dataclass
class Results:
    codes: dict = field(default_factory=dict)
    trims: dict = field(default_factory=dict)
    ac: dict = field(default_factory=dict)
    noise: dict = field(default_factory=dict)
    hd3: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def folder_of(name):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run_trim(corner):
    """Every code, for the trim curve; sweep_all picks the code that the benches' bisection picks (make trim)."""
    return trim.sweep_all(sim.Point.named(corner), folder_of(f"trim_{corner}"))


def run_ac(corner, code):
    point = sim.Point.named(corner)
    tables = filter_bench.ac_both_ranges(point, folder_of(f"ac_{corner}"), code, "suband ac, typical curves", AC_SWEEP)
    return {name: (data["frequency"], data["v(outp)"] - data["v(outn)"]) for name, data in tables.items()}


def run_noise(corner, code):
    return filter_bench.noise_spectrum(sim.Point.named(corner), folder_of(f"noise_{corner}"), code,
                                       title="suband output noise, typical curves", sweep=NOISE_SWEEP)


def run_hd3(corner, code, mvpp):
    point = sim.Point.named(corner)
    folder = folder_of(f"hd3_{corner}_{mvpp:03d}mvpp")
    body = sim.fixture(code, False, f"sin({sim.INPUT_CM} {{sign}}0.05 {TONE:g})")
    control = f"""
{filter_bench.scaled_drive(mvpp / 2e3, sim.INPUT_CM, TONE)}
{HD3_TRAN}
wrdata hd3.txt v(outp) v(outn)
"""
    text = sim.deck("suband third harmonic, typical curves", point, folder, body, control)
    sim.run(folder, "hd3", text, ["hd3.txt"])
    data = measure.read_wrdata(folder / "hd3.txt", ["v(outp)", "v(outn)"])
    output = data["v(outp)"] - data["v(outn)"]
    out_mvpp = 2e3 * measure.tone_amplitude(data["time"], output, TONE, *HD3_WINDOW)
    return out_mvpp, measure.hd3_dbc(data["time"], output, TONE, *HD3_WINDOW)


def attempt(job):
    name, work, args = job
    try:
        return name, work(*args), None
    except (sim.SimError, measure.MeasureError, subprocess.TimeoutExpired, OSError) as error:
        lines = str(error).strip().splitlines()
        return name, None, lines[0] if lines else type(error).__name__


def run_jobs(jobs, results):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        done = list(pool.map(attempt, jobs))
    found = {}
    for name, value, error in done:
        if error is None:
            found[name] = value
            print(f"{name}: done")
        else:
            results.failures.append((name, error))
            print(f"{name}: {error}", file=sys.stderr)
    return found


def simulate():
    results = Results()

    # trim search at 27 C and 1.8 V
    found = run_jobs([(f"trim_{corner}", run_trim, (corner,)) for corner in TRIM_CORNERS], results)
    for corner in TRIM_CORNERS:
        if f"trim_{corner}" in found:
            results.codes[corner], results.trims[corner] = found[f"trim_{corner}"]

    # corner runs at the trimmed code, longest first
    jobs = []
    for corner in TRIM_CORNERS:
        if corner not in results.codes:
            results.failures.append((f"{corner} curves", "not run, the trim search failed"))
            continue
        code = results.codes[corner]
        if corner in CORNERS:
            jobs += [(f"hd3_{corner}_{mvpp:03d}mvpp", run_hd3, (corner, code, mvpp)) for mvpp in HD3_MVPP]
            jobs.append((f"ac_{corner}", run_ac, (corner, code)))
        if corner in NOISE_CORNERS:
            jobs.append((f"noise_{corner}", run_noise, (corner, code)))
    found = run_jobs(jobs, results)

    for corner in TRIM_CORNERS:
        if f"ac_{corner}" in found:
            results.ac[corner] = found[f"ac_{corner}"]
        if f"noise_{corner}" in found:
            results.noise[corner] = found[f"noise_{corner}"]
        points = [(mvpp, *found[f"hd3_{corner}_{mvpp:03d}mvpp"]) for mvpp in HD3_MVPP
                  if f"hd3_{corner}_{mvpp:03d}mvpp" in found]
        if points:
            results.hd3[corner] = points
    return results


# ------------------------------------------------------------------------------
# Figures read off the curves
# ------------------------------------------------------------------------------

def response_figures(freq, h):
    delay = measure.group_delay(freq, h)
    f_peak, delay_peak = measure.peak(freq, delay)
    return {"f3db_mhz": measure.f3db(freq, h) / 1e6,
            "gain_db": measure.gain_db_at(freq, h, PASSBAND_FREQ),
            "atten28_db": measure.attenuation_db(freq, h, filter_bench.TONE_HIGH),
            "delay_ns": 1e9 * measure.value_at(freq, delay, PASSBAND_FREQ),
            "delay_peak_ns": 1e9 * delay_peak,
            "delay_peak_mhz": f_peak / 1e6}


def noise_figures(freq, density):
    figures = {f"density_{f / 1e6:g}mhz": 1e9 * measure.value_at(freq, density, f) for f in DENSITY_FREQS}
    figures["total_uv"] = 1e6 * measure.integrated_rms(freq, density, *NOISE_BAND)
    return figures


def read_figures(results):
    figures = {"ac": {}, "noise": {}}
    for corner, responses in results.ac.items():
        for range_name, (freq, h) in responses.items():
            try:
                figures["ac"][(corner, range_name)] = response_figures(freq, h)
            except measure.MeasureError as error:
                results.failures.append((f"ac_{corner} {range_name} figures", str(error)))
    for corner, (freq, density) in results.noise.items():
        try:
            figures["noise"][corner] = noise_figures(freq, density)
        except measure.MeasureError as error:
            results.failures.append((f"noise_{corner} figures", str(error)))
    return figures


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_axes():
    figure, axes = plt.subplots(figsize=FIGURE_INCHES, dpi=FIGURE_DPI)
    axes.grid(True, which="major", color="0.85", linewidth=0.6)
    axes.grid(True, which="minor", color="0.93", linewidth=0.4)
    return figure, axes


def save(figure, axes, path):
    axes.legend(fontsize=7, loc="best", frameon=False)
    figure.tight_layout()
    figure.savefig(path, dpi=FIGURE_DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


def label(corner, code, range_name=None):
    return f"{corner} {range_name}, code {code}" if range_name else f"{corner}, code {code}"


def plot_response(results, path):
    figure, axes = new_axes()
    for corner, responses in results.ac.items():
        for range_name, style in (("wide", "-"), ("narrow", "--")):
            freq, h = responses[range_name]
            axes.semilogx(freq, 20.0 * np.log10(np.abs(h)), style, color=COLOURS[corner], linewidth=1.1,
                          label=label(corner, results.codes[corner], range_name))
    axes.set_xlim(100e3, 100e6)
    axes.set_ylim(-70, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Magnitude response, trimmed code, corner temperature and supply", fontsize=9)
    save(figure, axes, path)


def plot_delay(results, path):
    figure, axes = new_axes()
    for corner, responses in results.ac.items():
        for range_name, style in (("wide", "-"), ("narrow", "--")):
            freq, h = responses[range_name]
            shown = freq <= 50e6
            delay = measure.group_delay(freq, h)
            axes.semilogx(freq[shown], 1e9 * delay[shown], style, color=COLOURS[corner], linewidth=1.1,
                          label=label(corner, results.codes[corner], range_name))
    axes.set_xlim(100e3, 50e6)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("group delay (ns)")
    axes.set_title("Group delay from the AC phase", fontsize=9)
    save(figure, axes, path)


def plot_noise(results, path):
    figure, axes = new_axes()
    for corner, (freq, density) in results.noise.items():
        axes.loglog(freq, 1e9 * density, "-" if corner in CORNERS else "--", color=COLOURS[corner],
                    linewidth=1.1, label=label(corner, results.codes[corner], "wide"))
    axes.axvline(NOISE_BAND[1], color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(10e3, 100e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential output noise (nV/\u221aHz)")
    axes.set_title("Output noise density, wide range (dotted: 14 MHz)", fontsize=9)
    save(figure, axes, path)


def plot_hd3(results, path):
    figure, axes = new_axes()
    for corner, points in results.hd3.items():
        _, out_mvpp, hd3 = zip(*points)
        axes.plot(out_mvpp, hd3, "o-", color=COLOURS[corner], linewidth=1.1, markersize=4,
                  label=label(corner, results.codes[corner], "wide"))
    axes.axhline(-40.0, color="tab:red", linewidth=0.9, linestyle="--", label="hd3 limit, -40 dBc")
    axes.set_xlim(0, 450)
    axes.set_xlabel("differential output amplitude (mVpp)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("HD3 of a 3 MHz tone, wide range", fontsize=9)
    save(figure, axes, path)


def plot_trim(results, path):
    figure, axes = new_axes()
    codes = np.array(sim.CODES)
    for corner, table in results.trims.items():
        values = np.array([table[code] for code in codes]) / 1e6
        chosen = results.codes[corner]
        axes.plot(codes, values, ".-" if corner in CORNERS else ".--", color=COLOURS[corner], linewidth=1.0,
                  markersize=5, label=f"{corner}, trimmed to {chosen}")
        axes.plot([chosen], [table[chosen] / 1e6], "o", color=COLOURS[corner], markersize=8,
                  markerfacecolor="none")
    for limit in LIMITS_MHZ:
        axes.axhline(limit, color="tab:red", linewidth=0.9, linestyle="--")
    axes.axhline(sim.TARGET_HZ / 1e6, color="0.4", linewidth=0.9, linestyle=":")
    axes.set_xticks(codes)
    axes.set_xlabel("trim code")
    axes.set_ylabel("wide-range -3 dB frequency (MHz)")
    axes.set_title("-3 dB frequency against code at 27 C and 1.8 V "
                   "(dashed: 12.88 and 15.12 MHz, dotted: 14 MHz)", fontsize=8)
    save(figure, axes, path)


PLOTS = (("curve_response.png", plot_response, "ac"),
         ("curve_delay.png", plot_delay, "ac"),
         ("curve_noise.png", plot_noise, "noise"),
         ("curve_hd3.png", plot_hd3, "hd3"),
         ("curve_trim.png", plot_trim, "trims"))


def draw(results, folder):
    drawn = []
    for name, plot, source in PLOTS:
        if not getattr(results, source):
            results.failures.append((name, "not drawn, no run left data for it"))
            continue
        try:
            plot(results, folder / name)
        except (measure.MeasureError, ValueError, OSError) as error:
            results.failures.append((name, f"not drawn: {error}"))
            continue
        drawn.append(name)
    return drawn


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def corner_row(corner, results):
    point = sim.Point.named(corner)
    code = results.codes.get(corner)
    return (f"| {corner} | {point.process}, res {point.res}, cap {point.cap} | {point.temp:g} | {point.vdd:g} | "
            f"{'fail' if code is None else code} |")


def record(results, figures, drawn):
    lines = ["# Suband typical curves", "",
             "Generated by `make curves` (benches/curves.py). Every curve comes from the schematic: the xschem "
             "netlists of the leaf cells and the SPICE levels above them, with bq2 extracted from its layout, "
             "simulated in ngspice. Each run has a folder of its own under build/curves, and at most two run "
             "at once.", "",
             "## 1. Runs", "",
             "Each corner's code is the one that the shared trim search picks at 27 C and 1.8 V. The curves of "
             "tt, ss and ff are then run at that code, at the corner's own temperature and supply. At "
             "ss_rc_low and ff_rc_high only the trim search and the output noise are run. The corners are listed "
             "below.", "",
             "| corner | models | temperature (C) | supply (V) | trimmed code |",
             "|---|---|---:|---:|---:|"]
    lines += [corner_row(corner, results) for corner in TRIM_CORNERS]

    # frequency response
    lines += ["", "## 2. Frequency response", "",
              "curve_response.png shows the differential gain of both ranges, wide solid and narrow dashed. "
              "curve_delay.png shows the group delay, taken as the negative slope of the unwrapped AC phase "
              "against angular frequency. The sweep runs from 10 kHz to 100 MHz at 40 points a decade. "
              "The figures read off both curves are given below.", "",
              "| corner | range | -3 dB (MHz) | gain at 100 kHz (dB) | attenuation at 28 MHz (dB) | "
              "delay at 100 kHz (ns) | peak delay (ns) | at (MHz) |",
              "|---|---|---:|---:|---:|---:|---:|---:|"]
    for corner in CORNERS:
        for range_name in ("wide", "narrow"):
            values = figures["ac"].get((corner, range_name))
            if values is None:
                lines.append(f"| {corner} | {range_name} | fail | fail | fail | fail | fail | fail |")
                continue
            lines.append(f"| {corner} | {range_name} | {values['f3db_mhz']:.3f} | {values['gain_db']:.2f} | "
                         f"{values['atten28_db']:.1f} | {values['delay_ns']:.1f} | {values['delay_peak_ns']:.1f} | "
                         f"{values['delay_peak_mhz']:.2f} |")

    # noise
    lines += ["", "## 3. Output noise", "",
              "curve_noise.png shows the differential output noise density of the wide range from ngspice "
              "`.noise` (onoise_spectrum), 20 points a decade, with the source on the input, at every corner "
              "(ss_rc_low and ff_rc_high dashed). The total integrates the plotted density from 10 kHz to "
              "14 MHz, trapezoidal in power, with the density interpolated at 14 MHz. A dec sweep of ngspice "
              "ends on its last grid point below the stop frequency, so its own onoise_total is not used. "
              "The figures are given below.", "",
              "| corner | code | at 1 MHz (nV/\u221aHz) | at 10 MHz (nV/\u221aHz) | 10 kHz to 14 MHz (uVrms) |",
              "|---|---:|---:|---:|---:|"]
    for corner in NOISE_CORNERS:
        values = figures["noise"].get(corner)
        if values is None:
            lines.append(f"| {corner} | {results.codes.get(corner, 'fail')} | fail | fail | fail |")
            continue
        lines.append(f"| {corner} | {results.codes[corner]} | {values['density_1mhz']:.1f} | "
                     f"{values['density_10mhz']:.1f} | {values['total_uv']:.0f} |")
    above = [corner for corner in NOISE_CORNERS
             if corner in figures["noise"] and figures["noise"][corner]["total_uv"] > 1e6 * NOISE_LIMIT]
    if above:
        lines += ["", f"The total exceeds the noise row's limit of {1e6 * NOISE_LIMIT:.0f} uVrms at "
                  + ", ".join(f"{corner} ({figures['noise'][corner]['total_uv']:.0f} uVrms)" for corner in above)
                  + "."]

    # linearity
    lines += ["", "## 4. Third harmonic", "",
              "curve_hd3.png shows HD3 of a 3 MHz tone in the wide range against the measured differential "
              "output amplitude. As in the hd3 bench, each run scales its drive from the corner's own gain at "
              "3 MHz to the requested amplitude, and the harmonic is read over "
              f"{HD3_WINDOW[0] * 1e6:g} us to {HD3_WINDOW[1] * 1e6:.4g} us, two periods of the tone after the "
              "filter has settled. "
              "The table below gives HD3 in dBc, with the measured amplitude in mVpp in parentheses.", "",
              "| requested (mVpp) | " + " | ".join(f"{corner}, code {results.codes.get(corner, '-')}"
                                                   for corner in CORNERS) + " |",
              "|---:|" + "---:|" * len(CORNERS)]
    for mvpp in HD3_MVPP:
        cells = []
        for corner in CORNERS:
            found = [point for point in results.hd3.get(corner, []) if point[0] == mvpp]
            cells.append("fail" if not found else f"{found[0][2]:.1f} ({found[0][1]:.0f})")
        lines.append(f"| {mvpp} | " + " | ".join(cells) + " |")

    # trim
    lines += ["", "## 5. Trim curve", "",
              "curve_trim.png shows the wide-range -3 dB frequency of every code at 27 C and 1.8 V at the five "
              "corners, from a sweep of all 16 codes, with the f3db_wide limits of 12.88 and 15.12 MHz and "
              "the 14 MHz target. A ring marks the chosen code. The ends of each curve are given below.", "",
              "| corner | code 0 (MHz) | code 8 (MHz) | code 15 (MHz) | trimmed code | at the trimmed code (MHz) |",
              "|---|---:|---:|---:|---:|---:|"]
    for corner in TRIM_CORNERS:
        table = results.trims.get(corner)
        if table is None:
            lines.append(f"| {corner} | fail | fail | fail | fail | fail |")
            continue
        code = results.codes[corner]
        lines.append(f"| {corner} | {table[0] / 1e6:.3f} | {table[8] / 1e6:.3f} | {table[15] / 1e6:.3f} | "
                     f"{code} | {table[code] / 1e6:.3f} |")

    # failures
    lines += ["", "## 6. Failures", ""]
    if results.failures:
        lines += ["The following runs, figures or plots failed, so the figures above that depend on them read "
                  "**fail**.", ""]
        lines += [f"- {name}: {error}" for name, error in results.failures]
    else:
        lines.append(f"No run failed. The plots drawn are {', '.join(drawn)}.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband typical curves")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        sim.netlist_files()
    except sim.SimError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    results = simulate()
    figures = read_figures(results)
    drawn = draw(results, args.out.parent)
    args.out.write_text(record(results, figures, drawn))
    for name, error in results.failures:
        print(f"curves: {name}: {error}", file=sys.stderr)
    return 1 if results.failures else 0


if __name__ == "__main__":
    sys.exit(main())
