#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py -- long model records over every code and range
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

import measure
import model
import model_bench
import sim
import trim

CHANNEL_EDGE_HZ = {"wide": 11.2e6, "narrow": 2.8e6}    # half the symbol rate, 22.4 and 5.6 MBd
GD_START_HZ     = 100e3
STEP_SAMPLES    = 200000                                # 20 us
PLOT_MAX_HZ     = 60e6
PLOT_POINTS     = 400


def corner_records(point, folder):
    """Fits, model runs and transistor -3 dB frequencies of all codes in both ranges."""
    code, _ = trim.search(point, folder)
    codes = list(sim.CODES)
    model_bench.run_blocks(point, folder, codes, model.RANGES)
    model_bench.run_filter(point, folder, codes, model.RANGES)

    fits, failures = {}, []
    for range_name in model.RANGES:
        for each in codes:
            try:
                fits[(range_name, each)] = model_bench.fit_blocks(folder / model_bench.block_file(range_name, each))
            except measure.MeasureError as error:
                failures.append(f"fit of {range_name} code {each}: {error}")
    params = folder / "suband_params.txt"
    params.write_text(model.params_text(model_bench.parameter_rows(fits)))
    image = model.build(folder / "icarus")

    results = {}
    for (range_name, each), (first, second, follower) in sorted(fits.items()):
        try:
            freq, response = model.impulse_response(model.simulate(image, params, "impulse", range_name, each))
            delay = measure.group_delay(freq, response)
            band = (freq >= GD_START_HZ) & (freq <= CHANNEL_EDGE_HZ[range_name])
            modelled = measure.f3db(freq, response)
            simulated = model_bench.transistor_f3db(folder, range_name, each)
            results[(range_name, each)] = {
                "bq1": first, "bq2": second, "follower": follower, "model": modelled, "transistors": simulated,
                "error": model_bench.error_pct(modelled, simulated), "delay_dc": float(delay[band][0]),
                "delay_spread": float(np.ptp(delay[band])), "freq": freq, "response": response, "delay": delay}
        except (model.ModelError, measure.MeasureError) as error:
            failures.append(f"model of {range_name} code {each}: {error}")

    steps = {}
    for range_name in model.RANGES:
        try:
            samples = model.simulate(image, params, "step", range_name, code, samples=STEP_SAMPLES)
            steps[range_name] = (samples, *model.step_settling(samples), model.step_settling(samples, 0.001)[1])
        except (model.ModelError, measure.MeasureError) as error:
            failures.append(f"step response of {range_name} code {code}: {error}")
    return code, results, steps, failures


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plots(point, code, results, steps, prefix):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for range_name, axis in zip(model.RANGES, axes):
        for (name, each), record in sorted(results.items()):
            if name != range_name:
                continue
            keep = thinned(record["freq"], 100e3, PLOT_MAX_HZ, log=True)
            level = 20 * np.log10(np.abs(record["response"][keep]) / abs(record["response"][0]))
            axis.semilogx(record["freq"][keep] / 1e6, level, lw=1.6 if each == code else 0.6,
                          color="C3" if each == code else "C0")
        axis.set_ylim(-40, 3)
        axis.set_xlim(0.1, PLOT_MAX_HZ / 1e6)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{range_name} range, codes 0 to 15", fontsize=9)
        axis.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("gain (dB, to DC)")
    figure.suptitle(f"Model magnitude at {point.corner}, code {code} in red", fontsize=9)
    figure.tight_layout()
    written.append(save(figure, f"{prefix}_response.png"))

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for range_name, axis in zip(model.RANGES, axes):
        edge = CHANNEL_EDGE_HZ[range_name]
        for (name, each), record in sorted(results.items()):
            if name != range_name:
                continue
            keep = thinned(record["freq"], 0.0, 2 * edge, log=False)
            axis.plot(record["freq"][keep] / 1e6, 1e9 * record["delay"][keep], lw=1.6 if each == code else 0.6,
                      color="C3" if each == code else "C0")
        axis.axvline(edge / 1e6, color="k", lw=0.6, ls="--")
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(f"{range_name} range, channel edge {edge / 1e6:g} MHz", fontsize=9)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("group delay (ns)")
    figure.suptitle(f"Model group delay at {point.corner}, code {code} in red", fontsize=9)
    figure.tight_layout()
    written.append(save(figure, f"{prefix}_group_delay.png"))

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.0), dpi=80)
    for range_name, axis in zip(model.RANGES, axes):
        if range_name not in steps:
            continue
        samples = steps[range_name][0]
        time = model.STEP_S * np.arange(samples.size)
        keep = time <= (1e-6 if range_name == "wide" else 4e-6)
        axis.plot(1e9 * time[keep], samples[keep] / samples[-1], lw=1.0)
        axis.set_xlabel("time (ns)")
        axis.set_title(f"{range_name} range, code {code}", fontsize=9)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("output (to final value)")
    figure.suptitle(f"Model step response at {point.corner}", fontsize=9)
    figure.tight_layout()
    written.append(save(figure, f"{prefix}_step.png"))
    return written


