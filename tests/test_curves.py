# ------------------------------------------------------------------------------
# test_curves.py -- group delay, spectra and the typical-curve record
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import curves        # noqa: E402
import measure       # noqa: E402
import sim           # noqa: E402
from measure import MeasureError, group_delay, integrated_rms, peak, value_at  # noqa: E402

CASES = ROOT / "tests" / "cases"

RC_TAU = 1e-6                               # rc_wrdata.sp: 1 kohm, 1 nF


def log_sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def butterworth4(freq, corner):
    s = 1j * freq / corner
    h = 1.0
    for k in (1, 2):
        damping = 2.0 * math.sin((2 * k - 1) * math.pi / 8.0)
        h = h / (s * s + damping * s + 1.0)
    return h


# Delay at DC of the normalized fourth-order Butterworth: its s coefficient over omega_c.
BUTTERWORTH_4 = 2.0 * (math.sin(math.pi / 8.0) + math.sin(3.0 * math.pi / 8.0))


# ------------------------------------------------------------------------------
# Group delay
# ------------------------------------------------------------------------------

def test_group_delay_of_ngspice_rc():
    data = measure.read_wrdata(CASES / "rc_ac.txt", ["v(in)", "v(out)"])
    freq = data["frequency"]
    delay = group_delay(freq, data["v(out)"] / data["v(in)"])
    expected = RC_TAU / (1.0 + (2.0 * math.pi * freq * RC_TAU) ** 2)
    assert delay[0] == pytest.approx(RC_TAU, rel=0.01)
    corner = 1.0 / (2.0 * math.pi * RC_TAU)
    assert value_at(freq, delay, corner) == pytest.approx(RC_TAU / 2.0, rel=0.02)
    inside = freq < 10e6
    assert np.allclose(delay[inside], expected[inside], rtol=0.02, atol=0.0)


def test_group_delay_of_pure_delay_and_its_sign():
    freq = log_sweep(10e3, 100e6, 40)
    delay = 10e-9
    lagging = np.exp(-2j * math.pi * freq * delay)
    assert np.allclose(group_delay(freq, lagging), delay, rtol=1e-6, atol=0.0)
    leading = np.exp(2j * math.pi * freq * delay)
    assert np.allclose(group_delay(freq, leading), -delay, rtol=1e-6, atol=0.0)


def test_group_delay_of_butterworth():
    freq = log_sweep(10e3, 100e6, 40)
    corner = 14e6
    delay = group_delay(freq, butterworth4(freq, corner))
    assert delay[0] == pytest.approx(BUTTERWORTH_4 / (2.0 * math.pi * corner), rel=0.005)
    f_peak, largest = peak(freq, delay)
    assert 0.7 * corner < f_peak < corner
    assert largest > 1.3 * delay[0]


def test_group_delay_refuses_bad_input():
    freq = log_sweep(10e3, 100e6, 40)
    h = butterworth4(freq, 14e6)
    with pytest.raises(MeasureError):
        group_delay(freq[:2], h[:2])
    with pytest.raises(MeasureError):
        group_delay(freq[::-1], h)
    with pytest.raises(MeasureError):
        group_delay(freq, h[:-1])
    bad = h.copy()
    bad[7] = np.nan
    with pytest.raises(MeasureError):
        group_delay(freq, bad)
    bad = h.copy()
    bad[7] = 0.0
    with pytest.raises(MeasureError):
        group_delay(freq, bad)
    with pytest.raises(MeasureError):
        group_delay(freq, ["x"] * freq.size)
    # 1 us of delay turns the phase by more than pi/2 between points at 40 a decade
    with pytest.raises(MeasureError):
        group_delay(freq, np.exp(-2j * math.pi * freq * 1e-6))


# ------------------------------------------------------------------------------
# Read-out and peak
# ------------------------------------------------------------------------------

def test_value_at_interpolates_in_log_frequency():
    freq = np.array([1e5, 1e6, 1e7])
    values = np.array([10.0, 20.0, 40.0])
    assert value_at(freq, values, 1e6) == pytest.approx(20.0)
    assert value_at(freq, values, math.sqrt(1e6 * 1e7)) == pytest.approx(30.0)
    assert value_at(freq, values, 1e5) == pytest.approx(10.0)


