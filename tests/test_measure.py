# ------------------------------------------------------------------------------
# test_measure.py -- known-answer checks for the measurement module
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import (MeasureError, attenuation_db, window_mean, f3db, gain_db_at,  # noqa: E402
                     hd3_dbc, middlebrook, nearest_code, phase_margin,
                     read_wrdata, settle_time, tone_amplitude, tone_ratio_db,
                     worst)
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"

RC_TAU     = 1e-6                            # 1 kohm, 1 nF
RC_CORNER  = 1.0 / (2.0 * math.pi * RC_TAU)


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return path


def warped_time(t_stop, count):
    # non-uniform grid so the resampling step is exercised
    s = np.linspace(0.0, 1.0, count)
    return t_stop * (s + 0.15 * np.sin(2.0 * np.pi * s) / (2.0 * np.pi))


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def test_read_tran_case():
    data = read_wrdata(CASES / "rc_tran.txt", ["v(in)", "v(out)"])
    assert set(data) == {"time", "v(in)", "v(out)"}
    assert data["v(out)"].dtype == float
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(8e-6)
    assert data["v(in)"][-1] == pytest.approx(1.0)
    assert data["v(out)"][-1] == pytest.approx(1.0 - math.exp(-8.0), abs=1e-4)


def test_read_ac_case():
    data = read_wrdata(CASES / "rc_ac.txt", ["v(out)", "db(v(out))"])
    assert set(data) == {"frequency", "v(out)", "db(v(out))"}
    assert np.iscomplexobj(data["v(out)"])
    assert not np.iscomplexobj(data["db(v(out))"])
    assert data["v(out)"][0].imag < 0.0
    np.testing.assert_allclose(20.0 * np.log10(np.abs(data["v(out)"])),
                               data["db(v(out))"], atol=1e-5)


def test_read_tran_keeps_repeated_name_real(tmp_path):
    path = write(tmp_path, " time v(a) v(a)\n 0 1 2\n 1 3 4\n")
    assert read_wrdata(path, ["v(a)"])["v(a)"].dtype == float


def test_read_bad_files(tmp_path):
    good = " time v(a)\n 0 1\n 1 2\n"
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    cases = [
        "",                                   # empty
        " time v(a)\n",                       # header only
        " 0 1\n 1 2\n",                       # no header
        " time v(a)\n 0 1\n 1 2 3\n",         # extra field
        " time v(a)\n 0 1\n 1\n",             # missing field
        " time v(a)\n 0 1\n 1 x2\n",          # non-numeric
        " time v(a)\n 0 1\n 1 nan\n",         # non-finite
        " time v(a)\n 0 1\n 0 2\n",           # repeated scale
        " time v(a)\n 1 1\n 0 2\n",           # falling scale
    ]
    for text in cases:
        with pytest.raises(MeasureError):
            read_wrdata(write(tmp_path, text), ["v(a)"])
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, good), ["v(b)"])
    assert list(read_wrdata(write(tmp_path, good), ["v(a)"])["v(a)"]) == [1, 2]


# ------------------------------------------------------------------------------
# Tone measurements
# ------------------------------------------------------------------------------

def two_tone(large=3e6, small=28e6):
    t = warped_time(1.2e-6, 6001)
    y = (0.9 + 0.1 * np.sin(2.0 * np.pi * large * t + 0.4)
         + 0.01 * np.cos(2.0 * np.pi * small * t - 1.1))
    return t, y


def test_tone_amplitude():
    t, y = two_tone()
    assert tone_amplitude(t, y, 3e6, 0.2e-6, 1.2e-6) == pytest.approx(0.1, rel=1e-4)
    assert tone_amplitude(t, y, 28e6, 0.2e-6, 1.2e-6) == pytest.approx(0.01, rel=1e-3)


def test_tone_ratio_both_orders():
    t, y = two_tone()
    assert tone_ratio_db(t, y, 3e6, 28e6, 0.2e-6, 1.2e-6) == pytest.approx(20.0, abs=0.01)
    assert tone_ratio_db(t, y, 28e6, 3e6, 0.2e-6, 1.2e-6) == pytest.approx(-20.0, abs=0.01)
    t, y = two_tone(large=28e6, small=3e6)
    assert tone_ratio_db(t, y, 3e6, 28e6, 0.2e-6, 1.2e-6) == pytest.approx(-20.0, abs=0.01)


