# ================================================================================================
# calib.py -- power-up calibration through the model: trim, settling, noisy comparator
# ================================================================================================
"""The sequencer's search (sar.search) run on the model of one demodulator pair.

    member m at code c      V*_m(c), HALF clear; V*_m(c) + h_m with HALF
    one period              V' = s_m V + (1 - s_m) (V*_m(c) +- x / 2)      x: the pair's own offset
    pair difference         D(c) = V*_A(c) - V*_B(c), taken as linear between whole codes
    comparator              'A above B' when V_A - V_B + n > trip, n ~ N(0, sigma) a strobe; trip is the
                            rising trip point after a low decision and the falling one after a high
    offset seen             x + offset, offset = -(rising + falling) / 2
    null code               c* with D(c*) + x + offset = 0, held to 0 .. 63

The levels V* come from the bank's maps at the ends of the segments between the major carries
(from_carries: 0, 15, 16, 31, 32, 47, 48 and 63, linear within each segment), from single-bit runs
(from_levels: the bits' shifts added) or from the trim's construction and one measured step
(linear); the slopes s are those at one code, since the array loads Cs alike at every code.
The search starts as the sequencer's does: both members at one level (the preset ties them to
AOUT), N_START periods at code 32 without HALF, then, for the second pair, the first pair's whole
search at code 32 with HALF. The 1.75 periods of strobes after each wait, which only settle the
pair further, and the comparator's charge drawn from the integrators are left out.
"""

import dataclasses
import math

import numpy as np

from . import sar

ZERO_CODE = 32
TOP = (1 << sar.BITS) - 1
N_START = 100          # periods of the sequencer's start wait, muted, code 32, no HALF


