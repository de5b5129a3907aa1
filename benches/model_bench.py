#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py -- model from block fits against the transistor filter
# ------------------------------------------------------------------------------

import re
import sys

import measure
import model
import sim
import trim
from filter_bench import emit

AC_SWEEP = trim.AC_SWEEP
BLOCK_NODES = ["v(sp)", "v(sn)", "v(mid1p)", "v(mid1n)", "v(mid2p)", "v(mid2n)", "v(outp)", "v(outn)"]
FILTER_NODES = ["v(outp)", "v(outn)"]


def block_file(range_name, code):
    return f"blocks_{range_name}_{code:02d}.txt"


def filter_file(range_name, code):
    return f"filter_{range_name}_{code:02d}.txt"


# ------------------------------------------------------------------------------
# Block testbench: the filter's blocks placed at the top level
# ------------------------------------------------------------------------------

def block_body(code, narrow):
    """References, bq1, bq2 and the follower as separate instances at the top.

    Each section's ports are nodes of the testbench, so its response is read
    with the mixer source or bq1 ahead of it and bq2 or the follower and
    2 pF behind it.
    """
    text = sim.filter_netlist()
    found = re.search(r"(?ms)^\.subckt suband\s[^\n]*\n(.*?)^\.ends suband", text)
    if found is None:
        raise sim.SimError("the netlist has no subcircuit suband")
    blocks = re.sub(r"\bvss\b", "0", found.group(1))
    dut = re.compile(r"(?m)^xdut .* suband\s*$")
    fixture = sim.fixture(code, narrow)
    if len(dut.findall(fixture)) != 1:
        raise sim.SimError("the fixture holds no single suband instance")
    levels = re.sub(r"(?ms)^\.subckt suband\s.*?^\.ends suband\s*$", "", text)
    return levels, dut.sub(blocks, fixture)


def sweep_lines(codes, ranges, vdd, name, nodes):
    lines = []
    for code in codes:
        for range_name in ranges:
            lines += [sim.set_code(code, vdd), f"alter vrng dc = {vdd if range_name == 'narrow' else 0:g}", AC_SWEEP,
                      f"wrdata {name(range_name, code)} {' '.join(nodes)}"]
    return "\n".join(lines)


def run_blocks(point, folder, codes, ranges):
    levels, body = block_body(codes[0], False)
    control = sweep_lines(codes, ranges, point.vdd, block_file, BLOCK_NODES)
    text = sim.deck("suband blocks ac", point, folder, body, control, netlist=levels)
    sim.run(folder, "blocks", text, [block_file(r, c) for c in codes for r in ranges])


def run_filter(point, folder, codes, ranges):
    control = sweep_lines(codes, ranges, point.vdd, filter_file, FILTER_NODES)
    text = sim.deck("suband filter ac", point, folder, sim.fixture(codes[0], False), control)
    sim.run(folder, "filter", text, [filter_file(r, c) for c in codes for r in ranges])


# ------------------------------------------------------------------------------
# Fits and comparison
# ------------------------------------------------------------------------------

def fit_blocks(path):
    """bq1 against the source, bq2 against bq1's output, and the followers against bq2's."""
    data = measure.read_wrdata(path, BLOCK_NODES)
    freq = data["frequency"]
    source = data["v(sp)"] - data["v(sn)"]
    mid1 = data["v(mid1p)"] - data["v(mid1n)"]
    mid2 = data["v(mid2p)"] - data["v(mid2n)"]
    out = data["v(outp)"] - data["v(outn)"]
    return (model.fit_biquad(freq, mid1 / source), model.fit_biquad(freq, mid2 / mid1),
            model.fit_pole(freq, out / mid2))


def parameter_rows(fits):
    """Model rows from {(range, code): (bq1, bq2, followers)}."""
    rows = []
    for (range_name, code), (first, second, follower) in sorted(fits.items()):
        rows += [("bq1", range_name, code, first), ("bq2", range_name, code, second),
                 ("follower", range_name, code, follower)]
    return rows


def transistor_f3db(folder, range_name, code):
    data = measure.read_wrdata(folder / filter_file(range_name, code), FILTER_NODES)
    return measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])


def model_f3db(image, params, range_name, code):
    freq, response = model.impulse_response(model.simulate(image, params, "impulse", range_name, code))
    return measure.f3db(freq, response)


def error_pct(modelled, simulated):
    return 100.0 * abs(modelled - simulated) / simulated


def trimmed_filter(point, folder):
    """Trim search, then the filter's AC at the code in both ranges, in one ngspice session."""
    with trim.open_session(point, folder, "filter", "suband filter ac") as session:
        code, table = trim.search_in(session, folder)
        session.send(trim.at_point(point, code) + [sweep_lines([code], model.RANGES, point.vdd, filter_file,
                                                               FILTER_NODES)],
                     [filter_file(range_name, code) for range_name in model.RANGES])
    return code, table


def model_run(point, folder):
    code, table = trimmed_filter(point, folder)
    print(f"trim code {code}: {table[code] / 1e6:.3f} MHz at {sim.TRIM_TEMP} C, {sim.TRIM_VDD:g} V")
    emit("trim_code", code)

    # block simulations and fits
    run_blocks(point, folder, [code], model.RANGES)
    fits = {(range_name, code): fit_blocks(folder / block_file(range_name, code)) for range_name in model.RANGES}
    params = folder / "suband_params.txt"
    params.write_text(model.params_text(parameter_rows(fits)))
    for range_name in model.RANGES:
        first, second, follower = fits[(range_name, code)]
        emit(f"f0_bq1_{range_name}_mhz", first.f0 / 1e6)
        emit(f"q_bq1_{range_name}", first.q)
        emit(f"f0_bq2_{range_name}_mhz", second.f0 / 1e6)
        emit(f"q_bq2_{range_name}", second.q)
        emit(f"gain_follower_{range_name}", follower.gain)
        emit(f"pole_follower_{range_name}_mhz", follower.pole / 1e6)

    # model and transistors at the same code
    image = model.build(folder / "icarus")
    for range_name in model.RANGES:
        modelled = model_f3db(image, params, range_name, code)
        simulated = transistor_f3db(folder, range_name, code)
        emit(f"model_f3db_{range_name}_mhz", modelled / 1e6)
        emit(f"transistor_f3db_{range_name}_mhz", simulated / 1e6)
        emit("f3db_err_pct" if range_name == "wide" else "f3db_narrow_err_pct", error_pct(modelled, simulated))


def checked(work, *args):
    """A model that fails to build or run ends the bench like a failed simulation."""
    try:
        return work(*args)
    except model.ModelError as error:
        raise sim.SimError(str(error)) from error


def main():
    point = sim.Point.from_signoff()
    return sim.exit_code("model", checked, model_run, point, sim.work_folder("model"))


if __name__ == "__main__":
    sys.exit(main())