def test_tone_bad_inputs():
    t, y = two_tone()
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 3e6, 0.2e-6, 1.15e-6)         # 2.85 periods
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 28e6, 0.2e-6, 1.2e-6, points=1024)
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 3e6, 0.3e-6, 1.3e-6)           # past the run
    with pytest.raises(MeasureError):
        tone_amplitude(t, y[:-1], 3e6, 0.2e-6, 1.2e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(t[::-1], y, 3e6, 0.2e-6, 1.2e-6)
    with pytest.raises(MeasureError):
        tone_amplitude(t, y, 3e6, 1.2e-6, 0.2e-6)


def test_hd3():
    t = warped_time(2e-6, 4001)
    phase = 2.0 * np.pi * 1e6 * t
    y = 0.5 * np.sin(phase) + 5e-4 * np.sin(3.0 * phase + 0.7) + 0.05 * np.sin(2.0 * phase)
    assert hd3_dbc(t, y, 1e6, 0.0, 2e-6) == pytest.approx(-60.0, abs=0.01)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def first_order(corner, gain=1.0):
    freq = np.logspace(5, 9, 81)
    return freq, gain / (1.0 + 1j * freq / corner)


def test_f3db_first_order():
    freq, h = first_order(14e6)
    assert f3db(freq, h) == pytest.approx(14e6, rel=0.005)
    assert f3db(freq, np.abs(h)) == pytest.approx(14e6, rel=0.005)


def test_f3db_reference():
    freq, h = first_order(3.5e6, gain=2.0)
    assert f3db(freq, h, reference=2.0) == pytest.approx(3.5e6, rel=0.005)
    # gain 2 against reference 1 reaches 1/sqrt(2) at sqrt(7) times the corner
    assert f3db(freq, h, reference=1.0) == pytest.approx(math.sqrt(7.0) * 3.5e6, rel=0.005)
    with pytest.raises(MeasureError):
        f3db(freq, h, reference=4.0)


def test_f3db_ngspice_case():
    data = read_wrdata(CASES / "rc_ac.txt", ["v(in)", "v(out)"])
    h = data["v(out)"] / data["v(in)"]
    assert f3db(data["frequency"], h) == pytest.approx(RC_CORNER, rel=0.005)
    assert attenuation_db(data["frequency"], h, 10.0 * RC_CORNER) == pytest.approx(
        10.0 * math.log10(101.0), abs=0.02)


def test_f3db_bad_inputs():
    freq, h = first_order(14e6)
    with pytest.raises(MeasureError):
        f3db(freq[:10], h[:10])                              # no crossing
    with pytest.raises(MeasureError):
        f3db(freq[:1], h[:1])
    with pytest.raises(MeasureError):
        f3db(freq[::-1], h)
    bad = h.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        f3db(freq, bad)


def test_gain_and_attenuation():
    freq, h = first_order(14e6, gain=2.0)
    assert gain_db_at(freq, h, 14e6) == pytest.approx(20.0 * math.log10(2.0 / math.sqrt(2.0)), abs=0.01)
    assert gain_db_at(freq, h, 140e6) == pytest.approx(
        20.0 * math.log10(2.0) - 10.0 * math.log10(101.0), abs=0.01)
    assert attenuation_db(freq, h, 140e6) == pytest.approx(10.0 * math.log10(101.0), abs=0.01)
    with pytest.raises(MeasureError):
        gain_db_at(freq, h, 2e9)
    with pytest.raises(MeasureError):
        attenuation_db(freq, h, 5e4)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(freq, dc_gain=1000.0, pole_low=1e4, pole_high=10e6):
    return dc_gain / ((1.0 + 1j * freq / pole_low) * (1.0 + 1j * freq / pole_high))


def two_pole_margin(dc_gain=1000.0, pole_low=1e4, pole_high=10e6):
    a = 1.0 / (pole_low * pole_high) ** 2
    b = 1.0 / pole_low ** 2 + 1.0 / pole_high ** 2
    c = 1.0 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4.0 * a * c)) / (2.0 * a))
    return 180.0 - math.degrees(math.atan(crossover / pole_low)
                                + math.atan(crossover / pole_high))


def test_middlebrook_recovers_loop():
    freq = np.logspace(3, 9, 61)
    loop = two_pole(freq)
    source = 50.0 + 2e-9j * freq                # inductive source
    load = 1.0 / (1e-3 + 1j * 2.0 * np.pi * freq * 1e-12)
    tv = loop * (1.0 + source / load) + source / load
    ti = loop * (1.0 + load / source) + load / source
    assert not np.allclose(tv, loop, rtol=1e-3)
    np.testing.assert_allclose(middlebrook(tv, ti), loop, rtol=1e-9)
    np.testing.assert_allclose(middlebrook(ti, tv), loop, rtol=1e-9)
    with pytest.raises(MeasureError):
        middlebrook(tv, ti[:-1])


