# ------------------------------------------------------------------------------
# test_model.py -- section fit, parameter table and model runs
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
from model import Follower, ModelError, Section  # noqa: E402

# ngspice's "ac dec 40 100k 100meg" grid
GRID = np.logspace(5, 8, 121)

BUTTERWORTH_Q = (1.0 / (2.0 * math.cos(math.pi / 8)), 1.0 / (2.0 * math.cos(3 * math.pi / 8)))
PLAIN = Follower(pole=5e9, gain=1.0)


def cascade(freq, sections, follower):
    response = model.pole_response(freq, follower)
    for each in sections:
        response = response * model.biquad_response(freq, each)
    return response


def analytic_f3db(sections, follower):
    """Half-power frequency of a cascade by bisection on its magnitude."""
    def level(f):
        return abs(cascade([f], sections, follower)[0])
    reference = level(1.0)
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if level(middle) > reference / math.sqrt(2.0) else (low, middle)
    return low


def rows(range_name, code, first, second, follower=PLAIN):
    return [("bq1", range_name, code, first), ("bq2", range_name, code, second), ("follower", range_name, code, follower)]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("icarus"))


def write_params(folder, table_rows, name="params.txt"):
    path = folder / name
    path.write_text(model.params_text(table_rows))
    return path


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("section", [Section(14e6, 0.541, 0.93), Section(3.5e6, 1.307, 1.02),
                                     Section(14.7e6, 1.309, 0.998), Section(3.26e6, 0.567, 1.1)])
def test_fit_recovers_section(section):
    fitted = model.fit_biquad(GRID, model.biquad_response(GRID, section))
    assert fitted.f0 == pytest.approx(section.f0, rel=0.005)
    assert fitted.q == pytest.approx(section.q, rel=0.005)
    assert fitted.gain == pytest.approx(section.gain, rel=0.005)


def test_fit_keeps_pole_frequency_and_q_apart():
    # a low-Q fast section and a high-Q slow one, fitted in both orders
    fast = Section(14e6, 0.541, 1.0)
    slow = Section(3.5e6, 1.307, 1.0)
    for first, second in ((fast, slow), (slow, fast)):
        fits = [model.fit_biquad(GRID, model.biquad_response(GRID, each)) for each in (first, second)]
        assert [round(each.f0 / 1e6, 2) for each in fits] == [first.f0 / 1e6, second.f0 / 1e6]
        assert [round(each.q, 3) for each in fits] == [first.q, second.q]


def test_fit_tolerates_far_parasitic_pole():
    section = Section(14e6, 1.307, 1.0)
    response = model.biquad_response(GRID, section) / (1.0 + 1j * GRID / 2e9)
    fitted = model.fit_biquad(GRID, response)
    assert fitted.f0 == pytest.approx(section.f0, rel=0.005)
    assert fitted.q == pytest.approx(section.q, rel=0.01)


def test_fit_rejects_bad_input():
    good = model.biquad_response(GRID, Section(14e6, 0.541, 1.0))
    with pytest.raises(measure.MeasureError):
        model.fit_biquad(GRID[:5], good[:5])
    with pytest.raises(measure.MeasureError):
        model.fit_biquad(GRID, np.where(GRID > 1e7, np.nan, good))
    with pytest.raises(measure.MeasureError):
        model.fit_biquad(GRID[::-1], good)
    with pytest.raises(measure.MeasureError):
        model.fit_biquad(GRID, np.zeros_like(good))


@pytest.mark.parametrize("follower", [Follower(40e6, 0.985), Follower(134e6, 0.983)])
def test_fit_pole_recovers_follower(follower):
    fitted = model.fit_pole(GRID, model.pole_response(GRID, follower))
    assert fitted.pole == pytest.approx(follower.pole, rel=0.005)
    assert fitted.gain == pytest.approx(follower.gain, rel=0.005)


def test_fit_pole_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        model.fit_pole(GRID[-3:], np.ones(3))
    with pytest.raises(measure.MeasureError):
        model.fit_pole(GRID, np.full(GRID.size, np.nan))
    with pytest.raises(measure.MeasureError):
        model.fit_pole(GRID, model.pole_response(GRID, Follower(50e6, 1.0)) * (1.0 + 2j * GRID / 50e6))


# ------------------------------------------------------------------------------
# Parameter table
# ------------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    first, second = Section(13.8e6, 0.536, 1.01), Section(14.7e6, 1.309, 0.997)
    follower = Follower(70.5e6, 0.986)
    path = write_params(tmp_path, rows("wide", 8, first, second, follower))
    table = model.read_params(path)
    assert table[("bq1", "wide", 8)] == first
    assert table[("bq2", "wide", 8)] == second
    assert table[("follower", "wide", 8)] == follower


@pytest.mark.parametrize("text", ["", "# only a comment\n", "bq1 wide 8 14e6 0.54\n", "bq1 wide 8 14e6 0.54 x\n",
                                  "bq3 wide 8 14e6 0.54 1\n", "bq1 middle 8 14e6 0.54 1\n",
                                  "follower wide 8 0.98\n"])