def test_value_at_refuses_bad_input():
    freq = np.array([1e5, 1e6, 1e7])
    with pytest.raises(MeasureError):
        value_at(freq, [1.0, 2.0, 3.0], 2e7)
    with pytest.raises(MeasureError):
        value_at(freq, [1.0, 2.0, 3.0], 5e4)
    with pytest.raises(MeasureError):
        value_at(freq, [1.0, 2.0], 1e6)
    with pytest.raises(MeasureError):
        value_at(freq, [1.0, 2.0 + 1j, 3.0], 1e6)
    with pytest.raises(MeasureError):
        value_at(np.array([0.0, 1e6, 1e7]), [1.0, 2.0, 3.0], 1e6)
    with pytest.raises(MeasureError):
        value_at(freq, [1.0, float("nan"), 3.0], 1e6)


def test_peak_in_both_orders():
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    values = np.array([3.0, 9.0, 4.0, -2.0])
    assert peak(freq, values) == (1e6, 9.0)
    assert peak(freq, values[::-1]) == (1e7, 9.0)
    assert peak(freq, -values) == (1e8, 2.0)


def test_peak_refuses_bad_input():
    with pytest.raises(MeasureError):
        peak([], [])
    with pytest.raises(MeasureError):
        peak([1e6, 2e6], [1.0])
    with pytest.raises(MeasureError):
        peak([1e6, 2e6], [1.0, float("inf")])
    with pytest.raises(MeasureError):
        peak([2e6, 1e6], [1.0, 2.0])


# ------------------------------------------------------------------------------
# Integrated noise
# ------------------------------------------------------------------------------

def test_integrated_rms_of_white_noise():
    freq = log_sweep(1e3, 1e8, 20)
    density = np.full(freq.size, 10e-9)
    assert integrated_rms(freq, density, 1e3, 1e6 + 1e3) == pytest.approx(10e-6, rel=1e-9)
    # band edges off the grid
    assert integrated_rms(freq, density, 2e3, 4.0e6 + 2e3) == pytest.approx(20e-6, rel=1e-9)


def test_integrated_rms_of_flicker_noise():
    freq = log_sweep(1e3, 1e7, 200)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(1e7 / 1e3))
    assert integrated_rms(freq, density, 1e3, 1e7) == pytest.approx(expected, rel=2e-3)


def test_integrated_rms_of_ngspice_rc():
    data = measure.read_wrdata(CASES / "rc_ac.txt", ["v(in)", "v(out)"])
    freq = data["frequency"]
    # 4kTR of 1 kohm at 27 C shaped by the RC, as ngspice's .noise gives it
    white = math.sqrt(4.0 * 1.380649e-23 * 300.15 * 1e3)
    density = white * np.abs(data["v(out)"] / data["v(in)"])
    corner = 1.0 / (2.0 * math.pi * RC_TAU)
    expected = white * math.sqrt(corner * (math.atan(14e6 / corner) - math.atan(10e3 / corner)))
    assert integrated_rms(freq, density, 10e3, 14e6) == pytest.approx(expected, rel=0.01)


def test_integrated_rms_refuses_bad_input():
    freq = log_sweep(1e3, 1e8, 20)
    density = np.full(freq.size, 10e-9)
    with pytest.raises(MeasureError):
        integrated_rms(freq, density, 1e6, 1e3)
    with pytest.raises(MeasureError):
        integrated_rms(freq, density, 500.0, 1e6)
    with pytest.raises(MeasureError):
        integrated_rms(freq, density, 1e3, 2e8)
    with pytest.raises(MeasureError):
        integrated_rms(freq, density[:-1], 1e3, 1e6)
    negative = density.copy()
    negative[4] = -1e-9
    with pytest.raises(MeasureError):
        integrated_rms(freq, negative, 1e3, 1e6)
    with pytest.raises(MeasureError):
        integrated_rms(freq, density, "low", 1e6)


