# ================================================================================================
# test_calib.py -- calibration search on a model pair with a known null
# ================================================================================================
import math

import numpy as np
import pytest

from aroquad import calib, sar

STEP = 1e-3          # change of V_A - V_B a code
SLOPE = 40 / 41      # one-period slope of an ideal integrator


def levels(step=STEP, weights=None):
    """Steady (V_A, V_B) of a balanced trim: D(c) = (c - 32) step, less half a step with HALF.
    weights: units of bit i, 2^i by default."""
    weights = weights or [1 << bit for bit in range(sar.BITS)]

    def at(code, half):
        units = sum(weights[bit] for bit in range(sar.BITS) if code >> bit & 1) - 32
        difference = units * step - (step / 2 if half else 0)
        return (0.5 + difference / 2, 0.5 - difference / 2)

    found = {(code, False): at(code, False) for code in (0, 1, 2, 4, 8, 16, 32)}
    found[(32, True)] = at(32, True)
    return found


def trim(step=STEP, weights=None):
    return calib.Trim.from_levels(levels(step, weights), (SLOPE, SLOPE))


QUIET = calib.Comparator(0.0, 0.0, 0.0)


def search(pair, comparator, offset, seed=1, wait=sar.WAIT):
    return calib.calibrate(pair, comparator, offset, np.random.default_rng(seed), wait=wait)


# ------------------------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------------------------

def test_trim_levels_give_the_step_and_half_shift():
    pair = trim()
    assert pair.step == pytest.approx(1e-3)
    assert pair.difference(32) == pytest.approx(0.0, abs=1e-12)
    assert pair.difference(63) == pytest.approx(31e-3)
    assert pair.difference(32) - pair.difference(32, True) == pytest.approx(0.5e-3)


def test_null_code_is_a_fraction_between_codes():
    pair = trim()
    assert pair.null_code(5.2e-3) == pytest.approx(26.8)
    assert pair.null_code(-5.2e-3) == pytest.approx(37.2)
    assert trim(step=2e-3).null_code(5.2e-3) == pytest.approx(29.4)


def test_null_code_held_to_the_range():
    pair = trim()
    assert pair.null_code(40e-3) == 0.0
    assert pair.null_code(-40e-3) == 63.0


def test_null_code_follows_a_heavy_bit():
    # bit 3 is 8.6 units instead of 8: D(8) = -23.4 units, D(7) = -25
    pair = trim(weights=[1, 2, 4, 8.6, 16, 32])
    assert pair.difference(8) == pytest.approx(-23.4e-3)
    assert pair.difference(7) == pytest.approx(-25e-3)
    assert pair.null_code(24e-3) == pytest.approx(7.625)


def test_linear_trim_as_drawn():
    pair = calib.Trim.linear((SLOPE, SLOPE), (0.5012, 0.4990), 1.1e-3)
    assert pair.step == pytest.approx(1.1e-3)
    assert pair.difference(32) == pytest.approx(2.2e-3)
    assert pair.difference(33) - pair.difference(32) == pytest.approx(1.1e-3)
    assert pair.difference(32) - pair.difference(32, True) == pytest.approx(0.55e-3)
    level_a, level_b = pair.steady(40)
    assert level_a == pytest.approx(0.5012 + 8 * 0.55e-3) and level_b == pytest.approx(0.4990 - 8 * 0.55e-3)
    assert pair.null_code(0.0) == pytest.approx(30.0)


@pytest.mark.parametrize("step", [0.0, -1e-3, float("nan"), None])
def test_linear_trim_refuses_a_step_that_does_not_raise(step):
    with pytest.raises(calib.CalibrationError):
        calib.Trim.linear((SLOPE, SLOPE), (0.5, 0.5), step)


def test_trim_that_falls_with_the_code_is_refused():
    swapped = {key: (b, a) for key, (a, b) in levels().items()}
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_levels(swapped, (SLOPE, SLOPE))


def test_trim_that_is_not_monotonic_is_refused():
    with pytest.raises(calib.CalibrationError):
        trim(weights=[1, 2, 4, 8, 16, 28])          # 31 units below bit 5 against 28: D(31) > D(32)