def test_params_garbled(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(ModelError):
        model.read_params(path)


def test_params_missing(tmp_path):
    with pytest.raises(ModelError):
        model.read_params(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def test_butterworth_corner(image, tmp_path):
    sections = [Section(14e6, BUTTERWORTH_Q[0], 1.0), Section(14e6, BUTTERWORTH_Q[1], 1.0)]
    params = write_params(tmp_path, rows("wide", 8, *sections))
    freq, response = model.impulse_response(model.simulate(image, params, "impulse", "wide", 8))
    assert measure.f3db(freq, response) == pytest.approx(14e6, rel=0.005)
    for f in (1e6, 7e6, 14e6, 28e6):
        index = np.argmin(np.abs(freq - f))
        expected = abs(cascade([freq[index]], sections, PLAIN)[0])
        assert abs(response[index]) == pytest.approx(expected, rel=0.005)


def test_pins_select_their_rows(image, tmp_path):
    # unequal sections and gains, wide and narrow rows of one code, read in both orders
    wide = [Section(10e6, 0.6, 0.9), Section(20e6, 1.2, 1.1)]
    narrow = [Section(2.5e6, 1.3, 1.05), Section(5e6, 0.55, 0.95)]
    wide_follower, narrow_follower = Follower(40e6, 0.97), Follower(130e6, 0.8)
    params = write_params(tmp_path, rows("wide", 3, *wide, wide_follower) + rows("narrow", 3, *narrow, narrow_follower))
    for range_name, sections, follower in (("narrow", narrow, narrow_follower), ("wide", wide, wide_follower)):
        freq, response = model.impulse_response(model.simulate(image, params, "impulse", range_name, 3))
        assert measure.f3db(freq, response) == pytest.approx(analytic_f3db(sections, follower), rel=0.005)
        gain = follower.gain * sections[0].gain * sections[1].gain
        assert abs(response[0]) == pytest.approx(gain, rel=0.005)


def test_swapped_pole_frequency_and_q_fail(image, tmp_path):
    # Q in the pole frequency's column and the other way round
    path = tmp_path / "params.txt"
    path.write_text("bq1 wide 8 0.541 14e6 1\nbq2 wide 8 1.307 14e6 1\nfollower wide 8 5e9 1\n")
    with pytest.raises(ModelError):
        model.simulate(image, path, "impulse", "wide", 8)


def test_missing_row_fails(image, tmp_path):
    params = write_params(tmp_path, rows("wide", 8, Section(14e6, 0.541, 1.0), Section(14e6, 1.307, 1.0)))
    with pytest.raises(ModelError):
        model.simulate(image, params, "impulse", "wide", 9)
    with pytest.raises(ModelError):
        model.simulate(image, params, "impulse", "narrow", 8)


def test_missing_and_garbled_file_fail(image, tmp_path):
    with pytest.raises(ModelError):
        model.simulate(image, tmp_path / "absent.txt", "impulse", "wide", 8)
    path = tmp_path / "garbled.txt"
    path.write_text("bq1 wide 8 14e6 0.541\nbq2 wide 8 14e6 1.307 1\nfollower wide 8 5e9 1\n")
    with pytest.raises(ModelError):
        model.simulate(image, path, "impulse", "wide", 8)


def test_step_response_of_butterworth(image, tmp_path):
    # fourth-order Butterworth: 10.8 % overshoot
    sections = [Section(14e6, BUTTERWORTH_Q[0], 1.0), Section(14e6, BUTTERWORTH_Q[1], 1.0)]
    params = write_params(tmp_path, rows("wide", 0, *sections))
    samples = model.simulate(image, params, "step", "wide", 0, samples=20000)
    overshoot, settle = model.step_settling(samples)
    assert samples[-1] == pytest.approx(1.0, rel=1e-4)
    assert overshoot == pytest.approx(0.108, abs=0.003)
    assert 50e-9 < settle < 300e-9


def test_group_delay_of_model(image, tmp_path):
    # DC group delay is 1/(q w0) a section and 1/wp for the pole; the model adds a step a stage
    sections = [Section(14e6, BUTTERWORTH_Q[0], 1.0), Section(7e6, BUTTERWORTH_Q[1], 1.0)]
    follower = Follower(60e6, 0.98)
    params = write_params(tmp_path, rows("wide", 5, *sections, follower))
    freq, response = model.impulse_response(model.simulate(image, params, "impulse", "wide", 5))
    delay = measure.group_delay(freq, response)
    expected = (sum(1.0 / (each.q * 2.0 * math.pi * each.f0) for each in sections)
                + 1.0 / (2.0 * math.pi * follower.pole) + 2 * model.STEP_S)
    assert delay[np.argmin(np.abs(freq - 100e3))] == pytest.approx(expected, rel=0.005)


# ------------------------------------------------------------------------------
# Measurements of a run
# ------------------------------------------------------------------------------

def test_step_settling_known_answer():
    tau = 20e-9
    time = model.STEP_S * np.arange(20000)
    overshoot, settle = model.step_settling(1.0 - np.exp(-time / tau))
    assert overshoot == 0.0
    assert settle == pytest.approx(tau * math.log(100.0), rel=0.01)


def test_impulse_response_must_decay():
    samples = np.exp(-model.STEP_S * np.arange(1000) / 1e-6)
    with pytest.raises(measure.MeasureError):
        model.impulse_response(samples)


def test_truncated_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("# step_s 1.000000e-10\n0.0\n0.1\n")
    with pytest.raises(ModelError):
        model.read_samples(path, 2)
    path.write_text("# step_s 1.000000e-10\n0.0\n0.1\n# end\n")
    assert model.read_samples(path, 2) == pytest.approx([0.0, 0.1])
    with pytest.raises(ModelError):
        model.read_samples(path, 3)
