#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# filter_bench.py -- whole-filter benches at the trimmed code
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

import measure
import sim
import trim

AC_SWEEP    = "ac dec 40 100k 100meg"
TONE_LOW    = 3e6
TONE_HIGH   = 28e6
# The slowest pole of the wide range (Q 1.31 at 14 MHz) decays with 30 ns, so
# 0.5 us leaves e^-16 of the start; the narrow range's poles are four times slower.
SETTLE      = 0.5e-6              # s, wide range
NARROW_SLOW = 4
# Time steps: the 28 MHz tone moves by 0.1 dB at 1 ns steps and by 0.02 dB at
# 0.5 ns against 0.25 ns (tt); HD3 moves by under 0.002 dB at 1 ns.
ACR_STEP    = 0.5e-9              # s, 71 steps a period of 28 MHz
HD3_STEP    = 1e-9                # s, 111 steps a period of the 9 MHz harmonic
ACR_SPAN    = 1e-6                # s, whole periods of 3 MHz and 28 MHz
HD3_PERIODS = 2                   # of the tone
HD3_OUT_PK  = 0.1                 # V differential, 200 mVpp
TONE_IN_PK  = 0.05                # V differential, each tone of the two-tone test
NOISE_SWEEP = "dec 20 10k 20meg"
NOISE_BAND  = (10e3, 14e6)        # Hz


def window(span, step, narrow=False):
    """Measurement window after the filter has settled, and the transient that covers it."""
    start = SETTLE * (NARROW_SLOW if narrow else 1)
    stop = start + span
    return (start, stop), f"tran {step:g} {stop:g} 0 {step:g}"


def emit(name, value):
    print(f"{name} = {value:.6g}")


def differential(data):
    return data["v(outp)"] - data["v(outn)"]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def ac_both_ranges(point, folder, code, title="suband ac", sweep=AC_SWEEP):
    """Wide and narrow AC of the filter at one code, as wrdata tables by range."""
    control = "\n".join(["save v(outp) v(outn)", *ac_lines(point, sweep)])
    text = sim.deck(title, point, folder, sim.fixture(code, False), control)
    sim.run(folder, "ac", text, AC_FILES)
    return ac_read(point, folder)


AC_FILES = ["ac_wide.txt", "ac_narrow.txt"]


def ac_lines(point, sweep=AC_SWEEP):
    return [sweep, "wrdata ac_wide.txt v(outp) v(outn)", f"alter vrng dc = {point.vdd:g}", sweep,
            "wrdata ac_narrow.txt v(outp) v(outn)"]


def ac_read(point, folder):
    return {name: measure.read_wrdata(folder / f"ac_{name}.txt", ["v(outp)", "v(outn)"]) for name in ("wide", "narrow")}


def ac_figures(point, folder):
    responses = ac_read(point, folder)
    wide, narrow = responses["wide"], responses["narrow"]
    f_wide = measure.f3db(wide["frequency"], differential(wide))
    f_narrow = measure.f3db(narrow["frequency"], differential(narrow))
    emit("f3db_mhz", f_wide / 1e6)
    emit("f3db_narrow_mhz", f_narrow / 1e6)
    emit("range_ratio", f_narrow / f_wide)
    emit("atten28_db", measure.attenuation_db(wide["frequency"], differential(wide), TONE_HIGH))
    emit("gain_db", measure.gain_db_at(wide["frequency"], differential(wide), 100e3))


def two_tone_body(code, narrow=False, tones=(TONE_LOW, TONE_HIGH), amplitude=TONE_IN_PK):
    """The fixture with a second sine source in series on each side; amplitude is each tone's differential peak."""
    body = sim.fixture(code, narrow)
    for name, node, sign in (("vsp", "sp", 1), ("vsn", "sn", -1)):
        old = f"{name}  {node}  0 dc {sim.INPUT_CM} ac {sign * 0.5:g}"
        if old not in body:
            raise sim.SimError(f"the fixture has no source line {old!r}")
        half = sign * amplitude / 2 + 0.0          # + 0.0 writes a zero amplitude as 0, not -0
        body = body.replace(old, f"{name}  {node}  {node}2 dc {sim.INPUT_CM} ac {sign * 0.5:g} "
                                 f"sin({sim.INPUT_CM} {half:g} {tones[0]:g})\n"
                                 f"{name}2 {node}2 0 dc 0 sin(0 {half:g} {tones[1]:g})")
    return body


def two_tone_lines(point):
    return [window(ACR_SPAN, ACR_STEP)[1], "wrdata tran.txt v(outp) v(outn)"]


def two_tone_figures(point, folder):
    span = window(ACR_SPAN, ACR_STEP)[0]
    data = measure.read_wrdata(folder / "tran.txt", ["v(outp)", "v(outn)"])
    output = differential(data)
    emit("acr_db", measure.tone_ratio_db(data["time"], output, TONE_LOW, TONE_HIGH, *span))
    emit("tone3_mv", 1e3 * measure.tone_amplitude(data["time"], output, TONE_LOW, *span))