def test_phase_margin_two_pole():
    freq = np.logspace(2, 9, 701)
    expected = two_pole_margin()
    assert 40.0 < expected < 70.0
    assert phase_margin(freq, two_pole(freq)) == pytest.approx(expected, abs=0.5)
    closer = two_pole_margin(pole_high=3e6)
    assert phase_margin(freq, two_pole(freq, pole_high=3e6)) == pytest.approx(closer, abs=0.5)


def test_phase_margin_bad_inputs():
    freq = np.logspace(2, 9, 701)
    loop = two_pole(freq)
    with pytest.raises(MeasureError, match="no loop gain"):
        phase_margin(freq, loop * 1e-4)
    with pytest.raises(MeasureError):
        phase_margin(freq, -loop)                           # sign error
    with pytest.raises(MeasureError):
        phase_margin(freq[:200], loop[:200])                # never below 1
    with pytest.raises(MeasureError):
        phase_margin(freq[::-1], loop)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settle_first_order():
    tau, step, tolerance = 20e-9, 0.4, 1e-3
    t = warped_time(400e-9, 4001)
    y = np.where(t < 50e-9, 0.0, step * (1.0 - np.exp(-(t - 50e-9) / tau)))
    expected = tau * math.log(step / tolerance)
    assert settle_time(t, y, step, tolerance, 50e-9) == pytest.approx(expected, rel=0.01)
    assert settle_time(t, step - y, 0.0, tolerance, 50e-9) == pytest.approx(expected, rel=0.01)
    assert settle_time(t, y, step, tolerance, 300e-9) == 0.0
    with pytest.raises(MeasureError):
        settle_time(t, y, step, 1e-9, 50e-9)                # still outside at the end
    with pytest.raises(MeasureError):
        settle_time(t, y, step, tolerance, 500e-9)


def test_settle_interpolates_band_entry():
    t = [0.0, 1.0, 2.0, 3.0]
    assert settle_time(t, [1.0, 0.0, 0.0, 0.0], 0.0, 0.25, 0.0) == pytest.approx(0.75)
    assert settle_time(t, [1.0, 0.0, 0.0, 0.0], 0.0, 0.25, 0.5) == pytest.approx(0.25)


def test_settle_ngspice_case():
    data = read_wrdata(CASES / "rc_tran.txt", ["v(out)"])
    settle = settle_time(data["time"], data["v(out)"], 1.0, 0.01, 0.0)
    assert settle == pytest.approx(RC_TAU * math.log(100.0), rel=0.01)


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

def test_nearest_code_both_orders():
    codes = [0, 1, 2, 3]
    rising = [1.0, 2.0, 3.0, 4.0]
    assert nearest_code(codes, rising, 2.4) == 1
    assert nearest_code(codes, rising, 2.6) == 2
    assert nearest_code(codes, rising[::-1], 2.4) == 2
    assert nearest_code(codes[::-1], rising, 2.4) == 2
    assert nearest_code(codes, rising, 2.5) == 1              # tie, lower code
    assert nearest_code(codes[::-1], rising, 2.5) == 1


def test_nearest_code_bad_inputs():
    with pytest.raises(MeasureError):
        nearest_code([0, 1], [1.0], 1.0)
    with pytest.raises(MeasureError):
        nearest_code([], [], 1.0)
    with pytest.raises(MeasureError):
        nearest_code([0, 1], [1.0, np.nan], 1.0)
    with pytest.raises(MeasureError):
        nearest_code([0, 1], [1.0, 2.0], np.inf)


def test_worst_both_orders():
    values = [3.0, 1.0, 2.0]
    assert worst(values, limit_min=0.0) == 1.0
    assert worst(values[::-1], limit_min=0.0) == 1.0
    assert worst(values, limit_max=5.0) == 3.0
    assert worst(values[::-1], limit_max=5.0) == 3.0
    assert worst([2.0, 9.0], limit_min=0.0, limit_max=10.0) == 9.0
    assert worst([9.0, 2.0], limit_min=0.0, limit_max=10.0) == 9.0
    assert worst([1.5, 8.0], limit_min=0.0, limit_max=10.0) == 1.5
    assert worst([8.0, 1.5], limit_min=0.0, limit_max=10.0) == 1.5
    assert worst([45.0, 62.0], limit_min=60.0) == 45.0        # failing value wins


def test_worst_bad_inputs():
    with pytest.raises(MeasureError):
        worst([1.0, 2.0])
    with pytest.raises(MeasureError):
        worst([], limit_min=0.0)
    with pytest.raises(MeasureError):
        worst([1.0, np.nan], limit_min=0.0)
    with pytest.raises(MeasureError):
        worst([1.0], limit_min=2.0, limit_max=1.0)


