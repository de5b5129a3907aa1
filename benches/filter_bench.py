#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# filter_bench.py -- whole-filter benches at the trimmed code
# ------------------------------------------------------------------------------

import argparse
import sys

import measure
import sim
import trim

AC_SWEEP    = "ac dec 40 100k 100meg"
TONE_LOW    = 3e6
TONE_HIGH   = 28e6
WINDOW      = (1e-6, 2e-6)        # whole periods of 3 MHz and 28 MHz
TRAN        = "tran 0.25n 2u 0 0.25n"
HD3_OUT_PK  = 0.1                 # V differential, 200 mVpp
TONE_IN_PK  = 0.05                # V differential, each tone of the two-tone test
NOISE_SWEEP = "dec 20 10k 20meg"
NOISE_BAND  = (10e3, 14e6)        # Hz


def emit(name, value):
    print(f"{name} = {value:.6g}")


def differential(data):
    return data["v(outp)"] - data["v(outn)"]


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def ac_both_ranges(point, folder, code, title="suband ac", sweep=AC_SWEEP):
    """Wide and narrow AC of the filter at one code, as wrdata tables by range."""
    control = f"""
save v(outp) v(outn)
{sweep}
wrdata ac_wide.txt v(outp) v(outn)
alter vrng dc = {point.vdd:g}
{sweep}
wrdata ac_narrow.txt v(outp) v(outn)
"""
    text = sim.deck(title, point, folder, sim.fixture(code, False), control)
    sim.run(folder, "ac", text, ["ac_wide.txt", "ac_narrow.txt"])
    return {name: measure.read_wrdata(folder / f"ac_{name}.txt", ["v(outp)", "v(outn)"]) for name in ("wide", "narrow")}


def bench_ac(point, folder, code):
    responses = ac_both_ranges(point, folder, code)
    wide, narrow = responses["wide"], responses["narrow"]
    f_wide = measure.f3db(wide["frequency"], differential(wide))
    f_narrow = measure.f3db(narrow["frequency"], differential(narrow))
    emit("f3db_mhz", f_wide / 1e6)
    emit("f3db_narrow_mhz", f_narrow / 1e6)
    emit("range_ratio", f_narrow / f_wide)
    emit("atten28_db", measure.attenuation_db(wide["frequency"], differential(wide), TONE_HIGH))
    emit("gain_db", measure.gain_db_at(wide["frequency"], differential(wide), 100e3))


def bench_tran(point, folder, code):
    body = sim.fixture(code, False)
    # Two tones of equal size: a second source in series on each side carries the 28 MHz tone.
    body = body.replace(f"vsp  sp  0 dc {sim.INPUT_CM} ac 0.5",
                        f"vsp  sp  sp2 dc {sim.INPUT_CM} ac 0.5 sin({sim.INPUT_CM} {TONE_IN_PK / 2:g} {TONE_LOW:g})\n"
                        f"vsp2 sp2 0 dc 0 sin(0 {TONE_IN_PK / 2:g} {TONE_HIGH:g})")
    body = body.replace(f"vsn  sn  0 dc {sim.INPUT_CM} ac -0.5",
                        f"vsn  sn  sn2 dc {sim.INPUT_CM} ac -0.5 sin({sim.INPUT_CM} {-TONE_IN_PK / 2:g} {TONE_LOW:g})\n"
                        f"vsn2 sn2 0 dc 0 sin(0 {-TONE_IN_PK / 2:g} {TONE_HIGH:g})")
    control = f"save v(outp) v(outn)\n{TRAN}\nwrdata tran.txt v(outp) v(outn)"
    text = sim.deck("suband two-tone transient", point, folder, body, control)
    sim.run(folder, "tran", text, ["tran.txt"])
    data = measure.read_wrdata(folder / "tran.txt", ["v(outp)", "v(outn)"])
    output = differential(data)
    emit("acr_db", measure.tone_ratio_db(data["time"], output, TONE_LOW, TONE_HIGH, *WINDOW))
    emit("tone3_mv", 1e3 * measure.tone_amplitude(data["time"], output, TONE_LOW, *WINDOW))


def noise_spectrum(point, folder, code, narrow=False, title="suband output noise", sweep=NOISE_SWEEP):
    """Differential output noise density of the filter, as frequency and V/rtHz."""
    control = f"noise v(outp,outn) vsp {sweep}\nsetplot noise1\nwrdata noise.txt onoise_spectrum"
    text = sim.deck(title, point, folder, sim.fixture(code, narrow), control)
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


def bench_hd3(point, folder, code, narrow=False, tone=TONE_LOW):
    body = sim.fixture(code, narrow, f"sin({sim.INPUT_CM} {{sign}}0.05 {tone:g})")
    # The drive is scaled from this corner's own gain at 3 MHz, so the output is 200 mVpp.
    control = f"""
save v(outp) v(outn)
{scaled_drive(HD3_OUT_PK, sim.INPUT_CM, tone)}
{TRAN}
wrdata hd3.txt v(outp) v(outn)
"""
    text = sim.deck("suband third harmonic", point, folder, body, control)
    sim.run(folder, "hd3", text, ["hd3.txt"])
    data = measure.read_wrdata(folder / "hd3.txt", ["v(outp)", "v(outn)"])
    output = differential(data)
    emit("hd3_dbc", measure.hd3_dbc(data["time"], output, tone, *WINDOW))
    emit("out_mvpp", 2e3 * measure.tone_amplitude(data["time"], output, tone, *WINDOW))


def bench_power(point, folder, code):
    control = "tran 1n 1u 0 1n\nwrdata supply.txt i(vdd)"
    text = sim.deck("suband supply power", point, folder, sim.fixture(code, False), control)
    sim.run(folder, "power", text, ["supply.txt"])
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


BENCHES = {"ac": bench_ac, "tran": bench_tran, "noise": bench_noise, "hd3": bench_hd3, "power": bench_power}


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def trimmed(point, folder, name):
    code, table = trim.search(point, folder)
    for each in sorted(table):
        print(f"trim code {each:2d}: {table[each] / 1e6:.3f} MHz at 27 C, 1.8 V")
    emit("trim_code", code)
    BENCHES[name](point, folder, code)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Suband whole-filter bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    point = sim.Point.from_signoff()
    return sim.exit_code(args.bench, trimmed, point, sim.work_folder(args.bench), args.bench)


if __name__ == "__main__":
    sys.exit(main())