@pytest.mark.parametrize("drop", [(0, False), (4, False), (32, True)])
def test_missing_level_is_refused(drop):
    found = levels()
    del found[drop]
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_levels(found, (SLOPE, SLOPE))


@pytest.mark.parametrize("slopes", [(SLOPE, 1.0), (0.0, SLOPE), (SLOPE,), (SLOPE, float("nan"))])
def test_garbled_slopes_are_refused(slopes):
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_levels(levels(), slopes)


def test_garbled_level_is_refused():
    found = levels()
    found[(8, False)] = (float("nan"), 0.5)
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_levels(found, (SLOPE, SLOPE))
    found[(8, False)] = ("0.5 V", 0.5)
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_levels(found, (SLOPE, SLOPE))


# ------------------------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------------------------

def test_comparator_offset_from_trip_points():
    # trips at +1 mV rising and -0.5 mV falling: it sees INP - INN - 0.25 mV, with 1.5 mV of hysteresis
    comparator = calib.Comparator(1e-3, -0.5e-3, 0.0)
    assert comparator.offset == pytest.approx(-0.25e-3)
    assert comparator.hysteresis == pytest.approx(1.5e-3)


def test_comparator_trip_depends_on_the_last_decision():
    comparator = calib.Comparator(1e-3, -1e-3, 0.0)
    assert comparator.decide(0.5e-3, False, 0.0) is False
    assert comparator.decide(0.5e-3, True, 0.0) is True
    assert comparator.decide(-0.5e-3, True, 0.0) is True
    assert comparator.decide(-1.5e-3, True, 0.0) is False


def test_comparator_noise_scales_the_draw():
    comparator = calib.Comparator(0.0, 0.0, 1e-3)
    assert comparator.decide(-0.5e-3, False, 0.6) is True
    assert comparator.decide(-0.5e-3, False, 0.4) is False
    assert comparator.decide(+0.5e-3, False, -0.6) is False


@pytest.mark.parametrize("values", [(0, 0, -1e-6), (float("nan"), 0, 0), (0, None, 0)])
def test_garbled_comparator_is_refused(values):
    with pytest.raises(calib.CalibrationError):
        calib.Comparator(*values)


# ------------------------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(5.2e-3, 27), (-5.2e-3, 37), (0.0, 32), (0.49e-3, 32), (0.51e-3, 31),
                                          (-31.3e-3, 63), (31.7e-3, 0), (40e-3, 0), (-40e-3, 63)])
def test_quiet_search_ends_at_the_nearest_code(offset, code):
    assert search(trim(), QUIET, offset) == code


def test_search_uses_the_step():
    assert search(trim(step=2e-3), QUIET, 5.2e-3) == 29


def test_comparator_offset_moves_the_code_its_own_way():
    # trips at -3.3 mV: the comparator sees D + 3.3 mV, nulled at code 28.7
    comparator = calib.Comparator(-3.3e-3, -3.3e-3, 0.0)
    assert search(trim(), comparator, 0.0) == 29
    assert search(trim(), calib.Comparator(3.3e-3, 3.3e-3, 0.0), 0.0) == 35


def test_search_waits_for_the_integrators():
    assert search(trim(), QUIET, -20e-3) == 52
    assert search(trim(), QUIET, -20e-3, wait=2) != 52


def test_noise_seeds_repeat():
    noisy = calib.Comparator(0.0, 0.0, 0.4e-3)
    codes = [search(trim(), noisy, 0.5e-3, seed) for seed in range(20)]
    assert codes == [search(trim(), noisy, 0.5e-3, seed) for seed in range(20)]
    assert set(codes) == {31, 32}


def test_quiet_sweep_is_within_half_a_code():
    outcomes = calib.sweep({"i": trim(), "q": trim(step=0.8e-3)}, QUIET, [-33.05, -5.13, 0.0, 7.61, 32.99], 2)
    assert len(outcomes) == 2 * 5 * 2
    assert max(outcome.error for outcome in outcomes) <= 0.5 + 1e-9
    assert all(outcome.code == round(outcome.null) for outcome in outcomes)
    inside = [outcome for outcome in outcomes if calib.in_range(outcome)]
    assert len(inside) == 2 * 3 * 2
    steps = {"i": 1e-3, "q": 0.8e-3}
    assert max(abs(outcome.residual) / steps[outcome.pair] for outcome in inside) <= 0.5 + 1e-9


