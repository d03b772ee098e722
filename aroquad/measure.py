# ================================================================================================
# measure.py -- four-run 1f response, 2f leak and phase of the channel
# ================================================================================================
"""The channel is run four times from one operating point, with the 1f and 2f terms of the light
in every sign pair: A (+1f +2f), B (-1f +2f), C (+1f -2f), D (-1f -2f).

    1f response = (A - B + C - D) / 4        2f leak = (A + B - C - D) / 4

Offsets, even powers of either term and the logarithm's 1f x 2f product cancel exactly in both.
Demodulator k samples at t_k, a quarter period after demodulator k-1, so with the 1f at the
amplifier output a sin(w t + phi):  I = V0 - V180 = 2 a sin(w t0 + phi),  Q = V90 - V270 = 2 a cos(w t0 + phi),
and phi = atan2(I, Q) - w t0.
"""

import math
import re

RUNS = ("A", "B", "C", "D")
SIGNS = {"A": (+1, +1), "B": (-1, +1), "C": (+1, -1), "D": (-1, -1)}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:at\s*=.*)?$")


class MeasureError(ValueError):
    """A run's output that can't give the figure: missing, garbled or inconsistent."""


# ------------------------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------------------------

def read_values(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasureError(f"value of {', '.join(bad)} is not finite")
    return values


# ------------------------------------------------------------------------------------------------
# Four runs
# ------------------------------------------------------------------------------------------------

def combine(runs):
    """runs: {'A': (I, Q), ...} in volts. Returns ((I1, Q1), (I2, Q2), (I0, Q0)): the 1f response, the
    2f leak and the offset, each as the change of I and Q that the stimulus made."""
    if set(runs) != set(RUNS):
        raise MeasureError(f"four runs A B C D are needed, got {', '.join(sorted(runs)) or 'none'}")
    for name, pair in runs.items():
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise MeasureError(f"run {name} has no finite I and Q")
    parts = []
    for weights in ({"A": 1, "B": -1, "C": 1, "D": -1}, {"A": 1, "B": 1, "C": -1, "D": -1}, {"A": 1, "B": 1, "C": 1, "D": 1}):
        parts.append(tuple(sum(weights[name] * runs[name][axis] for name in RUNS) / 4 for axis in (0, 1)))
    return tuple(parts)


def rejection_db(first, leak, m1, m2):
    """2f rejection: the 1f vector per unit of 1f modulation against the worse of the I and Q leaks per
    unit of 2f modulation."""
    if m1 <= 0 or m2 <= 0:
        raise MeasureError("modulation depths must be positive")
    response = math.hypot(*first) / m1
    worst = max(abs(leak[0]), abs(leak[1])) / m2
    if response <= 0:
        raise MeasureError("no 1f response")
    if worst <= 0:
        raise MeasureError("a leak of exactly zero is no measurement")
    return 20 * math.log10(response / worst)


def wrap_deg(angle):
    """An angle in degrees, brought into (-180, 180]."""
    wrapped = math.fmod(angle + 180.0, 360.0)
    wrapped = wrapped + 360.0 if wrapped <= 0 else wrapped
    return wrapped - 180.0


def phase_deg(i, q, t0, frequency):
    """Phase of the 1f at the sampler input from one I, Q pair: atan2(I, Q) less w t0."""
    if i == 0 and q == 0:
        raise MeasureError("I and Q are both zero")
    return wrap_deg(math.degrees(math.atan2(i, q)) - 360.0 * frequency * t0)


def phase_ab_deg(runs, t0, frequency):
    """Phase of the 1f from (A - B) / 2, the two runs with the 2f at the same sign: the offset and the
    2f leak cancel, the log's 1f x 2f product stays."""
    for name in ("A", "B"):
        pair = runs.get(name)
        if pair is None or len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise MeasureError(f"run {name} has no finite I and Q")
    i = (runs["A"][0] - runs["B"][0]) / 2
    q = (runs["A"][1] - runs["B"][1]) / 2
    return phase_deg(i, q, t0, frequency)


def phase_error_deg(measured, predicted):
    return abs(wrap_deg(measured - predicted))


def largest_magnitude(values):
    """The largest absolute value of a set of readings (a worst leakage, say)."""
    values = list(values)
    if not values:
        raise MeasureError("no readings")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a reading is not finite")
    return max(abs(value) for value in values)
