# ------------------------------------------------------------------------------
# drift.py -- trim step, drift ratios and worst-die corner bounds
# ------------------------------------------------------------------------------

import math

from measure import MeasureError

LOWEST_CODE  = 0
HIGHEST_CODE = 15


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number) or number <= 0.0:
        raise MeasureError(f"{name} is {number!r}, it must be positive and finite")
    return number


def local_step(table, code):
    """Larger relative step of the corner from code to either neighbour that exists."""
    if code not in table:
        raise MeasureError(f"code {code} is not in the table")
    centre = _positive(f"corner of code {code}", table[code])
    steps = []
    for neighbour in (code - 1, code + 1):
        if neighbour < LOWEST_CODE or neighbour > HIGHEST_CODE:
            continue
        if neighbour not in table:
            raise MeasureError(f"code {neighbour}, a neighbour of {code}, is not in the table")
        steps.append(abs(_positive(f"corner of code {neighbour}", table[neighbour]) / centre - 1.0))
    if not steps:
        raise MeasureError(f"code {code} has no neighbour in {LOWEST_CODE}..{HIGHEST_CODE}")
    return max(steps)


def ratios(values, reference):
    """Every value over the reference."""
    reference = _positive("reference", reference)
    if not values:
        raise MeasureError("no drift point")
    return {key: _positive(f"value at {key}", value) / reference for key, value in values.items()}


def die_bounds(target, step, drift, trimmed=None):
    """Lowest and highest corner of a die trimmed to within half a step of target.

    A die whose code range ends short of target keeps its own trimmed corner,
    so that corner widens the bounds where it lies outside the half step.
    """
    target = _positive("target", target)
    try:
        step = float(step)
    except (TypeError, ValueError) as error:
        raise MeasureError("step is not a number") from error
    if not math.isfinite(step) or step < 0.0 or step >= 2.0:
        raise MeasureError(f"step {step!r} is outside 0 to 2")
    if not drift:
        raise MeasureError("no drift ratio")
    factors = [_positive(f"drift ratio at {key}", value) for key, value in drift.items()]
    low, high = target * (1.0 - step / 2.0), target * (1.0 + step / 2.0)
    if trimmed is not None:
        trimmed = _positive("trimmed corner", trimmed)
        low, high = min(low, trimmed), max(high, trimmed)
    return low * min(factors), high * max(factors)


def resistor_excess(drift, resistance, reference_resistance):
    """Point and relative drift left over once the corner's 1/R share is taken out, largest first.

    The corner follows 1/R, so the resistor alone moves it by R(27 C) / R(point).
    """
    reference_resistance = _positive("reference resistance", reference_resistance)
    if not drift:
        raise MeasureError("no drift ratio")
    excess = {}
    for key, value in drift.items():
        if key not in resistance:
            raise MeasureError(f"no resistance at {key}")
        explained = reference_resistance / _positive(f"resistance at {key}", resistance[key])
        excess[key] = _positive(f"drift ratio at {key}", value) / explained - 1.0
    key = max(excess, key=lambda name: abs(excess[name]))
    return key, excess[key]
