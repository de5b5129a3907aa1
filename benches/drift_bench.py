#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift_bench.py -- worst-die -3 dB frequency over temperature and supply
# ------------------------------------------------------------------------------

import sys

import drift
import measure
import netlist
import sim
import trim

TEMPS            = (-40, 85)                  # C
SUPPLIES         = (1.62, 1.98)               # V
POINTS           = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]
RESISTOR         = "sky130_fd_pr__res_high_po"
DEGENERATED_CELL = "gm"


def emit(name, value):
    print(f"{name} = {value:.6g}")


def point_file(temp, vdd):
    return f"drift_{temp:g}c_{vdd:g}v.txt".replace("-", "m")


def lone_resistor():
    """A res_high_po of the degeneration's own size, fed 1 A of AC so that v(rlone) reads R."""
    text = "\n".join(path.read_text() for path in sim.netlist_files())
    try:
        cells = netlist.subcircuits(text)
        if DEGENERATED_CELL not in cells:
            raise netlist.NetlistError(f"the netlist has no subcircuit {DEGENERATED_CELL}")
        found = [instance for instance in cells[DEGENERATED_CELL] if instance.cell == RESISTOR]
        if not found:
            raise netlist.NetlistError(f"{DEGENERATED_CELL} holds no {RESISTOR}")
        width, length = (netlist.number(found[0].params[key]) for key in ("w", "l"))
    except (netlist.NetlistError, KeyError) as error:
        raise sim.SimError(f"degeneration resistor: {error}") from error
    return (f"xrlone rlone 0 0 {RESISTOR} w={width:g} l={length:g} mult=1 m=1\n"
            "ilone 0 rlone dc 0 ac 1\n")


def response(folder, name):
    data = measure.read_wrdata(folder / name, ["v(outp)", "v(outn)", "v(rlone)"])
    corner = measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])
    return corner, abs(data["v(rlone)"][0])


def drift_run(point, folder):
    # The trim search and the drift points share one ngspice session of the fixture with the lone resistor.
    body = sim.fixture(0, False) + lone_resistor()
    with trim.open_session(point, folder, "drift", "suband -3 dB drift at the trimmed code", body) as session:
        code, table = trim.search_in(session, folder)
        drift_points(session, point, folder, code, table)


def drift_points(session, point, folder, code, table):
    neighbours = [each for each in (code - 1, code + 1) if each in table]
    print(f"trim code {code}: {table[code] / 1e6:.3f} MHz at {sim.TRIM_TEMP} C, {sim.TRIM_VDD:g} V; "
          + ", ".join(f"code {each} {table[each] / 1e6:.3f} MHz" for each in neighbours))
    step = drift.local_step(table, code)
    emit("trim_code", code)
    emit("trim_step_pct", 100.0 * step)

    # reference, then the four corners of the range
    conditions = [(sim.TRIM_TEMP, sim.TRIM_VDD)] + POINTS
    lines = ["save v(rlone)"]
    for temp, vdd in conditions:
        lines += [f"option temp={temp:g}", f"alter vdd dc = {vdd:g}", sim.set_code(code, vdd),
                  "alter vrng dc = 0", trim.AC_SWEEP, f"wrdata {point_file(temp, vdd)} v(outp) v(outn) v(rlone)"]
    session.send(lines, [point_file(temp, vdd) for temp, vdd in conditions])

    reference, reference_ohm = response(folder, point_file(sim.TRIM_TEMP, sim.TRIM_VDD))
    corners, ohms = {}, {}
    for temp, vdd in POINTS:
        corners[(temp, vdd)], ohms[(temp, vdd)] = response(folder, point_file(temp, vdd))
    ratio = drift.ratios(corners, reference)
    print(f"reference {reference / 1e6:.3f} MHz, resistor {reference_ohm:.1f} Ohm at {sim.TRIM_TEMP} C, {sim.TRIM_VDD:g} V")
    for key in POINTS:
        print(f"{key[0]:4g} C {key[1]:4g} V: {corners[key] / 1e6:.3f} MHz, ratio {ratio[key]:.4f}, "
              f"resistor alone {reference_ohm / ohms[key]:.4f}")

    low, high = drift.die_bounds(sim.TARGET_HZ, step, ratio, table[code])
    emit("die_f3db_mhz", low / 1e6)
    emit("die_f3db_mhz", high / 1e6)
    where, excess = drift.resistor_excess(ratio, ohms, reference_ohm)
    print(f"largest drift beyond the resistor at {where[0]:g} C, {where[1]:g} V")
    emit("res_drift_excess_pct", 100.0 * excess)


def main():
    point = sim.Point.from_signoff()
    return sim.exit_code("drift", drift_run, point, sim.work_folder("drift"))


if __name__ == "__main__":
    sys.exit(main())