def noise_spectrum(point, folder, code, narrow=False, title="suband output noise", sweep=NOISE_SWEEP):
    """Differential output noise density of the filter, as frequency and V/rtHz."""
    control = f"noise v(outp,outn) vsp {sweep}\nsetplot noise1\nwrdata noise.txt onoise_spectrum"
    text = sim.deck(title, point, folder, sim.fixture(code, narrow), control, solver="sparse")
    sim.run(folder, "noise", text, ["noise.txt"])
    data = measure.read_wrdata(folder / "noise.txt", ["onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def bench_noise(point, folder, code, narrow=False):
    # A dec sweep ends on its last grid point below the stop frequency (12.59 MHz
    # for 14 MHz), so the sweep runs past the band and the density is integrated here.
    freq, density = noise_spectrum(point, folder, code, narrow)
    emit("vn_uvrms", 1e6 * measure.integrated_rms(freq, density, *NOISE_BAND))


def scaled_drive(out_pk, common, tone, sources=("vsp", "vsn")):
    """Control lines that scale a sine pair from the run's own gain at the tone to out_pk at the output."""
    positive, negative = sources
    return f"""ac lin 1 {tone:g} {tone:g}
let gain3 = mag(v(outp)-v(outn))
let drive = {out_pk / 2:g}/gain3
alter @{positive}[sin] = [ {common:g} $&drive {tone:g} ]
let drive = -drive
alter @{negative}[sin] = [ {common:g} $&drive {tone:g} ]"""


def hd3_body(code, narrow=False, tone=TONE_LOW):
    return sim.fixture(code, narrow, f"sin({sim.INPUT_CM} {{sign}}0.05 {tone:g})")


def hd3_lines(point, narrow=False, tone=TONE_LOW):
    # The drive is scaled from this corner's own gain at the tone, so the output is 200 mVpp.
    return [scaled_drive(HD3_OUT_PK, sim.INPUT_CM, tone), window(HD3_PERIODS / tone, HD3_STEP, narrow)[1],
            "wrdata hd3.txt v(outp) v(outn)"]


def hd3_figures(point, folder, narrow=False, tone=TONE_LOW):
    span = window(HD3_PERIODS / tone, HD3_STEP, narrow)[0]
    data = measure.read_wrdata(folder / "hd3.txt", ["v(outp)", "v(outn)"])
    output = differential(data)
    emit("hd3_dbc", measure.hd3_dbc(data["time"], output, tone, *span))
    emit("out_mvpp", 2e3 * measure.tone_amplitude(data["time"], output, tone, *span))


def bench_hd3(point, folder, code, narrow=False, tone=TONE_LOW):
    control = "\n".join(["save v(outp) v(outn)", *hd3_lines(point, narrow, tone)])
    text = sim.deck("suband third harmonic", point, folder, hd3_body(code, narrow, tone), control)
    sim.run(folder, "hd3", text, ["hd3.txt"])
    hd3_figures(point, folder, narrow, tone)


def power_lines(point):
    return ["save i(vdd)", "tran 1n 1u 0 1n", "wrdata supply.txt i(vdd)"]


def power_figures(point, folder):
    data = measure.read_wrdata(folder / "supply.txt", ["i(vdd)"])
    current = -measure.window_mean(data["time"], data["i(vdd)"], 0.5e-6, 1e-6)
    emit("p_mw", 1e3 * point.vdd * current)


def run_all(point, folder, code, narrow):
    """AC, noise and a one-tone transient in either range, for make sch."""
    control = f"{AC_SWEEP}\nwrdata ac.txt v(outp) v(outn)"
    text = sim.deck("suband ac", point, folder, sim.fixture(code, narrow), control)
    sim.run(folder, "ac", text, ["ac.txt"])
    data = measure.read_wrdata(folder / "ac.txt", ["v(outp)", "v(outn)"])
    emit("f3db_mhz", measure.f3db(data["frequency"], differential(data)) / 1e6)
    emit("gain_db", measure.gain_db_at(data["frequency"], differential(data), 100e3))
    emit("atten28_db", measure.attenuation_db(data["frequency"], differential(data), TONE_HIGH))
    bench_noise(point, folder, code, narrow)
    bench_hd3(point, folder, code, narrow, TONE_LOW / 3 if narrow else TONE_LOW)


# A bench that runs in the session of its own trim search: its title, the
# body of its deck at a code, its control lines at the point, the files they
# write and what it reads from them.
@dataclass
class Trimmed:
    title: str
    body: object
    lines: object
    outputs: list
    figures: object


BENCHES = {
    "ac":    Trimmed("suband ac", lambda code: sim.fixture(code, False), ac_lines, AC_FILES, ac_figures),
    "tran":  Trimmed("suband two-tone transient", two_tone_body, two_tone_lines, ["tran.txt"], two_tone_figures),
    "hd3":   Trimmed("suband third harmonic", hd3_body, hd3_lines, ["hd3.txt"], hd3_figures),
    "power": Trimmed("suband supply power", lambda code: sim.fixture(code, False), power_lines, ["supply.txt"],
                     power_figures),
}
NAMES = sorted([*BENCHES, "noise"])


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def report_trim(code, table):
    for each in sorted(table):
        print(f"trim code {each:2d}: {table[each] / 1e6:.3f} MHz at {sim.TRIM_TEMP} C, {sim.TRIM_VDD:g} V")
    emit("trim_code", code)


def trimmed(point, folder, name):
    """Trim at 27 C and 1.8 V, then run the bench at the point in the same ngspice session.

    The noise bench needs the Sparse solver, so it runs in a deck of its own after the search.
    """
    if name == "noise":
        code, table = trim.search(point, folder)
        report_trim(code, table)
        bench_noise(point, folder, code)
        return
    bench = BENCHES[name]
    with trim.open_session(point, folder, name, bench.title, bench.body(0)) as session:
        code, table = trim.search_in(session, folder)
        report_trim(code, table)
        session.send(trim.at_point(point, code) + bench.lines(point), bench.outputs)
    bench.figures(point, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband whole-filter bench")
    parser.add_argument("bench", choices=NAMES)
    args = parser.parse_args(argv)
    point = sim.Point.from_signoff()
    return sim.exit_code(args.bench, trimmed, point, sim.work_folder(args.bench), args.bench)


if __name__ == "__main__":
    sys.exit(main())