def test_window_mean_known_average():
    t = np.linspace(0.0, 2e-6, 2001)
    current = 1e-3 + 2e-4 * np.sin(2 * math.pi * 3e6 * t)
    assert window_mean(t, current, 0.0, 1e-6) == pytest.approx(1e-3, rel=1e-4)
    ramp = t * 1e3
    assert window_mean(t, ramp, 0.5e-6, 1.5e-6) == pytest.approx(1e-3, rel=1e-9)
    assert window_mean(t, -ramp, 0.5e-6, 1.5e-6) == pytest.approx(-1e-3, rel=1e-9)


def test_window_mean_uneven_steps():
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    assert window_mean(t, 3.0 * t, 0.0, 1.0) == pytest.approx(1.5)
    assert window_mean(t, 3.0 * t, 0.2, 0.6) == pytest.approx(1.2)


def test_window_mean_bad_inputs():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.6, 0.4)
    with pytest.raises(MeasureError):
        window_mean(t, t, -0.1, 0.5)
    with pytest.raises(MeasureError):
        window_mean(t, t, 0.5, 1.5)
    with pytest.raises(MeasureError):
        window_mean(t, t[:-1], 0.1, 0.5)
    with pytest.raises(MeasureError):
        window_mean(t[::-1], t, 0.1, 0.5)


# ------------------------------------------------------------------------------
# Large-signal linearity
# ------------------------------------------------------------------------------

def cubic_two_tone(amplitude, c, f1=2e6, f2=2.5e6):
    """y = x - c x^3 driven by two equal tones; whole periods of 0.5 MHz over 2 us."""
    t = np.linspace(0.0, 2e-6, 40001)
    x = amplitude * (np.sin(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
    return t, x - c * x ** 3


@pytest.mark.parametrize("amplitude", [0.01, 0.03])
def test_intercept_of_a_cubic_is_its_textbook_value(amplitude):
    c = 0.1
    t, y = cubic_two_tone(amplitude, c)
    fundamental = measure.tone_amplitude(t, y, 2e6, 0.0, 2e-6)
    im3 = measure.tone_amplitude(t, y, 1.5e6, 0.0, 2e-6)
    # IM3 = 3/4 c A^3 against A: the intercept is sqrt(4 / (3 c)) = 3.651
    assert measure.intercept_amplitude(amplitude, fundamental, im3) == pytest.approx(math.sqrt(4 / (3 * c)), rel=0.01)


def test_intercept_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.intercept_amplitude(0.1, 0.1, 0.2)
    for args in [(0.0, 1.0, 0.01), (0.1, -1.0, 0.01), (0.1, 1.0, 0.0), (float("nan"), 1.0, 0.01)]:
        with pytest.raises(measure.MeasureError):
            measure.intercept_amplitude(*args)


def test_compression_point_of_a_known_law():
    # gain 1 / (1 + (A / A0)^2) is 1 dB down where A = A0 sqrt(10^0.05 - 1) = 0.3493 A0
    a0 = 2.0
    a_in = np.geomspace(0.05, 2.0, 25)
    gains = 1.0 / (1.0 + (a_in / a0) ** 2)
    assert measure.compression_point(a_in, gains, 1.0) == pytest.approx(0.3493 * a0, rel=0.01)
    # 3 dB down where 1 + (A / A0)^2 = 10^0.15, at A = 0.6423 A0
    assert measure.compression_point(a_in, gains, 1.0, drop_db=3.0) == pytest.approx(0.6423 * a0, rel=0.01)
    assert measure.compression_point(a_in, 2 * gains, 2.0) == pytest.approx(0.3493 * a0, rel=0.01)


def test_compression_point_refuses_bad_input():
    a_in = np.array([0.1, 0.2, 0.4, 0.8])
    gains = np.array([1.0, 0.99, 0.9, 0.7])
    assert 0.4 < measure.compression_point(a_in, gains, 1.0) < 0.8        # 0.915 dB down at 0.4
    with pytest.raises(measure.MeasureError):
        measure.compression_point(a_in[::-1], gains[::-1], 1.0)           # falling amplitudes
    with pytest.raises(measure.MeasureError):
        measure.compression_point(a_in, np.array([1.0, 0.99, 0.98, 0.97]), 1.0)   # never 1 dB down
    with pytest.raises(measure.MeasureError):
        measure.compression_point(a_in, gains, 1.2)                      # already down at the start
    with pytest.raises(measure.MeasureError):
        measure.compression_point(a_in, gains[:3], 1.0)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(a_in, np.array([1.0, 0.0, 0.9, 0.7]), 1.0)