def test_sweep_refuses_nothing_to_do():
    with pytest.raises(calib.CalibrationError):
        calib.sweep({"i": trim()}, QUIET, [], 2)
    with pytest.raises(calib.CalibrationError):
        calib.sweep({"i": trim()}, QUIET, [1.0], 0)
    with pytest.raises(calib.CalibrationError):
        calib.sweep({"i": trim()}, QUIET, [float("nan")], 1)


# ------------------------------------------------------------------------------------------------
# Worst case and noise band
# ------------------------------------------------------------------------------------------------

def outcome(code, null, residual=0.0):
    return calib.Outcome("i", 0.0, 0, code, null, residual)


def test_worst_in_either_order():
    small, large = outcome(30, 30.3), outcome(30, 31.2)
    assert calib.worst([small, large], lambda item: item.error) is large
    assert calib.worst([large, small], lambda item: item.error) is large
    assert large.error == pytest.approx(1.2)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(calib.CalibrationError):
        calib.worst([], lambda item: item.error)
    with pytest.raises(calib.CalibrationError):
        calib.worst([outcome(30, 30.0, math.nan)], lambda item: item.residual)


def test_noise_band_of_a_window():
    low, high = calib.noise_band(15e-9, 32e-3)
    assert low == pytest.approx(31.25)
    assert high == pytest.approx(33.33e6, rel=1e-3)


@pytest.mark.parametrize("window, length", [(0, 32e-3), (-1e-9, 32e-3), (15e-9, 0), (1.0, 32e-3), ("15 ns", 1)])
def test_noise_band_refuses_garbled_times(window, length):
    with pytest.raises(calib.CalibrationError):
        calib.noise_band(window, length)


# ------------------------------------------------------------------------------------------------
# Trim from maps at the major carries
# ------------------------------------------------------------------------------------------------

def dac(code, weights=None, step=STEP):
    """D(c) of a DAC whose bit i weighs weights[i] steps (2^i when drawn), zero at code 32."""
    weights = weights or [1 << bit for bit in range(sar.BITS)]
    return (sum(weights[bit] for bit in range(sar.BITS) if code >> bit & 1) - 32) * step


def members(difference):
    """Unequal shares of a pair difference on A and B, so that each member is checked on its own."""
    return (0.49 + 0.6 * difference, 0.49 - 0.4 * difference)


def carry_levels(weights=None, codes=calib.MAPPED):
    return {code: members(dac(code, weights)) for code in codes}


def test_carry_map_of_a_drawn_dac_is_the_dac():
    pair = calib.Trim.from_carries(carry_levels(), (SLOPE, SLOPE))
    for code in range(64):
        assert pair.steady(code) == pytest.approx(members(dac(code)), abs=1e-12)
    assert pair.step == pytest.approx(STEP)
    assert pair.carry_steps() == pytest.approx({16: 1.0, 32: 1.0, 48: 1.0})
    assert pair.difference(32) - pair.difference(32, True) == pytest.approx(STEP / 2)


@pytest.mark.parametrize("error", [-0.3, 0.3])
def test_a_carry_error_of_bit_4_shows_at_16_and_48(error):
    # bit 4 weighs 16 + error steps: D(16) - D(15) = 1 + error at 16 and at 48, 1 - error at 32
    weights = [1, 2, 4, 8, 16 + error, 32]
    pair = calib.Trim.from_carries(carry_levels(weights), (SLOPE, SLOPE))
    mean = (63 + error) / 63
    assert pair.step == pytest.approx(mean * STEP)
    steps = pair.carry_steps()
    assert steps[16] == pytest.approx((1 + error) / mean)
    assert steps[48] == pytest.approx((1 + error) / mean)
    assert steps[32] == pytest.approx((1 - error) / mean)
    assert calib.carry_dnl({"i": pair}) == pytest.approx(max(abs((1 + error) / mean - 1), abs((1 - error) / mean - 1)))
    # bits 0 to 3 as drawn: every code of every segment is the DAC's
    for code in range(64):
        assert pair.difference(code) == pytest.approx(dac(code, weights), abs=1e-12)


