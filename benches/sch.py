#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sch.py -- whole-filter AC, noise and transient at one condition
# ------------------------------------------------------------------------------

import argparse
import sys

import filter_bench
import measure
import sim
import trim

NODES = [("bq1 node a", "xdut.xbq1.ap", "xdut.xbq1.an"),
         ("bq1 node b", "xdut.mid1p", "xdut.mid1n"),
         ("bq2 node a", "xdut.xbq2.ap", "xdut.xbq2.an"),
         ("bq2 node b", "xdut.mid2p", "xdut.mid2n"),
         ("output", "outp", "outn")]


def operating_point(point, folder, code, narrow):
    prints = " ".join(f"v({positive})" for _, positive, _ in NODES)
    control = f"op\nprint {prints} v(xdut.vcm) v(xdut.vcmi) v(xdut.pbias) v(xdut.nbias) i(vdd)"
    text = sim.deck("suband operating point", point, folder, sim.fixture(code, narrow), control)
    log = sim.run(folder, "op", text)
    print(f"supply current    {-1e3 * sim.printed(log, 'i(vdd)'):8.3f} mA")
    for label, positive, _ in NODES:
        print(f"{label:17s} {sim.printed(log, f'v({positive})'):8.3f} V")
    for net in ("vcm", "vcmi", "pbias", "nbias"):
        print(f"{net:17s} {sim.printed(log, f'v(xdut.{net})'):8.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband at one corner, temperature, range and code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", default="")
    parser.add_argument("--vdd", default="")
    parser.add_argument("--range", default="wide", choices=["wide", "narrow"])
    parser.add_argument("--trim", default="")
    args = parser.parse_args(argv)
    try:
        point = sim.Point.named(args.corner, args.temp or None, args.vdd or None)
        folder = sim.work_folder(f"{point.corner}_{point.temp:g}_{point.vdd:g}_{args.range}_{args.trim or 'trimmed'}")
        if args.trim == "":
            code, _ = trim.search(point, folder)
            print(f"trim code         {code:8d}   (search at 27 C, 1.8 V)")
        else:
            code = int(args.trim)
            sim.code_bits(code)
            print(f"trim code         {code:8d}")
        narrow = args.range == "narrow"
        print(f"condition         {point.corner}, {point.temp:g} C, {point.vdd:g} V, {args.range} range")
        operating_point(point, folder, code, narrow)
        filter_bench.run_all(point, folder, code, narrow)
    except (sim.SimError, measure.MeasureError, ValueError) as error:
        print(f"sch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
