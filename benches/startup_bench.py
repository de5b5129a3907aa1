#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup_bench.py -- bias and common-mode start-up from a supply ramp
# ------------------------------------------------------------------------------

import sys

import measure
import sim

RAMPS        = (1e-6, 100e-6)
AFTER_RAMP   = 25e-6          # s simulated past the end of the ramp
LEAST_SUPPLY = 50e-6          # A, below this the reference point is the dead state
CURRENT_TOL  = 0.02           # of the reference supply current
BIAS_TOL     = 5e-3           # V, nbias and pbias
CM_TOL       = 10e-3          # V, node and output common modes
CM_WINDOW    = 0.1            # V, largest node common-mode error at the operating point
# Largest time step of each ramp's run. After the fast ramp the node common
# modes settle on slow tails: at ss, code 0, narrow range, the settling time
# reads 13.23 us with 13 ns steps, 13.37 and 13.36 us with 25 and 35 ns, and
# 13.45 us with 50 ns. The slow ramp keeps the filter near its operating point
# all along, and its runs settle within about 1.3 us of its end.
STEP_MAX     = {1e-6: 35e-9, 100e-6: 200e-9}

PAIRS = {"bq1 node a": ("xdut.xbq1.ap", "xdut.xbq1.an"),
         "bq1 node b": ("xdut.mid1p", "xdut.mid1n"),
         "bq2 node a": ("xdut.xbq2.ap", "xdut.xbq2.an"),
         "bq2 node b": ("xdut.mid2p", "xdut.mid2n"),
         "output":     ("outp", "outn")}
SINGLES = ("xdut.nbias", "xdut.pbias", "xdut.vcm", "xdut.vcmi")


def nodes():
    return [node for pair in PAIRS.values() for node in pair] + list(SINGLES)


def probes():
    return " ".join(f"v({node})" for node in nodes())


def operating_point():
    """Control lines that print the reference: the operating point at the full supply."""
    return ["op", f"print i(vdd) {probes()}"]


def ramp_run(ramp, tag):
    """Control lines of one ramp from 0 V and the time after it."""
    stop = ramp + AFTER_RAMP
    return [f"save i(vdd) {probes()}",
            f"tran {stop / 20000:.4g} {stop:.4g} 0 {STEP_MAX[ramp]:.4g}",
            f"wrdata {tag}.txt i(vdd) {probes()}"]


def reference(log):
    values = {"i(vdd)": sim.printed(log, "i(vdd)")}
    for node in nodes():
        values[node] = sim.printed(log, f"v({node})")
    if -values["i(vdd)"] < LEAST_SUPPLY:
        raise sim.SimError(f"the operating point draws {-values['i(vdd)'] * 1e6:.1f} uA, the bias is not conducting")
    # A latched common-mode loop also settles, to its own wrong point, so the
    # integrator nodes must sit near their reference vcmi before settling means anything.
    for label, (positive, negative) in PAIRS.items():
        common = 0.5 * (values[positive] + values[negative])
        if label != "output" and abs(common - values["xdut.vcmi"]) > CM_WINDOW:
            raise sim.SimError(f"the operating point has {label} at {common:.3f} V against vcmi "
                               f"{values['xdut.vcmi']:.3f} V, a latched common-mode loop")
    return values


def settling(folder, tag, ramp, ref):
    names = ["i(vdd)"] + [f"v({node})" for node in nodes()]
    data = measure.read_wrdata(folder / f"{tag}.txt", names)
    time = data["time"]
    worst, which = 0.0, "nothing"
    checks = [("supply current", data["i(vdd)"], ref["i(vdd)"], CURRENT_TOL * abs(ref["i(vdd)"]))]
    checks += [(node, data[f"v({node})"], ref[node], BIAS_TOL) for node in SINGLES]
    for label, (positive, negative) in PAIRS.items():
        common = 0.5 * (data[f"v({positive})"] + data[f"v({negative})"])
        checks.append((f"{label} common mode", common, 0.5 * (ref[positive] + ref[negative]), CM_TOL))
    for label, trace, final, tolerance in checks:
        try:
            seconds = measure.settle_time(time, trace, final, tolerance, ramp)
        except measure.MeasureError as error:
            raise sim.SimError(f"{tag}: {label} {error} (final {trace[-1]:.4g}, operating point {final:.4g})") from error
        if seconds >= worst:
            worst, which = seconds, label
    return worst, which


def ramp_lines(code, narrow, ramp, vdd):
    """Control lines that set every ramped source of the session's deck to one condition.

    The deck is the fixture with every pin ramped; a pin held low ramps from 0 to 0.
    """
    levels = {f"vt{bit}": vdd * value for bit, value in enumerate(sim.code_bits(code))}
    levels["vrng"] = vdd * narrow
    lines = [f"alter @vdd[pwl] = [ 0 0 {ramp:g} {vdd:g} ]"]
    for source, level in levels.items():
        lines += [f"alter @{source}[dc] = {level:g}", f"alter @{source}[pwl] = [ 0 0 {ramp:g} {level:g} ]"]
    lines += [f"alter @{source}[pwl] = [ 0 0 {ramp:g} {sim.INPUT_CM:g} ]" for source in ("vsp", "vsn")]
    return lines


def ramp_all(point, folder):
    # One session for the eight runs: code 15 in the narrow range ramps every pin.
    body = sim.fixture(15, True, ramp=RAMPS[0])
    # The operating point of a condition is the same for both ramps, so it is solved once.
    with sim.Session(folder, "startup", sim.deck("suband start-up", point, folder, body, "")) as session:
        for code, narrow in sim.EXTREMES:
            ref = reference(session.send(ramp_lines(code, narrow, RAMPS[0], point.vdd) + operating_point()))
            for ramp in RAMPS:
                tag = f"{sim.condition_label(code, narrow)}_{ramp * 1e6:g}us"
                session.send(ramp_lines(code, narrow, ramp, point.vdd) + ramp_run(ramp, tag), [f"{tag}.txt"])
                seconds, which = settling(folder, tag, ramp, ref)
                print(f"{tag}: settled {seconds * 1e6:.2f} us after the ramp, last {which}")
                print(f"settle_us = {seconds * 1e6:.4g}")


def main():
    point = sim.Point.from_signoff()
    return sim.exit_code("startup", ramp_all, point, sim.work_folder("startup"))


if __name__ == "__main__":
    sys.exit(main())