def test_a_carry_error_of_bit_5_shows_at_32_only():
    weights = [1, 2, 4, 8, 16, 32.45]
    pair = calib.Trim.from_carries(carry_levels(weights), (SLOPE, SLOPE))
    mean = 63.45 / 63
    assert pair.carry_steps() == pytest.approx({16: 1 / mean, 32: 1.45 / mean, 48: 1 / mean})
    # D(31) = -1, D(32) = +0.45 steps: D = +0.25 steps lies 1.25 / 1.45 of the way
    assert pair.null_code(-0.25 * STEP) == pytest.approx(31 + 1.25 / 1.45)


def test_within_a_segment_the_map_takes_the_segment_mean():
    # bit 2 heavy by 0.4 steps: inside a segment the map is the line through its ends, not the DAC
    weights = [1, 2, 4.4, 8, 16, 32]
    pair = calib.Trim.from_carries(carry_levels(weights), (SLOPE, SLOPE))
    assert pair.difference(20) == pytest.approx(dac(16, weights) + 4 / 15 * (dac(31, weights) - dac(16, weights)))
    assert pair.difference(20) != pytest.approx(dac(20, weights), abs=0.1 * STEP)
    for code in calib.MAPPED:
        assert pair.difference(code) == pytest.approx(dac(code, weights), abs=1e-12)
    # HALF: half the mean step inside the segments, (15 + 0.4) / 15 steps
    assert pair.difference(32) - pair.difference(32, True) == pytest.approx(STEP * 15.4 / 15 / 2)


@pytest.mark.parametrize("drop", calib.MAPPED)
def test_carry_map_refuses_a_missing_code(drop):
    found = carry_levels()
    del found[drop]
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_carries(found, (SLOPE, SLOPE))


@pytest.mark.parametrize("bad", [(float("nan"), 0.5), (0.5,), ("0.5", "x"), None])
def test_carry_map_refuses_a_garbled_level(bad):
    found = carry_levels()
    found[31] = bad
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_carries(found, (SLOPE, SLOPE))


def test_carry_map_refuses_a_carry_that_falls():
    # bit 5 light by 1.5 steps: D(32) < D(31), two nulls
    with pytest.raises(calib.CalibrationError):
        calib.Trim.from_carries(carry_levels([1, 2, 4, 8, 16, 30.5]), (SLOPE, SLOPE))


# ------------------------------------------------------------------------------------------------
# Bank runs into trims
# ------------------------------------------------------------------------------------------------

def test_steady_level_of_one_run():
    # V* = 0.5, s = 0.97: from 0.45 one period reaches 0.4515
    assert calib.steady_level(0.45, 0.4515, 0.97) == pytest.approx(0.5)
    assert calib.steady_level(0.55, 0.5485, 0.97) == pytest.approx(0.5)
    for args in [(0.45, 0.4515, 1.0), (0.45, 0.4515, 0.0), (0.45, float("nan"), 0.97), ("x", 0.45, 0.97)]:
        with pytest.raises(calib.CalibrationError):
            calib.steady_level(*args)


SLOPES = (0.9732, 0.9735, 0.9729, 0.9731)


def bank_runs(weights=(None, None), slopes=SLOPES, starts=(0.45, 0.55), start=0.49):
    """One-period runs of four integrators whose pairs (0, 2) and (1, 3) follow the DACs given."""
    steady = {}
    for code in calib.MAPPED:
        for pair, (a, b) in enumerate(((0, 2), (1, 3))):
            steady[(code, a)], steady[(code, b)] = members(dac(code, weights[pair]))

    def run(code, k, v0):
        return (v0, slopes[k] * v0 + (1 - slopes[k]) * steady[(code, k)])

    found = {code: [[run(code, k, start)] for k in range(4)] for code in calib.MAPPED}
    found[32] = [[run(32, k, v0) for v0 in starts] for k in range(4)]
    return found


