#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mc.py -- fixed-seed mismatch run of the whole filter
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

import measure
import sim
import trim

PARALLEL_RUNS  = 2
DEFAULT_COUNT  = 10
SEEDS          = tuple(range(1, 1001))        # sample k runs with seed k
RANGES         = ("wide", "narrow")
DOC            = sim.ROOT / "doc" / "mc.md"
COMMAND        = "make mc RANGE={range} SAMPLES={count}"
FIGURES        = (("f3db_mhz", "-3 dB frequency", "MHz", 3),
                  ("range_ratio", "narrow over wide", "", 5),
                  ("vos_mv", "output offset", "mV", 2))


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

@dataclass
class Spread:
    mean: float
    sigma: float
    low: float
    high: float
    count: int


def spread(values):
    """Mean, sample standard deviation, least and largest of a list of samples."""
    if values is None or isinstance(values, (str, bytes)):
        raise measure.MeasureError("samples must be a list of numbers")
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError("samples must be numbers") from error
    if array.ndim != 1:
        raise measure.MeasureError("samples must be one-dimensional")
    if array.size < 2:
        raise measure.MeasureError(f"{array.size} samples, a spread needs at least 2")
    if not np.all(np.isfinite(array)):
        raise measure.MeasureError("a sample is not finite")
    return Spread(float(array.mean()), float(array.std(ddof=1)), float(array.min()), float(array.max()),
                  int(array.size))


# ------------------------------------------------------------------------------
# Netlist guard
# ------------------------------------------------------------------------------

MULTIPLIER = re.compile(r"(?i)(?<![\w.])(m|mult|mf)\s*=\s*'?([^\s']+)'?")


def shared_draws(text):
    """Instances whose copies would share one mismatch draw (m, mult or MF above 1)."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        for _, value in MULTIPLIER.findall(line):
            try:
                copies = float(value)
            except ValueError:
                found.append(f"{words[0]} ({value})")
                break
            if copies != 1.0:
                found.append(f"{words[0]} ({value})")
                break
    return found


def check_draws():
    texts = [path.read_text() for path in sim.netlist_files()] + [sim.filter_netlist()]
    shared = [name for text in texts for name in shared_draws(text)]
    if shared:
        raise sim.SimError("copies made with a multiplier share one mismatch draw: " + ", ".join(shared[:8]))


# ------------------------------------------------------------------------------
# One sample
# ------------------------------------------------------------------------------

def mismatch_point(point):
    """The kit's own mismatch section of the process (tt_mm, MC_MM_SWITCH=1)."""
    return replace(point, process=f"{point.process}_mm")


def sample_deck(point, folder, code, seed):
    control = f"""
op
let vos_mv = 1000*(v(outp)-v(outn))
print vos_mv
{trim.AC_SWEEP}
wrdata ac_wide.txt v(outp) v(outn)
alter vrng dc = {point.vdd:g}
{trim.AC_SWEEP}
wrdata ac_narrow.txt v(outp) v(outn)
"""
    # The seed rides ahead of the filter levels: sim.deck rewrites the header file.
    seeded = f".option seed={seed}\n{sim.filter_netlist()}"
    return sim.deck(f"suband mismatch sample, seed {seed}", point, folder, sim.fixture(code, False), control,
                    netlist=seeded)


def corner_of(folder, name):
    data = measure.read_wrdata(folder / name, ["v(outp)", "v(outn)"])
    return measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])


def sample_figures(folder, log, narrow):
    wide = corner_of(folder, "ac_wide.txt")
    slow = corner_of(folder, "ac_narrow.txt")
    return {"f3db_mhz": (slow if narrow else wide) / 1e6, "range_ratio": slow / wide,
            "vos_mv": sim.printed(log, "vos_mv")}


def run_sample(point, code, seed, narrow):
    folder = sim.ROOT / "build" / "mc" / f"sample_{seed:03d}"
    folder.mkdir(parents=True, exist_ok=True)
    log = sim.run(folder, "sample", sample_deck(point, folder, code, seed), ["ac_wide.txt", "ac_narrow.txt"])
    return sample_figures(folder, log, narrow)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

SECTION_TITLES = {"wide": "2. Wide range (14 MHz)", "narrow": "3. Narrow range (3.5 MHz)"}