# ------------------------------------------------------------------------------
# Figures and record
# ------------------------------------------------------------------------------

def test_response_figures_of_butterworth():
    freq = log_sweep(10e3, 100e6, 40)
    figures = curves.response_figures(freq, 0.9 * butterworth4(freq, 14e6))
    assert figures["f3db_mhz"] == pytest.approx(14.0, rel=0.005)
    assert figures["gain_db"] == pytest.approx(20.0 * math.log10(0.9), abs=0.01)
    assert figures["atten28_db"] == pytest.approx(10.0 * math.log10(1.0 + 2.0 ** 8), abs=0.05)
    assert figures["delay_ns"] == pytest.approx(1e9 * BUTTERWORTH_4 / (2.0 * math.pi * 14e6), rel=0.005)


def test_noise_figures_read_density_and_totals():
    freq = log_sweep(10e3, 100e6, 20)
    density = np.where(freq < 5e6, 80e-9, 40e-9)
    figures = curves.noise_figures(freq, density)
    assert figures["density_1mhz"] == pytest.approx(80.0)
    assert figures["density_10mhz"] == pytest.approx(40.0)
    low = 80e-9 ** 2 * (5e6 - 10e3)
    high = 40e-9 ** 2 * (14e6 - 5e6)
    assert figures["total_uv"] == pytest.approx(1e6 * math.sqrt(low + high), rel=0.02)


def fake_runs(monkeypatch, failing_corner, density=80e-9):
    freq = log_sweep(10e3, 100e6, 40)

    def run_trim(corner):
        if corner == failing_corner:
            raise sim.SimError(f"ngspice failed on trim_{corner}: timestep too small")
        table = {code: 10e6 * 1.04 ** code for code in sim.CODES}
        return measure.nearest_code(list(table), list(table.values()), sim.TARGET_HZ), table

    def run_ac(corner, code):
        return {"wide": (freq, butterworth4(freq, 14e6)), "narrow": (freq, butterworth4(freq, 3.5e6))}

    def run_noise(corner, code):
        return freq, np.full(freq.size, density)

    def run_hd3(corner, code, mvpp):
        return 0.99 * mvpp, -40.0 + 40.0 * math.log10(mvpp / 200.0)

    for name, work in (("run_trim", run_trim), ("run_ac", run_ac), ("run_noise", run_noise),
                       ("run_hd3", run_hd3)):
        monkeypatch.setattr(curves, name, work)
    monkeypatch.setattr(sim, "netlist_files", lambda: [])


def test_failed_run_goes_into_record_and_exit_code(monkeypatch, tmp_path):
    fake_runs(monkeypatch, "ss", density=120e-9)
    out = tmp_path / "curves.md"
    assert curves.main(["--out", str(out)]) == 1
    text = out.read_text()
    assert "limit of 400 uVrms at tt (449 uVrms), ff (449 uVrms)" in text
    assert "trim_ss: ngspice failed on trim_ss: timestep too small" in text
    assert "ss curves: not run, the trim search failed" in text
    assert "| ss | ss, res high, cap high | -40 | 1.62 | fail |" in text
    for name, *_ in curves.PLOTS:
        assert (tmp_path / name).stat().st_size > 0


def test_clean_run_exits_zero(monkeypatch, tmp_path):
    fake_runs(monkeypatch, None)
    out = tmp_path / "curves.md"
    assert curves.main(["--out", str(out)]) == 0
    text = out.read_text()
    assert "No run failed." in text
    assert "limit of 400 uVrms" not in text
    assert "fail |" not in text
    for name, *_ in curves.PLOTS:
        assert (tmp_path / name).stat().st_size < 60_000


def test_missing_netlists_fail(monkeypatch, tmp_path):
    def missing():
        raise sim.SimError("netlists missing, run make netlist")
    monkeypatch.setattr(sim, "netlist_files", missing)
    assert curves.main(["--out", str(tmp_path / "curves.md")]) == 1
    assert not (tmp_path / "curves.md").exists()