PAIRS = {"i": (0, 2), "q": (1, 3)}


def test_trims_from_runs_give_each_pair_its_dac():
    weights = ([1, 2, 4, 8, 15.8, 32], [1, 2, 4, 8, 16, 32.3])
    trims = calib.trims_from_maps(bank_runs(weights), PAIRS)
    assert list(trims) == ["i", "q"]
    assert trims["i"].slopes == pytest.approx((SLOPES[0], SLOPES[2]))
    assert trims["q"].slopes == pytest.approx((SLOPES[1], SLOPES[3]))
    for pair, weight in zip("iq", weights):
        for code in range(64):
            assert trims[pair].steady(code) == pytest.approx(members(dac(code, weight)), abs=1e-9)
    assert trims["i"].carry_steps()[16] == pytest.approx(0.8 / (62.8 / 63))
    assert trims["q"].carry_steps()[32] == pytest.approx(1.3 / (63.3 / 63))
    # the worst carry is Q's 1.3 steps at 32, whichever pair comes first
    assert calib.carry_dnl(trims) == pytest.approx(1.3 / (63.3 / 63) - 1)
    assert calib.carry_dnl({"q": trims["q"], "i": trims["i"]}) == pytest.approx(1.3 / (63.3 / 63) - 1)


def test_trims_from_runs_refuse_missing_or_garbled_runs():
    runs = bank_runs()
    del runs[47]
    with pytest.raises(calib.CalibrationError):
        calib.trims_from_maps(runs, PAIRS)
    runs = bank_runs()
    runs[32] = [members[:1] for members in runs[32]]                # one start: no slope
    with pytest.raises(calib.CalibrationError):
        calib.trims_from_maps(runs, PAIRS)
    runs = bank_runs(starts=(0.45, 0.45))
    with pytest.raises(calib.CalibrationError):
        calib.trims_from_maps(runs, PAIRS)
    runs = bank_runs()
    runs[16][2] = [(0.49, float("nan"))]
    with pytest.raises(calib.CalibrationError):
        calib.trims_from_maps(runs, PAIRS)
    runs = bank_runs()
    runs[16][3] = []
    with pytest.raises(calib.CalibrationError):
        calib.trims_from_maps(runs, PAIRS)
    runs = bank_runs(slopes=(0.9732, 1.02, 0.9729, 0.9731))         # a run that does not settle
    with pytest.raises(calib.CalibrationError):
        calib.trims_from_maps(runs, PAIRS)


# ------------------------------------------------------------------------------------------------
# Comparator offset through the sweep
# ------------------------------------------------------------------------------------------------

def test_trip_points_from_the_ramp():
    # 30 uV a strobe: high first at +45 uV rising, low first at -75 uV falling
    comparator = calib.Comparator.from_ramp(45e-6, -75e-6, 30e-6, 0.0)
    assert comparator.rising == pytest.approx(30e-6)
    assert comparator.falling == pytest.approx(-60e-6)
    assert comparator.offset == pytest.approx(15e-6)
    assert comparator.hysteresis == pytest.approx(90e-6)
    mirrored = calib.Comparator.from_ramp(75e-6, -45e-6, 30e-6, 0.0)
    assert mirrored.offset == pytest.approx(-15e-6)
    for args in [(45e-6, -75e-6, 0.0, 0.0), (45e-6, -75e-6, -30e-6, 0.0), (float("nan"), -75e-6, 30e-6, 0.0)]:
        with pytest.raises(calib.CalibrationError):
            calib.Comparator.from_ramp(*args)


