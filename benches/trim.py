# ------------------------------------------------------------------------------
# trim.py -- trim code search at 27 C and 1.8 V
# ------------------------------------------------------------------------------

import measure
import sim

AC_SWEEP = "ac dec 40 100k 100meg"


def response_files(code):
    return f"trim_{code:02d}.txt"


def corner_by_code(folder):
    """Wide-range -3 dB frequency of every code, from the files that the search wrote."""
    table = {}
    for code in sim.CODES:
        data = measure.read_wrdata(folder / response_files(code), ["v(outp)", "v(outn)"])
        table[code] = measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])
    return table


def choose(table, target=sim.TARGET_HZ):
    codes = sorted(table)
    return measure.nearest_code(codes, [table[code] for code in codes], target)


def search(point, folder):
    """Sweep all 16 codes in one session and return the code nearest 14 MHz with the table."""
    sweeps = []
    for code in sim.CODES:
        sweeps += [sim.set_code(code, sim.TRIM_VDD), AC_SWEEP, f"wrdata {response_files(code)} v(outp) v(outn)"]
    # Only the outputs are kept: a full save of 16 sweeps of the extracted filter takes over 1 GB a run.
    control = "\n".join(["save v(outp) v(outn)", f"option temp={sim.TRIM_TEMP}", f"alter vdd dc = {sim.TRIM_VDD}",
                          "alter vrng dc = 0", *sweeps])
    text = sim.deck("suband trim search", point, folder, sim.fixture(0, False), control)
    sim.run(folder, "trim", text, [response_files(code) for code in sim.CODES])
    table = corner_by_code(folder)
    return choose(table), table