class CalibrationError(ValueError):
    """Parameters or results that can't give a calibration figure."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise CalibrationError(f"{name} = {value!r} is not finite")
    return number


# ------------------------------------------------------------------------------------------------
# Trim of one pair
# ------------------------------------------------------------------------------------------------
# Segments between the major carries: within each, bits 5 and 4 hold and bits 3..0 count, so the
# pair difference is linear there as far as the low units add; the carries 15/16, 31/32 and 47/48
# change the high bits and carry the DAC's worst steps.
SEGMENTS = ((0, 15), (16, 31), (32, 47), (48, 63))
MAPPED = tuple(code for segment in SEGMENTS for code in segment)
CARRIES = tuple(high for _, high in SEGMENTS[:-1])


def _pair(name, values):
    try:
        values = tuple(values)
    except TypeError:
        raise CalibrationError(f"{name}: {values!r} is not a pair of numbers") from None
    if len(values) != 2:
        raise CalibrationError(f"{name}: a pair has two members")
    return tuple(_finite(name, value) for value in values)


@dataclasses.dataclass(frozen=True)
class Trim:
    """Steady levels of the A and B members at every code (HALF clear), the shift HALF adds to each,
    and their one-period slopes."""

    slopes: tuple          # (s_A, s_B)
    levels: tuple          # ((V*_A, V*_B) at code 0), ..., code 63
    half: tuple            # (h_A, h_B)

    def __post_init__(self):
        slopes = _pair("slope", self.slopes)
        if not all(0 < value < 1 for value in slopes):
            raise CalibrationError(f"slopes {slopes} are not those of settling integrators")
        levels = tuple(self.levels)
        if len(levels) != TOP + 1:
            raise CalibrationError(f"levels at all {TOP + 1} codes are needed, got {len(levels)}")
        object.__setattr__(self, "slopes", slopes)
        object.__setattr__(self, "levels", tuple(_pair("level", level) for level in levels))
        object.__setattr__(self, "half", _pair("half shift", self.half))
        differences = [self.difference(code) for code in range(TOP + 1)]
        if not all(high > low for low, high in zip(differences, differences[1:])):
            raise CalibrationError("the pair difference does not rise with every code: the search has no single null")

    @classmethod
    def from_levels(cls, levels, slopes):
        """From steady levels {(code, half): (V*_A, V*_B)} at code 0, at each single bit and at code 32
        with HALF, the bits' shifts added (superposition)."""
        needed = [(0, False)] + [(1 << bit, False) for bit in range(sar.BITS)] + [(ZERO_CODE, True)]
        missing = [key for key in needed if key not in levels]
        if missing:
            raise CalibrationError("no steady levels at " + ", ".join(f"code {code}{' HALF' if half else ''}"
                                                                      for code, half in missing))
        levels = {key: _pair("level", levels[key]) for key in needed}
        base = levels[(0, False)]
        weights = [tuple(levels[(1 << bit, False)][m] - base[m] for m in range(2)) for bit in range(sar.BITS)]
        table = [tuple(base[m] + sum(weights[bit][m] for bit in range(sar.BITS) if code >> bit & 1) for m in range(2))
                 for code in range(TOP + 1)]
        half = tuple(levels[(ZERO_CODE, True)][m] - table[ZERO_CODE][m] for m in range(2))
        return cls(tuple(slopes), tuple(table), half)

    @classmethod
    def linear(cls, slopes, centre, step):
        """The trim as drawn: every code step toggles one more unit on A and one fewer on B, HALF one
        more on B, so each member moves by half a step a code and B by half a step with HALF.
        centre: (V*_A, V*_B) at code 32 without HALF."""
        step = _finite("trim step", step)
        if step <= 0:
            raise CalibrationError(f"trim step {step:g} V: the trim does not raise the pair difference")
        unit = step / 2
        level_a, level_b = _pair("level", centre)
        table = tuple((level_a + (code - ZERO_CODE) * unit, level_b - (code - ZERO_CODE) * unit)
                      for code in range(TOP + 1))
        return cls(tuple(slopes), table, (0.0, unit))

    @classmethod
    def from_carries(cls, levels, slopes):
        """From steady levels {code: (V*_A, V*_B)} at the ends of the segments between the major
        carries (codes 0, 15, 16, 31, 32, 47, 48, 63), each member linear within each segment. A
        carry's step is then the mapped one; a step within a segment is the segment's mean. HALF
        is taken as drawn: one unit more on B, half the mean step within the segments."""
        missing = [code for code in MAPPED if code not in levels]
        if missing:
            raise CalibrationError("no steady levels at code " + ", ".join(map(str, missing)))
        ends = {code: _pair("level", levels[code]) for code in MAPPED}
        table = []
        for low, high in SEGMENTS:
            for code in range(low, high + 1):
                x = (code - low) / (high - low)
                table.append(tuple(ends[low][m] + x * (ends[high][m] - ends[low][m]) for m in range(2)))
        inside = [((ends[high][0] - ends[high][1]) - (ends[low][0] - ends[low][1])) / (high - low)
                  for low, high in SEGMENTS]
        return cls(tuple(slopes), tuple(table), (0.0, sum(inside) / len(inside) / 2))

    def steady(self, code, half=False):
        if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code <= TOP:
            raise CalibrationError(f"code {code!r} is not a {sar.BITS}-bit code")
        levels = self.levels[code]
        if half:
            return tuple(level + shift for level, shift in zip(levels, self.half))
        return levels

    def difference(self, code, half=False):
        level_a, level_b = self.steady(code, half)
        return level_a - level_b

    @property
    def step(self):
        """The mean step of the pair difference a code over the whole range."""
        return (self.difference(TOP) - self.difference(0)) / TOP

    def carry_steps(self):
        """{code: D(code) - D(code - 1)} at the major carries (16, 32, 48), in mean steps: 1 for an
        ideal DAC, 1 + DNL otherwise."""
        return {high + 1: (self.difference(high + 1) - self.difference(high)) / self.step for high in CARRIES}

    def maps(self, code, half, offset):
        """One-period maps of A and B at a code, with the pair's own offset split between them."""
        level_a, level_b = self.steady(code, half)
        return (sar.Map(self.slopes[0], (1 - self.slopes[0]) * (level_a + offset / 2)),
                sar.Map(self.slopes[1], (1 - self.slopes[1]) * (level_b - offset / 2)))

    def null_code(self, seen):
        """The code, as a fraction between whole codes, at which D(c) + seen = 0; 0 or 63 beyond the range."""
        seen = _finite("offset seen", seen)
        differences = [self.difference(code) + seen for code in range(TOP + 1)]
        if differences[0] >= 0:
            return 0.0
        if differences[-1] <= 0:
            return float(TOP)
        for code in range(TOP):
            low, high = differences[code], differences[code + 1]
            if low <= 0 <= high:
                return code + (-low) / (high - low)
        raise CalibrationError("no null code found")            # unreachable with a rising D

    def residual(self, code, seen):
        """D(code) + seen at the end of the search, HALF cleared."""
        return self.difference(code) + _finite("offset seen", seen)


# ------------------------------------------------------------------------------------------------
# Bank maps into trims
# ------------------------------------------------------------------------------------------------

