# ================================================================================================
# sar.py -- trim search: affine settling, majority decision, successive approximation
# ================================================================================================
"""The calibration search as the sequencer runs it, with the integrators' settling taken through the
one-period map of each integrator.

Over one period an integrator obeys V' = s V + b (s ~ 1 - 1/41), so after N periods at one code
V_N = V* + s^N (V_0 - V*) with V* = b / (1 - s). Two one-period runs from two starting voltages give
s and b. The trim raises V_A - V_B by one step a code; HALF lowers it by half a step during the
search, so that the search rounds instead of stopping below the trip point. HALF raising it instead
would leave the code 0.5 to 1.5 steps below the null.
"""

import dataclasses
import math

BITS = 6
WAIT = 256          # periods between setting a trial bit and the first strobe
VOTES = 3           # strobes a bit; the majority decides


class SearchError(ValueError):
    """Inputs that can't give a code."""


@dataclasses.dataclass(frozen=True)
class Map:
    """One period of an integrator: V' = slope V + offset."""

    slope: float
    offset: float

    @classmethod
    def from_runs(cls, start_a, end_a, start_b, end_b):
        """The map through two one-period runs."""
        values = (start_a, end_a, start_b, end_b)
        if not all(math.isfinite(value) for value in values):
            raise SearchError("a one-period run gave no finite voltage")
        if start_a == start_b:
            raise SearchError("two runs from one start give no slope")
        slope = (end_a - end_b) / (start_a - start_b)
        if not 0 < slope < 1:
            raise SearchError(f"slope {slope:.6f} of the one-period map is not that of a settling integrator")
        return cls(slope, end_a - slope * start_a)

    @classmethod
    def from_slope(cls, slope, start, end):
        """The map through one one-period run, its slope known from two others at another code: the
        trim moves charge, not capacitance, so every code has the slope of code 32."""
        if not all(math.isfinite(value) for value in (slope, start, end)):
            raise SearchError("a one-period run gave no finite voltage")
        if not 0 < slope < 1:
            raise SearchError(f"slope {slope:.6f} of the one-period map is not that of a settling integrator")
        return cls(slope, end - slope * start)

    @property
    def steady(self):
        return self.offset / (1 - self.slope)

    def after(self, start, periods):
        if periods < 0:
            raise SearchError("periods can't be negative")
        return self.steady + self.slope ** periods * (start - self.steady)


def decision(level, vdd):
    """The comparator output read as 'A above B'; a level off both rails is no decision."""
    if not math.isfinite(level) or not math.isfinite(vdd) or vdd <= 0:
        raise SearchError(f"comparator output {level} against a {vdd} V supply")
    if 0.2 * vdd < level < 0.8 * vdd:
        raise SearchError(f"comparator output {level:.3f} V is on neither rail")
    return level > vdd / 2


def majority(votes):
    """True when most of an odd number of decisions are True."""
    votes = list(votes)
    if len(votes) % 2 == 0 or not votes:
        raise SearchError(f"{len(votes)} decisions have no majority")
    if not all(isinstance(vote, bool) for vote in votes):
        raise SearchError("a decision is not a plain yes or no")
    return sum(votes) * 2 > len(votes)


class Search:
    """One pair's successive approximation, a bit at a time: trial is the code to try next, decide()
    takes the strobes' decisions 'A above B' at that code."""

    def __init__(self, bits=BITS):
        if bits < 1:
            raise SearchError("at least one bit")
        self.code, self.bit, self.trace = 0, bits - 1, []

    @property
    def done(self):
        return self.bit < 0

    @property
    def trial(self):
        if self.done:
            raise SearchError("the search has ended")
        return self.code | 1 << self.bit

    def decide(self, votes, v_a=math.nan, v_b=math.nan):
        """Keep the trial bit when the majority says A is not above B, since a larger code raises A
        against B. v_a and v_b are kept in the trace."""
        trial = self.trial
        kept = not majority(votes)
        if kept:
            self.code = trial
        self.trace.append((trial, v_a, v_b, kept))
        self.bit -= 1
        return kept


def search(maps_at, decide, start, bits=BITS, wait=WAIT):
    """Successive approximation from the top bit.

    maps_at(code) -> (Map of A, Map of B) with HALF applied; decide(v_a, v_b) -> list of decisions
    'A above B' (the comparator's strobes); start = (v_a, v_b) before the search. A bit is kept when the
    majority says A is not above B, since a larger code raises A against B. Returns (code, trace), where
    trace holds (trial, v_a, v_b, kept) for each bit."""
    pair, state = Search(bits), tuple(start)
    while not pair.done:
        map_a, map_b = maps_at(pair.trial)
        state = (map_a.after(state[0], wait), map_b.after(state[1], wait))
        pair.decide(decide(*state), *state)
    return pair.code, pair.trace


# ------------------------------------------------------------------------------------------------
# Decisions from maps
# ------------------------------------------------------------------------------------------------

def interpolate(values, code):
    """A value at code, straight between the two nearest codes mapped either side of it (values:
    {code: value}); a mapped code gives its own value."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values.values()):
        raise SearchError("at least two finite mapped codes are needed")
    if code in values:
        return values[code]
    below = [c for c in values if c < code]
    above = [c for c in values if c > code]
    if not below or not above:
        raise SearchError(f"code {code} lies outside the mapped codes {sorted(values)}")
    low, high = max(below), min(above)
    return values[low] + (values[high] - values[low]) * (code - low) / (high - low)


def map_decision(difference, margin):
    """The comparator's decision 'A above B' where the predicted V_A - V_B clears the margin either
    way; None where only the comparator can tell."""
    if not math.isfinite(difference) or not math.isfinite(margin) or margin <= 0:
        raise SearchError(f"no decision from {difference} against a margin of {margin}")
    if difference >= margin:
        return True
    if difference <= -margin:
        return False
    return None


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

def steady_offset(map_a, map_b):
    """V_A - V_B at steady state."""
    return map_a.steady - map_b.steady


def pair_offsets(maps, pairs):
    """Steady V_A - V_B of each pair (a, b) of integrator indices into maps."""
    return [steady_offset(maps[a], maps[b]) for a, b in pairs]


def worst(values):
    """The largest magnitude; every value must be finite."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise SearchError("no finite values to take the worst of")
    return max(abs(value) for value in values)


def release_shift(released, muted):
    """What releasing MUTE moves in each pair's difference at one code: released - muted, pair by pair."""
    released, muted = list(released), list(muted)
    if not released or len(released) != len(muted):
        raise SearchError("released and muted differences must be given for the same pairs")
    if not all(math.isfinite(value) for value in released + muted):
        raise SearchError("a pair difference is not finite")
    return [r - m for r, m in zip(released, muted)]


def reach(differences, zero=32, bits=BITS):
    """Step and span of a trim from its steady pair differences at codes 0, zero and the top:
    step = (d(top) - d(0)) / top, the mean over the whole range, since one step is not much larger
    than the error of a steady state; span = the smaller of d(top) - d(zero) and d(zero) - d(0).
    Both are signed so that a trim that moves the wrong way shows as negative."""
    top = (1 << bits) - 1
    needed = (0, zero, top)
    missing = [code for code in needed if code not in differences]
    if missing:
        raise SearchError(f"no pair difference at code {', '.join(map(str, missing))}")
    if not all(math.isfinite(differences[code]) for code in needed):
        raise SearchError("a pair difference is not finite")
    step = (differences[top] - differences[0]) / top
    span = min(differences[top] - differences[zero], differences[zero] - differences[0])
    return step, span