def thinned(freq, low, high, log):
    """Indices of about PLOT_POINTS bins between low and high, to keep the pictures small."""
    inside = np.flatnonzero((freq >= low) & (freq <= high))
    if inside.size <= PLOT_POINTS:
        return inside
    if log:
        targets = np.geomspace(freq[inside[0]], freq[inside[-1]], PLOT_POINTS)
    else:
        targets = np.linspace(freq[inside[0]], freq[inside[-1]], PLOT_POINTS)
    return np.unique(inside[0] + np.searchsorted(freq[inside], targets).clip(0, inside.size - 1))


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.savefig(path)
    plt.close(figure)
    return Path(path)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record_text(command, point, code, results, steps, failures, pictures):
    lines = [f"# Suband model records at {point.corner}", "",
             f"Generated by `{command}` (benches/model_records.py). The model is model/suband_model.sv, run in "
             f"Icarus Verilog at a 100 ps step. Its parameters are fitted from block simulations of the schematic, "
             f"with bq2 extracted from its layout, in ngspice at {point.corner}, {point.temp:g} C and {point.vdd:g} V, "
             f"with the mixer's source and 2 pF loads. The transistor column is the whole filter's AC at the same "
             f"point and code. The trim search at 27 C and 1.8 V picks code {code}.", ""]

    lines += ["## 1. Sections and agreement", "",
              "Each code's fitted sections and the model's -3 dB frequency against the transistors' are given "
              "below for both ranges.", "",
              "| range | code | bq1 f0 (MHz) | bq1 Q | bq2 f0 (MHz) | bq2 Q | follower gain | follower pole (MHz) | "
              "model -3 dB (MHz) | transistors (MHz) | difference (%) |",
              "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for (range_name, each), record in sorted(results.items(), key=lambda item: (model.RANGES.index(item[0][0]), item[0][1])):
        mark = " *" if each == code else ""
        lines.append(f"| {range_name} | {each}{mark} | {record['bq1'].f0 / 1e6:.3f} | {record['bq1'].q:.4f} | "
                     f"{record['bq2'].f0 / 1e6:.3f} | {record['bq2'].q:.4f} | {record['follower'].gain:.4f} | "
                     f"{record['follower'].pole / 1e6:.1f} | "
                     f"{record['model'] / 1e6:.3f} | {record['transistors'] / 1e6:.3f} | {record['error']:.2f} |")
    worst = {range_name: max((r["error"], each) for (name, each), r in results.items() if name == range_name)
             for range_name in model.RANGES if any(name == range_name for name, _ in results)}
    lines += ["", "A star marks the trimmed code. " + " ".join(
        f"The largest difference in the {name} range is {value:.2f} % at code {each}." for name, (value, each) in worst.items()), ""]

    lines += ["## 2. Group delay", "",
              "The group delay is taken from the model's impulse response. It includes two steps (0.2 ns) of "
              "registered delay between the model's stages. The variation is the peak-to-peak group delay from "
              "100 kHz to the channel edge, 11.2 MHz for 22.4 MBd in the wide range and 2.8 MHz for 5.6 MBd in the "
              "narrow range.", "",
              "| range | code | delay at 100 kHz (ns) | variation to the edge (ns) |", "|---|---:|---:|---:|"]
    for (range_name, each), record in sorted(results.items(), key=lambda item: (model.RANGES.index(item[0][0]), item[0][1])):
        mark = " *" if each == code else ""
        lines.append(f"| {range_name} | {each}{mark} | {1e9 * record['delay_dc']:.2f} | {1e9 * record['delay_spread']:.2f} |")

    lines += ["", "## 3. Step response", "",
              f"A unit step at code {code} runs for {STEP_SAMPLES * model.STEP_S * 1e6:g} us in each range.", "",
              "| range | overshoot (%) | settling to 1 % (ns) | settling to 0.1 % (ns) |", "|---|---:|---:|---:|"]
    for range_name, (_, overshoot, settle, settle_fine) in steps.items():
        lines.append(f"| {range_name} | {100 * overshoot:.2f} | {1e9 * settle:.1f} | {1e9 * settle_fine:.1f} |")

    lines += ["", "## 4. Plots", ""]
    lines += [f"![{path.stem}]({path.name})" for path in pictures] or ["None drawn in this run."]
    lines += ["", "## 5. Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None in this run."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband model records over every code and range")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc/model_tt.md")
    parser.add_argument("--plots", type=int, choices=(0, 1), default=1)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        point = sim.Point.named(args.corner)
        folder = sim.work_folder(f"model_{point.corner}")
        code, results, steps, failures = corner_records(point, folder)
        pictures = plots(point, code, results, steps, out.parent / f"model_{point.corner}") if args.plots else []
    except (sim.SimError, measure.MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    command = "make model" + ("" if args.corner == "tt" else f" CORNER={args.corner}") + ("" if args.plots else " PLOTS=0")
    out.write_text(record_text(command, point, code, results, steps, failures, pictures))
    print(f"wrote {out}")
    for failure in failures:
        print(f"model: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
