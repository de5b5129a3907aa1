#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tune_plot.py -- one tuning run: master voltage and code against time
# ------------------------------------------------------------------------------

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import cosim  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402
import tune_bench  # noqa: E402


def trial_codes(time, data, supply):
    """The search code m at every sample, read from its five lines."""
    lines = [data[f"v(xdut.m{bit})"] for bit in (4, 3, 2, 1, 0)]
    levels = np.where(np.stack(lines) > supply / 2, 1, 0)
    return (levels * (2 ** np.arange(4, -1, -1))[:, None]).sum(axis=0)


def plot(path, out, supply, title):
    data = measure.read_wrdata(path, tune_bench.PROBES)
    time = data["time"] * 1e6
    master = (data["v(xdut.map)"] - data["v(xdut.man)"]) * 1e3
    threshold = (data["v(xdut.refp)"] - data["v(xdut.refn)"]) * 1e3
    done_at = measure.first_crossing(data["time"], data["v(done)"], supply / 2) * 1e6
    end = cosim.code([float(data[f"v({bit})"][-1]) for bit in tune_bench.BITS], supply)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, dpi=100)
    top.plot(time, master, lw=0.8, label="master, ap - an")
    top.plot(time, threshold, lw=0.8, ls="--", label="threshold, refp - refn")
    top.set_ylabel("mV")
    top.set_ylim(-50, 450)
    top.legend(loc="upper left", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.step(time, trial_codes(data["time"], data, supply), where="post", lw=0.9)
    bottom.axvline(done_at, color="grey", lw=0.8, ls=":")
    bottom.text(done_at, 2, f" done, code {end}", fontsize=8)
    bottom.set_ylabel("search code m")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(0, 32)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot one tuning run")
    parser.add_argument("run", help="loop.txt of a tune bench run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--title", default="tuning run")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    plot(args.run, args.out, sim.Point.named(args.corner).vdd, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