def section(range_name, count, code, seeds, samples):
    figures = {key: [sample[key] for sample in samples] for key, *_ in FIGURES}
    spreads = {key: spread(values) for key, values in figures.items()}
    lines = [f"## {SECTION_TITLES[range_name]}", "",
             f"Made by `{COMMAND.format(range=range_name, count=count)}` with seeds {seeds[0]} to {seeds[-1]} "
             f"and trim code {code} in every sample. The -3 dB frequency is that of the {range_name} range.", "",
             "The samples are listed below.", "",
             "| seed | -3 dB (MHz) | narrow over wide | offset (mV) |",
             "|---:|---:|---:|---:|"]
    for seed, sample in zip(seeds, samples):
        lines.append(f"| {seed} | {sample['f3db_mhz']:.3f} | {sample['range_ratio']:.5f} | {sample['vos_mv']:.2f} |")
    lines += ["", f"The spread over the {count} samples is given below. Sigma is the sample standard deviation.", "",
              "| figure | mean | sigma | min | max |", "|---|---:|---:|---:|---:|"]
    for key, label, unit, digits in FIGURES:
        stats = spreads[key]
        name = f"{label} ({unit})" if unit else label
        lines.append(f"| {name} | {stats.mean:.{digits}f} | {stats.sigma:.{digits}f} | "
                     f"{stats.low:.{digits}f} | {stats.high:.{digits}f} |")
    return "\n".join(lines) + "\n", spreads


def kept_section(text, range_name):
    title = f"## {SECTION_TITLES[range_name]}"
    if title not in text:
        return None
    body = text.split(title, 1)[1]
    following = re.search(r"(?m)^## ", body)
    return title + (body[:following.start()] if following else body).rstrip("\n") + "\n"


def document(sections):
    lines = ["# Suband mismatch run", "",
             "Generated by `make mc` (benches/mc.py). Every figure comes from the schematic: the xschem "
             "netlists of the leaf cells and the SPICE levels above them, with bq2 extracted from its layout, "
             "simulated in ngspice at tt, 27 C "
             "and 1.8 V.", "",
             "## 1. Method", "",
             "Mismatch is drawn by the kit's own models. Each sample loads the `tt_mm` section of the combined "
             "sky130 library, which sets `MC_MM_SWITCH=1`, and fixes the draw with `.option seed=N`. Every "
             "device instance draws its own sample, since the netlists hold no copies made with a multiplier "
             "(the run stops on one). Each sample is one ngspice run in a folder of its own under build/mc, "
             "and at most two run at once.", "",
             "The trim code is the one that the shared trim search picks for the nominal tt filter at 27 C "
             "and 1.8 V, searched once without mismatch and then held for every sample. The offset is the "
             "untrimmed differential output offset from the operating point in the wide range. The range "
             "ratio is the narrow-range -3 dB frequency over the wide-range one at the same code. A run rewrites "
             "the section of its own range and keeps the other, so each section names the command that made it.", ""]
    for range_name in RANGES:
        lines.append(sections.get(range_name) or f"## {SECTION_TITLES[range_name]}\n\nNot run yet.\n")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def mc(range_name, count, out):
    if count < 2 or count > len(SEEDS):
        raise sim.SimError(f"SAMPLES={count}, use 2 to {len(SEEDS)}")
    check_draws()
    nominal = sim.Point.named("tt")
    folder = sim.ROOT / "build" / "mc" / "trim"
    folder.mkdir(parents=True, exist_ok=True)
    code, _ = trim.search(nominal, folder)
    print(f"trim code {code} (nominal tt search at 27 C, 1.8 V), held for every sample")

    seeds = SEEDS[:count]
    point = mismatch_point(nominal)
    narrow = range_name == "narrow"
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        samples = list(pool.map(lambda seed: run_sample(point, code, seed, narrow), seeds))
    for seed, sample in zip(seeds, samples):
        print(f"seed {seed:4d}  f3db {sample['f3db_mhz']:8.3f} MHz  ratio {sample['range_ratio']:.4f}  "
              f"offset {sample['vos_mv']:7.2f} mV")

    text, spreads = section(range_name, count, code, seeds, samples)
    if spreads["vos_mv"].sigma == 0.0:
        raise sim.SimError("every sample has the same offset, so no mismatch was drawn")
    for key, label, unit, digits in FIGURES:
        stats = spreads[key]
        print(f"{label:18s} mean {stats.mean:.{digits}f}  sigma {stats.sigma:.{digits}f}  "
              f"min {stats.low:.{digits}f}  max {stats.high:.{digits}f} {unit}")

    sections = {range_name: text}
    if out.exists():
        old = out.read_text()
        for other in RANGES:
            if other != range_name and kept_section(old, other):
                sections[other] = kept_section(old, other)
    out.write_text(document(sections))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband fixed-seed mismatch run")
    parser.add_argument("--range", default="wide", choices=RANGES)
    parser.add_argument("--samples", type=int, default=DEFAULT_COUNT)
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    return sim.exit_code("mc", mc, args.range, args.samples, args.out)


if __name__ == "__main__":
    sys.exit(main())
