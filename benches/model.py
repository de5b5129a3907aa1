# ------------------------------------------------------------------------------
# model.py -- section fits and runs of the SystemVerilog model
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in ("biquad.sv", "follower.sv", "suband_model.sv", "suband_tb.sv")]

STEP_S          = 100e-12     # the model's fixed step (suband_tb.sv)
FIT_FLOOR_DB    = -20.0       # fit band ends where a section falls this far
FIT_ITERATIONS  = 6
FOLLOWER_FIT_HZ = 50e6        # the followers' pole lies at 40 MHz or above
FFT_POINTS      = 1 << 22     # zero padding: 2.4 kHz bins at a 100 ps step
IMPULSE_SAMPLES = 60000       # 6 us, 20 time constants of the narrow range's Q 1.3 pole
RANGES          = ("wide", "narrow")
BLOCKS          = ("bq1", "bq2", "follower")


class ModelError(RuntimeError):
    """A model that cannot be built or run, or a fit that cannot be made."""


@dataclass(frozen=True)
class Section:
    f0: float                 # pole frequency, Hz
    q: float
    gain: float               # DC gain


@dataclass(frozen=True)
class Follower:
    pole: float               # Hz
    gain: float               # DC gain


# ------------------------------------------------------------------------------
# Fit of one low-pass section
# ------------------------------------------------------------------------------