@pytest.mark.parametrize("trip, null", [(3.3e-3, 35.3), (-3.3e-3, 28.7), (0.0, 32.0)])
def test_sweep_moves_the_null_with_the_comparator_offset(trip, null):
    # Trips at +3.3 mV: the comparator says 'A above B' only once D + x is 3.3 mV above zero, so
    # the null moves 3.3 steps up; trips at -3.3 mV move it down. The searched codes follow.
    comparator = calib.Comparator(trip, trip, 0.0)
    outcomes = calib.sweep({"i": trim()}, comparator, [0.0, 5.13], 2)
    at_zero = [outcome for outcome in outcomes if outcome.offset == 0.0]
    assert all(outcome.null == pytest.approx(null) for outcome in at_zero)
    assert all(outcome.code == round(null) for outcome in at_zero)
    shifted = [outcome for outcome in outcomes if outcome.offset != 0.0]
    assert all(outcome.null == pytest.approx(null - 5.13) for outcome in shifted)
    assert max(outcome.error for outcome in outcomes) <= 0.5 + 1e-9
    assert all(abs(outcome.residual) <= 0.5 * STEP + 1e-12 for outcome in outcomes)


def test_sweep_with_an_offset_moves_every_null_its_own_way():
    offsets = [-20.3, -3.7, 0.0, 6.1, 18.9]
    plain = calib.sweep({"i": trim()}, QUIET, offsets, 1)
    high = calib.sweep({"i": trim()}, calib.Comparator(2e-3, 2e-3, 0.0), offsets, 1)
    low = calib.sweep({"i": trim()}, calib.Comparator(-2e-3, -2e-3, 0.0), offsets, 1)
    for base, up, down in zip(plain, high, low):
        assert up.null - base.null == pytest.approx(2.0)
        assert down.null - base.null == pytest.approx(-2.0)
        assert up.code - base.code == 2 and down.code - base.code == -2


# ------------------------------------------------------------------------------------------------
# The bench's figures
# ------------------------------------------------------------------------------------------------

def test_figures_of_a_sweep_in_either_order():
    trims = {"i": trim(), "q": trim(step=2e-3)}
    first = calib.Outcome("i", 0.0, 0, 30, 30.4, 0.4e-3)
    second = calib.Outcome("q", 0.0, 1, 31, 30.3, -1.4e-3)          # 0.7 codes, 0.7 of its 2 mV step
    outside = calib.Outcome("i", 0.0, 2, 0, 0.0, 9e-3)               # null held to 0: no residual
    for outcomes in ([first, second, outside], [outside, second, first]):
        found = calib.figures(outcomes, trims)
        assert found.code_error == pytest.approx(0.7)
        assert found.worst_code is second
        assert found.nearest_error == 1
        assert found.residual == pytest.approx(0.7)
        assert found.worst_residual is second


def test_figures_refuse_nothing_or_an_unknown_pair():
    with pytest.raises(calib.CalibrationError):
        calib.figures([], {"i": trim()})
    with pytest.raises(calib.CalibrationError):
        calib.figures([calib.Outcome("q", 0.0, 0, 30, 30.4, 0.4e-3)], {"i": trim()})
    with pytest.raises(calib.CalibrationError):
        calib.figures([calib.Outcome("i", 0.0, 0, 0, 0.0, 0.4e-3)], {"i": trim()})   # none inside


def test_settling_periods_take_the_slowest_member():
    fast = calib.Trim.linear((40 / 41, 30 / 31), (0.5, 0.5), 1e-3)
    slow = calib.Trim.linear((50 / 51, 40 / 41), (0.5, 0.5), 1e-3)
    assert calib.settling_periods({"i": fast, "q": slow}) == pytest.approx(51)
    assert calib.settling_periods({"i": slow, "q": fast}) == pytest.approx(51)
    with pytest.raises(calib.CalibrationError):
        calib.settling_periods({})


def test_smallest_step_in_either_order():
    small, large = trim(step=0.9e-3), trim(step=1.2e-3)
    assert calib.smallest_step({"i": small, "q": large}) == pytest.approx(0.9e-3)
    assert calib.smallest_step({"i": large, "q": small}) == pytest.approx(0.9e-3)
    # 69 uV of comparator noise is 0.0767 of the smaller LSB
    assert 69e-6 / calib.smallest_step({"i": large, "q": small}) == pytest.approx(0.07667, rel=1e-3)
    with pytest.raises(calib.CalibrationError):
        calib.smallest_step({})