def steady_level(start, end, slope):
    """V* of a one-period run from start to end, through an integrator of a known slope:
    V* = (end - slope start) / (1 - slope)."""
    start, end, slope = _finite("start", start), _finite("end", end), _finite("slope", slope)
    if not 0 < slope < 1:
        raise CalibrationError(f"slope {slope:g} is not that of a settling integrator")
    return (end - slope * start) / (1 - slope)


def trims_from_maps(runs, pairs, reference=ZERO_CODE):
    """Trims of each pair from one-period runs of the bank at the mapped codes.

    runs: {code: [[(start, end), ...] of integrator k]} with two runs (two starts) at reference, from
    which each integrator's slope comes; every code's level comes from its first run, taken through
    that slope. pairs: {'i': (k_A, k_B), ...}."""
    missing = [code for code in (reference, *MAPPED) if code not in runs]
    if missing:
        raise CalibrationError("no bank runs at code " + ", ".join(map(str, sorted(set(missing)))))
    members = sorted({k for pair in pairs.values() for k in pair})
    slopes = {}
    for k in members:
        try:
            (start_a, end_a), (start_b, end_b) = runs[reference][k]
            slopes[k] = sar.Map.from_runs(start_a, end_a, start_b, end_b).slope
        except (ValueError, TypeError, IndexError) as error:
            raise CalibrationError(f"integrator {k} at code {reference}: {error}") from None
    levels = {}
    for code in MAPPED:
        for k in members:
            try:
                start, end = runs[code][k][0]
            except (TypeError, IndexError, ValueError):
                raise CalibrationError(f"no run of integrator {k} at code {code}") from None
            levels[(code, k)] = steady_level(start, end, slopes[k])
    return {name: Trim.from_carries({code: (levels[(code, a)], levels[(code, b)]) for code in MAPPED},
                                    (slopes[a], slopes[b]))
            for name, (a, b) in pairs.items()}


# ------------------------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Comparator:
    """Trip points of the input difference INP - INN (V) on a rising and a falling ramp, and the
    input-referred rms noise of one decision."""

    rising: float
    falling: float
    noise: float

    def __post_init__(self):
        for name in ("rising", "falling", "noise"):
            object.__setattr__(self, name, _finite(name, getattr(self, name)))
        if self.noise < 0:
            raise CalibrationError("comparator noise can't be negative")

    @classmethod
    def from_ramp(cls, decided_up, decided_down, step, noise):
        """Trip points from a slow ramp of the input difference, one strobe a step: decided_up is the
        difference at the first strobe that decided high on the rising ramp (the one a step below
        decided low), so the trip lies half a step below it; decided_down, the first low strobe on the
        falling ramp, half a step above."""
        step = _finite("ramp step", step)
        if step <= 0:
            raise CalibrationError(f"ramp step {step:g} V is not positive")
        return cls(_finite("rising decision", decided_up) - step / 2,
                   _finite("falling decision", decided_down) + step / 2, noise)

    @property
    def offset(self):
        """Added to the input difference: the comparator decides on INP - INN + offset."""
        return -(self.rising + self.falling) / 2

    @property
    def hysteresis(self):
        return self.rising - self.falling

    def decide(self, difference, last, draw):
        """'INP above INN' for one strobe; last is the decision held from the strobe before, draw a
        standard normal sample."""
        trip = self.falling if last else self.rising
        return bool(difference + self.noise * _finite("noise sample", draw) > trip)


# ------------------------------------------------------------------------------------------------
# One calibration
# ------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Outcome:
    pair: str
    offset: float          # the pair's own offset x, V
    seed: int
    code: int
    null: float            # c*
    residual: float        # D(code) + x + comparator offset, V

    @property
    def error(self):
        """|code - c*| in codes."""
        return abs(self.code - self.null)


def calibrate(trim, comparator, offset, rng, before=0, wait=sar.WAIT):
    """One pair's search as the sequencer runs it. before: periods at code 32 with HALF between the
    start wait and this search (the other pair's search)."""
    offset = _finite("pair offset", offset)
    if before < 0:
        raise CalibrationError("periods can't be negative")
    common = sum(trim.steady(ZERO_CODE)) / 2
    map_a, map_b = trim.maps(ZERO_CODE, False, offset)
    state = (map_a.after(common, N_START), map_b.after(common, N_START))
    map_a, map_b = trim.maps(ZERO_CODE, True, offset)
    state = (map_a.after(state[0], before), map_b.after(state[1], before))
    held = [False]

    def decide(v_a, v_b):
        votes = []
        for _ in range(sar.VOTES):
            held[0] = comparator.decide(v_a - v_b, held[0], rng.standard_normal())
            votes.append(held[0])
        return votes

    code, _ = sar.search(lambda code: trim.maps(code, True, offset), decide, state, wait=wait)
    return code