def biquad_response(freq, section):
    """gain w0^2 / (s^2 + s w0/q + w0^2) at the given frequencies."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    w0 = 2.0 * math.pi * section.f0
    return section.gain * w0 * w0 / (s * s + s * w0 / section.q + w0 * w0)


def fit_biquad(freq, h):
    """Pole frequency, Q and DC gain of a low-pass section from its AC response.

    H (s^2 + a1 s + a0) = b0 is solved by least squares over the band where the
    section is within FIT_FLOOR_DB of its low-frequency gain, and refined with
    weights 1/|D| from the previous pass (Sanathanan-Koerner).
    """
    freq = measure._increasing("freq", freq, minimum_points=8)
    h = measure._complex_vector("h", h, freq.size)
    if freq[0] <= 0.0:
        raise measure.MeasureError("the fit needs frequencies above 0 Hz")
    level = np.abs(h)
    if level[0] == 0.0:
        raise measure.MeasureError("the section has no gain at the lowest frequency")

    band = np.flatnonzero(20.0 * np.log10(np.maximum(level, 1e-300) / level[0]) >= FIT_FLOOR_DB)
    band = band[band == np.arange(band.size)]
    if band.size < 8:
        raise measure.MeasureError(f"only {band.size} points lie above {FIT_FLOOR_DB:g} dB")
    s = 2j * math.pi * freq[band]
    response = h[band]

    weight = np.ones(band.size)
    for _ in range(FIT_ITERATIONS):
        # unknowns b0, a1, a0: b0 - a1 s H - a0 H = s^2 H
        matrix = np.column_stack([np.ones_like(s), -s * response, -response]) * weight[:, None]
        target = s * s * response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        b0, a1, a0 = solution
        weight = 1.0 / np.abs(s * s + a1 * s + a0)

    if not (a0 > 0.0 and a1 > 0.0):
        raise measure.MeasureError(f"the fit found no stable pole pair (a1 {a1:.3g}, a0 {a0:.3g})")
    w0 = math.sqrt(a0)
    return Section(f0=w0 / (2.0 * math.pi), q=w0 / a1, gain=float(b0 / a0))


def pole_response(freq, follower):
    """gain / (1 + s/wp) at the given frequencies."""
    return follower.gain / (1.0 + 1j * np.asarray(freq, dtype=float) / follower.pole)


def fit_pole(freq, h, f_max=FOLLOWER_FIT_HZ):
    """Gain and pole of a one-pole stage: H (1 + s/wp) = gain, by least squares up to f_max."""
    freq = measure._increasing("freq", freq, minimum_points=4)
    h = measure._complex_vector("h", h, freq.size)
    band = freq <= f_max
    if np.count_nonzero(band) < 4:
        raise measure.MeasureError(f"fewer than 4 points lie below {f_max:g} Hz")
    s = 2j * math.pi * freq[band]
    matrix = np.column_stack([np.ones_like(s), -s * h[band]])
    stacked = np.vstack([matrix.real, matrix.imag])
    (gain, inverse), *_ = np.linalg.lstsq(stacked, np.concatenate([h[band].real, h[band].imag]), rcond=None)
    if not (gain > 0.0 and inverse > 0.0):
        raise measure.MeasureError(f"the fit found no stable pole (gain {gain:.3g}, 1/wp {inverse:.3g})")
    return Follower(pole=1.0 / (2.0 * math.pi * inverse), gain=float(gain))


# ------------------------------------------------------------------------------
# Parameter table
# ------------------------------------------------------------------------------

def params_text(rows):
    """Rows of (block, range, code, Section or Follower), in the model's format."""
    lines = ["# block     range   code  f0_hz            q           gain",
             "# follower  range   code  pole_hz          gain"]
    for block, range_name, code, value in rows:
        if block not in BLOCKS or range_name not in RANGES or code not in range(16):
            raise ModelError(f"bad parameter row {block} {range_name} {code}")
        if block == "follower":
            lines.append(f"{block:<11} {range_name:<7} {code:<5} {value.pole:<16.9g} {value.gain:.9g}")
        else:
            lines.append(f"{block:<11} {range_name:<7} {code:<5} {value.f0:<16.9g} {value.q:<11.7g} {value.gain:.9g}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """The table back as {(block, range, code): Section or Follower}; a bad line raises."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        expected = 5 if fields[0] == "follower" else 6
        if fields[0] not in BLOCKS or len(fields) != expected or fields[1] not in RANGES:
            raise ModelError(f"{path}:{number}: not a parameter row")
        try:
            code = int(fields[2])
            numbers = [float(field) for field in fields[3:]]
        except ValueError as error:
            raise ModelError(f"{path}:{number}: non-numeric field") from error
        key = (fields[0], fields[1], code)
        table[key] = Follower(*numbers) if fields[0] == "follower" else Section(*numbers)
    if not table:
        raise ModelError(f"{path} holds no parameter row")
    return table


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def build(folder):
    """Compile the model and its testbench into folder; returns the vvp file."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "suband_tb.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.exists():
        raise ModelError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def simulate(image, params, stimulus, range_name, code, samples=IMPULSE_SAMPLES, out=None):
    """One model run; returns the output samples, one a step from the input's step."""
    image = Path(image)
    out = Path(out) if out else image.parent / f"model_{stimulus}_{range_name}_{code:02d}.txt"
    out.unlink(missing_ok=True)
    arguments = ["vvp", "-n", image.name, f"+suband_params={Path(params).resolve()}", f"+stimulus={stimulus}",
                 f"+samples={samples}", f"+range={RANGES.index(range_name)}", f"+code={code}", f"+out={out.resolve()}"]
    done = subprocess.run(arguments, cwd=image.parent, capture_output=True, text=True, timeout=600)
    message = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or "FATAL" in message or "ERROR" in message:
        raise ModelError(f"the model run failed: {message[:400]}")
    return read_samples(out, samples)


def read_samples(path, samples):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"the model wrote no {path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("# step_s") or lines[-1] != "# end":
        raise ModelError(f"{path} is not a whole model run")
    step = float(lines[0].split()[2])
    if not math.isclose(step, STEP_S, rel_tol=1e-9):
        raise ModelError(f"{path} has a step of {step:g} s, expected {STEP_S:g} s")
    try:
        values = np.array([float(line) for line in lines[1:-1]])
    except ValueError as error:
        raise ModelError(f"{path} holds a non-numeric sample") from error
    if values.size != samples or not np.all(np.isfinite(values)):
        raise ModelError(f"{path} holds {values.size} finite samples of {samples}")
    return values


# ------------------------------------------------------------------------------
# Measurements of a model run
# ------------------------------------------------------------------------------

def impulse_response(samples, f_max=100e6, step=STEP_S, points=FFT_POINTS):
    """Frequency response from a unit-sample response, up to f_max."""
    samples = measure._real_vector("samples", samples)
    if samples.size < 16:
        raise measure.MeasureError("too few samples")
    tail = np.max(np.abs(samples[-samples.size // 10:]))
    if tail > 1e-6 * np.max(np.abs(samples)):
        raise measure.MeasureError("the impulse response has not decayed by the end of the run")
    spectrum = np.fft.rfft(samples, max(points, samples.size))
    freq = np.fft.rfftfreq(max(points, samples.size), step)
    keep = (freq > 0.0) & (freq <= f_max)
    return freq[keep], spectrum[keep]


def step_settling(samples, tolerance=0.01, step=STEP_S):
    """Overshoot (fraction of the final value) and settling time to within tolerance."""
    samples = measure._real_vector("samples", samples)
    final = samples[-1]
    if final == 0.0:
        raise measure.MeasureError("the step response ends at 0")
    time = step * np.arange(samples.size)
    overshoot = max(0.0, float(np.max(samples) / final - 1.0))
    return overshoot, measure.settle_time(time, samples, final, tolerance * abs(final), 0.0)
