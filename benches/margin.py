# ------------------------------------------------------------------------------
# margin.py -- saturation margins, gm/Id and worst-device selection
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure import _finite as _number


# ------------------------------------------------------------------------------
# Device quantities
# ------------------------------------------------------------------------------

# BSIM4 in ngspice reports vds and vdsat of a PMOS as VSD and VSDsat, so the
# same difference serves both polarities.
def saturation_margin(vds, vdsat):
    """VDS above VDSsat in volts, from the simulator's own sign convention."""
    vds = _number("vds", vds)
    vdsat = _number("vdsat", vdsat)
    if vdsat <= 0.0:
        raise MeasureError(f"vdsat is {vdsat:g} V, a saturation voltage must be positive")
    if vds < 0.0:
        raise MeasureError(f"vds is {vds:g} V, the device runs with drain and source exchanged")
    return vds - vdsat


def gm_over_id(gm, current):
    gm = _number("gm", gm)
    current = _number("id", current)
    if current <= 0.0:
        raise MeasureError(f"id is {current:g} A, the device carries no forward current")
    if gm <= 0.0:
        raise MeasureError(f"gm is {gm:g} S, not positive")
    return gm / current


def final_value(time, trace, tolerance):
    """Last value of a trace that must have stayed within tolerance over the stored window."""
    time = np.asarray(time, dtype=float)
    trace = np.asarray(trace, dtype=float)
    if time.ndim != 1 or time.size < 2 or trace.shape != time.shape:
        raise MeasureError("a settled value needs a trace of two or more points on its time scale")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(trace))):
        raise MeasureError("the trace holds a non-finite value")
    tolerance = _number("tolerance", tolerance)
    if tolerance <= 0.0:
        raise MeasureError("tolerance must be positive")
    spread = float(trace.max() - trace.min())
    if spread > tolerance:
        raise MeasureError(f"the trace moves by {spread:.4g} over {time[0]:.4g} to {time[-1]:.4g} s, "
                           f"more than {tolerance:.4g}: not settled")
    return float(trace[-1])


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

def _checked(values):
    if not values:
        raise MeasureError("nothing to choose from")
    return {key: _number(f"value of {key}", value) for key, value in values.items()}


def smallest(values):
    """Key and value of the smallest entry; the first key in order wins a tie."""
    values = _checked(values)
    key = min(values, key=lambda name: values[name])
    return key, values[key]


def largest(values):
    """Key and value of the largest entry; the first key in order wins a tie."""
    values = _checked(values)
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# ------------------------------------------------------------------------------
# Spans of positive quantities
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Span:
    least_key: object
    least: float
    greatest_key: object
    greatest: float

    @property
    def ratio(self):
        return ratio(self.greatest, self.least)


def span(values):
    """Least and greatest of positive values, each with the key that sets it."""
    values = _checked(values)
    for key, value in values.items():
        if value <= 0.0:
            raise MeasureError(f"value of {key} is {value:g}, not positive")
    least_key, least = smallest(values)
    greatest_key, greatest = largest(values)
    return Span(least_key, least, greatest_key, greatest)


def ratio(greatest, least):
    greatest = _number("greatest", greatest)
    least = _number("least", least)
    if least <= 0.0 or greatest <= 0.0:
        raise MeasureError(f"a ratio of {greatest:g} over {least:g} needs two positive values")
    if greatest < least:
        raise MeasureError(f"the greatest value {greatest:g} is below the least {least:g}")
    return greatest / least