def sweep(trims, comparator, offsets, seeds, seed_base=1):
    """Every pair at every offset, in LSB of the pair's own mean step, with every noise seed;
    trims = {'i': Trim, 'q': Trim}, the first searched first. Each run draws from a generator seeded
    with (seed_base, pair, offset, seed)."""
    offsets = [_finite("offset", value) for value in offsets]
    if not offsets or not trims or seeds < 1:
        raise CalibrationError("nothing to sweep")
    outcomes = []
    for pair_index, (pair, trim) in enumerate(trims.items()):
        before = pair_index * sar.BITS * sar.WAIT
        step = trim.step
        for offset_index, lsb in enumerate(offsets):
            offset = lsb * step
            seen = offset + comparator.offset
            null = trim.null_code(seen)
            for seed in range(seeds):
                rng = np.random.default_rng([seed_base, pair_index, offset_index, seed])
                code = calibrate(trim, comparator, offset, rng, before)
                outcomes.append(Outcome(pair, offset, seed, code, null, trim.residual(code, seen)))
    return outcomes


def worst(outcomes, key):
    """The outcome with the largest key; the first of equals."""
    outcomes = list(outcomes)
    if not outcomes:
        raise CalibrationError("no calibration runs")
    values = [key(outcome) for outcome in outcomes]
    if not all(math.isfinite(value) for value in values):
        raise CalibrationError("a calibration figure is not finite")
    return outcomes[int(np.argmax(values))]


def in_range(outcome):
    """The null lies inside the trim range, so the residual can be nulled."""
    return 0 < outcome.null < TOP


@dataclasses.dataclass(frozen=True)
class Figures:
    code_error: float          # largest |code - c*|, codes
    nearest_error: int         # largest |code - nearest code to c*|
    residual: float            # largest |D(code) + seen| inside the range, in the pair's own mean steps
    worst_code: Outcome
    worst_residual: Outcome


def figures(outcomes, trims):
    """The sweep's worst cases: of |code - c*| over every run, of the code against the whole code
    nearest c*, and of the residual over the runs whose null lies inside the range."""
    outcomes = list(outcomes)
    unknown = {outcome.pair for outcome in outcomes} - set(trims)
    if unknown:
        raise CalibrationError(f"no trim of pair {', '.join(sorted(unknown))}")
    worst_code = worst(outcomes, lambda outcome: outcome.error)
    worst_nearest = worst(outcomes, lambda outcome: abs(outcome.code - math.floor(outcome.null + 0.5)))
    inside = [outcome for outcome in outcomes if in_range(outcome)]
    worst_residual = worst(inside, lambda outcome: abs(outcome.residual) / trims[outcome.pair].step)
    return Figures(worst_code.error, abs(worst_nearest.code - math.floor(worst_nearest.null + 0.5)),
                   abs(worst_residual.residual) / trims[worst_residual.pair].step, worst_code, worst_residual)


def carry_dnl(trims):
    """The largest |step - 1| at the major carries of any pair, in the pair's own mean steps."""
    steps = [size for trim in trims.values() for size in trim.carry_steps().values()]
    if not steps:
        raise CalibrationError("no trims")
    return max(abs(size - 1) for size in steps)


def smallest_step(trims):
    """The smallest of the pairs' mean steps, V: the LSB in which the comparator's noise counts most."""
    steps = [trim.step for trim in trims.values()]
    if not steps:
        raise CalibrationError("no trims")
    return min(steps)


def settling_periods(trims):
    """The slowest member's time constant, 1 / (1 - s), in periods."""
    slopes = [slope for trim in trims.values() for slope in trim.slopes]
    if not slopes:
        raise CalibrationError("no trims")
    return max(1 / (1 - slope) for slope in slopes)


# ------------------------------------------------------------------------------------------------
# Comparator noise estimate
# ------------------------------------------------------------------------------------------------

def noise_band(window, calibration):
    """Frequency band of one decision's noise: from 1 / (calibration length), below which noise is a
    constant offset over the whole search, to 1 / (2 window), the noise bandwidth of an integration
    over the window."""
    window, calibration = _finite("integration window", window), _finite("calibration length", calibration)
    if window <= 0 or calibration <= 0:
        raise CalibrationError("integration window and calibration length must be positive")
    low, high = 1 / calibration, 1 / (2 * window)
    if high <= low:
        raise CalibrationError(f"integration window {window:g} s is not shorter than the calibration")
    return low, high
