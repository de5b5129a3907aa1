# ------------------------------------------------------------------------------
# trim.py -- trim code search at 27 C and 1.8 V
# ------------------------------------------------------------------------------

import measure
import sim

AC_SWEEP = "ac dec 40 100k 100meg"


def response_files(code):
    return f"trim_{code:02d}.txt"


def corner_of(folder, code):
    """Wide-range -3 dB frequency of one code, from the file that the search wrote."""
    data = measure.read_wrdata(folder / response_files(code), ["v(outp)", "v(outn)"])
    return measure.f3db(data["frequency"], data["v(outp)"] - data["v(outn)"])


def corner_by_code(folder):
    """Wide-range -3 dB frequency of every code, from the files that the full sweep wrote."""
    return {code: corner_of(folder, code) for code in sim.CODES}


def choose(table, target=sim.TARGET_HZ):
    codes = sorted(table)
    return measure.nearest_code(codes, [table[code] for code in codes], target)


def bisect(evaluate, codes, target=sim.TARGET_HZ, rising=True):
    """Code nearest target on a table that rises (or falls) with the code, evaluated sparingly.

    A binary search finds the two neighbouring codes around target, with a
    code below the first and above the last standing for an unmeasured end;
    the nearer of the two is chosen (the lower on a tie, as choose does), and
    its neighbours are evaluated too, for the local trim step. Returns the
    chosen code and the table of every evaluated code. A table that breaks
    its order between evaluated codes fails, as the search would then not be
    the full sweep's.
    """
    codes = sorted(codes)
    if not codes or codes != list(range(codes[0], codes[-1] + 1)):
        raise measure.MeasureError("the codes must be consecutive integers")
    table = {}

    def value(code):
        if code not in table:
            table[code] = float(evaluate(code))
        return table[code]

    def past(code):                # true once the table has reached target
        return value(code) >= target if rising else value(code) <= target

    low, high = codes[0] - 1, codes[-1] + 1
    while high - low > 1:
        middle = (low + high) // 2
        if past(middle):
            high = middle
        else:
            low = middle
    candidates = [code for code in (low, high) if code in codes]
    chosen = choose({code: table[code] for code in candidates}, target)
    for code in (chosen - 1, chosen + 1):
        if code in codes:
            value(code)
    ordered = [table[code] for code in sorted(table)]
    steps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    if any(step <= 0.0 if rising else step >= 0.0 for step in steps):
        raise measure.MeasureError("the table is not " + ("rising" if rising else "falling")
                                   + " between the evaluated codes: "
                                   + ", ".join(f"{code}: {table[code]:.6g}" for code in sorted(table)))
    return chosen, table


# Control lines that set the trim condition in a deck of the filter's fixture.
# Only the outputs are kept: a full save of many sweeps of the extracted filter takes over 1 GB a run.
SETUP = ["save v(outp) v(outn)", f"option temp={sim.TRIM_TEMP}", f"alter vdd dc = {sim.TRIM_VDD}", "alter vrng dc = 0"]


def at_point(point, code):
    """Control lines that bring a trimmed deck back to its point's temperature and supply, at the code, wide range."""
    return [f"option temp={point.temp:g}", f"alter vdd dc = {point.vdd:g}", sim.set_code(code, point.vdd),
            "alter vrng dc = 0"]


def _deck(point, folder, title, sweeps=()):
    return sim.deck(title, point, folder, sim.fixture(0, False), "\n".join([*SETUP, *sweeps]))


def _sweep(code):
    return [sim.set_code(code, sim.TRIM_VDD), AC_SWEEP, f"wrdata {response_files(code)} v(outp) v(outn)"]


def search_in(session, folder):
    """Bisection in a session whose deck holds the filter's fixture and has run SETUP; returns code and table."""
    def evaluate(code):
        session.send(_sweep(code), [response_files(code)])
        return corner_of(folder, code)
    return bisect(evaluate, sim.CODES)


def open_session(point, folder, name, title, body=None):
    """An ngspice session of a bench's deck (the fixture unless body is given), set to the trim condition."""
    body = sim.fixture(0, False) if body is None else body
    return sim.Session(folder, name, sim.deck(title, point, folder, body, "\n".join(SETUP)))


def search(point, folder):
    """Code nearest 14 MHz by bisection in one ngspice session, with the table of the codes it evaluated.

    The wide-range corner rises with the code by design, so five or six
    evaluations find the code that the sweep of all 16 chooses.
    """
    with open_session(point, folder, "trim", "suband trim search") as session:
        return search_in(session, folder)


def sweep_all(point, folder):
    """All 16 codes in one run, for the trim table; returns the code choose picks and the table."""
    sweeps = [line for code in sim.CODES for line in _sweep(code)]
    sim.run(folder, "trim_sweep", _deck(point, folder, "suband trim sweep", sweeps),
            [response_files(code) for code in sim.CODES])
    table = corner_by_code(folder)
    return choose(table), table
