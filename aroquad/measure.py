# ================================================================================================
# measure.py -- three-run 1f response, 2f leak and phase of the channel
# ================================================================================================
"""The channel is run three times from one operating point: A (+1f +2f), B (-1f +2f) and C with the
2f alone at the other sign (-2f).

    1f response = (A - B) / 2        2f leak = ((A + B) / 2 - C) / 2

Offsets and even powers of the 2f cancel in both. The 1f response holds the logarithm's 1f x 2f
product, as the light with its 2f gives it; the leak holds none of it, since (A + B) / 2 cancels
every term odd in the 1f. Only terms in the 1f's square (1e-4 of the light) are left in the leak.
Demodulator k samples at t_k, a quarter period after demodulator k-1, so with the 1f at the
amplifier output a sin(w t + phi):  I = V0 - V180 = 2 a sin(w t0 + phi),  Q = V90 - V270 = 2 a cos(w t0 + phi),
and phi = atan2(I, Q) - w t0.
"""

import math
import re

RUNS = ("A", "B", "C")
SIGNS = {"A": (+1, +1), "B": (-1, +1), "C": (0, -1)}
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
# Three runs
# ------------------------------------------------------------------------------------------------

def combine(runs):
    """runs: {'A': (I, Q), 'B': ..., 'C': ...} in volts. Returns ((I1, Q1), (I2, Q2), (I0, Q0)): the 1f
    response, the 2f leak and the offset, each as the change of I and Q that the stimulus made."""
    if set(runs) != set(RUNS):
        raise MeasureError(f"three runs A B C are needed, got {', '.join(sorted(runs)) or 'none'}")
    for name, pair in runs.items():
        if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
            raise MeasureError(f"run {name} has no finite I and Q")
    a, b, c = (runs[name] for name in RUNS)
    first = tuple((a[axis] - b[axis]) / 2 for axis in (0, 1))
    both = tuple((a[axis] + b[axis]) / 2 for axis in (0, 1))
    leak = tuple((both[axis] - c[axis]) / 2 for axis in (0, 1))
    offset = tuple((both[axis] + c[axis]) / 2 for axis in (0, 1))
    return first, leak, offset


def pair_outputs(values):
    """(I, Q) = (V0 - V180, V90 - V270) from one run's readings {'v0': ..., 'v90': ..., ...}."""
    names = ("v0", "v90", "v180", "v270")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"no reading of {', '.join(missing)}")
    if not all(isinstance(values[name], (int, float)) and math.isfinite(values[name]) for name in names):
        raise MeasureError("an integrator reading is not a finite number")
    return values["v0"] - values["v180"], values["v90"] - values["v270"]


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


def _finite_list(name, values, count):
    values = list(values)
    if len(values) != count or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"{count} finite {name} are needed, got {values!r}")
    return values


def sampling_instants(falls, modulation_zero):
    """Demodulator k's sampling instant (its P1E fall) from the modulation's phase zero, s."""
    falls = _finite_list("P1E falls", falls, 4)
    if not (isinstance(modulation_zero, (int, float)) and math.isfinite(modulation_zero)):
        raise MeasureError("the modulation's phase zero is not a finite time")
    return [fall - modulation_zero for fall in falls]


def spacing_error_s(instants, frequency):
    """The largest error of the four sampling instants against quarter periods from the first, s,
    each taken modulo the period (the instants may come from different periods)."""
    instants = _finite_list("sampling instants", instants, 4)
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError("the frequency must be positive")
    degrees = [abs(wrap_deg(360.0 * frequency * (instants[k] - instants[0]) - 90.0 * k)) for k in range(4)]
    return max(degrees) / (360.0 * frequency)


def theta0_deg(t0, frequency):
    """Demodulator 0's sampling instant as a phase of the modulation, (-180, 180]."""
    if not (math.isfinite(t0) and math.isfinite(frequency) and frequency > 0):
        raise MeasureError("the sampling instant and frequency must be finite, the frequency positive")
    return wrap_deg(360.0 * frequency * t0)


def ideal_theta0_deg(phase1, phase3):
    """The alignment on the 2f's zero crossings at AOUT: (psi1 + psi3) / 4 modulo 45 deg, psi_k =
    180 - (the .ac phase of the inverting front end at k f), the lag of AOUT at k f."""
    if not (math.isfinite(phase1) and math.isfinite(phase3)):
        raise MeasureError("the .ac phases must be finite")
    lags = (wrap_deg(180.0 - phase1), wrap_deg(180.0 - phase3))
    return ((lags[0] + lags[1]) / 4) % 45.0


def settled_fraction(first, gain, iph, m1):
    """The 1f vector against its steady state through ideal samplers, 2 |H(f)| IPH m1: gain is
    |V(AOUT) / Iph| at the 1f in V/A."""
    if len(first) != 2 or not all(math.isfinite(value) for value in first):
        raise MeasureError("the 1f vector needs a finite I and Q")
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(iph) and iph > 0 and math.isfinite(m1) and m1 != 0):
        raise MeasureError("gain and photocurrent must be positive, the depth non-zero")
    return math.hypot(*first) / (2 * gain * iph * abs(m1))


def largest_magnitude(values):
    """The largest absolute value of a set of readings (a worst leakage, say)."""
    values = list(values)
    if not values:
        raise MeasureError("no readings")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a reading is not finite")
    return max(abs(value) for value in values)
