# ================================================================================================
# test_sar.py -- trim search on synthetic integrators
# ================================================================================================
import math

import pytest

from aroquad import sar

STEP = 1e-3          # change of V_A - V_B a code
SLOPE = 40 / 41      # one-period slope of an ideal integrator


def ideal_maps(offset, half=True):
    """Integrators whose steady difference is offset + (code - 32) STEP, less half a step with HALF."""

    def maps_at(code):
        difference = offset + (code - 32) * STEP - (STEP / 2 if half else 0)
        return sar.Map(SLOPE, (0.5 + difference / 2) * (1 - SLOPE)), sar.Map(SLOPE, (0.5 - difference / 2) * (1 - SLOPE))

    return maps_at


def comparator(offset=0.0):
    return lambda v_a, v_b: [v_a - v_b > offset] * 3


# ------------------------------------------------------------------------------------------------
# one-period map
# ------------------------------------------------------------------------------------------------

def test_map_from_two_runs_known_answer():
    ideal = sar.Map(0.975, 0.0130)
    found = sar.Map.from_runs(0.48, ideal.slope * 0.48 + ideal.offset, 0.52, ideal.slope * 0.52 + ideal.offset)
    assert found.slope == pytest.approx(0.975) and found.offset == pytest.approx(0.0130)
    assert found.steady == pytest.approx(0.52)


def test_map_runs_in_either_order():
    one = sar.Map.from_runs(0.48, 0.481, 0.52, 0.52)
    other = sar.Map.from_runs(0.52, 0.52, 0.48, 0.481)
    assert one.slope == pytest.approx(other.slope) and one.offset == pytest.approx(other.offset)


def test_map_settles_by_the_power_of_the_slope():
    ideal = sar.Map(0.5, 0.25)      # steady 0.5
    assert ideal.after(0.0, 1) == pytest.approx(0.25)
    assert ideal.after(0.0, 2) == pytest.approx(0.375)
    assert ideal.after(0.0, 0) == pytest.approx(0.0)


def test_a_256_period_wait_leaves_a_tenth_of_a_step():
    left = SLOPE ** sar.WAIT
    assert 0.001 < left < 0.0025   # (40/41)^256 = 0.0018 of the move; the first 32-step move leaves 0.06 step


@pytest.mark.parametrize("runs", [(0.5, 0.5, 0.5, 0.6), (0.4, 0.41, 0.5, 0.53), (0.4, 0.5, 0.5, 0.4), (float("nan"), 1, 0, 0)])
def test_map_refuses_what_no_integrator_gives(runs):
    with pytest.raises(sar.SearchError):
        sar.Map.from_runs(*runs)


# ------------------------------------------------------------------------------------------------
# majority
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("votes, answer", [([True, True, False], True), ([False, True, False], False),
                                           ([True, False, True], True), ([False], False), ([True], True)])
def test_majority(votes, answer):
    assert sar.majority(votes) is answer


@pytest.mark.parametrize("votes", [[], [True, False], [1, 0, 1]])
def test_majority_refuses_an_even_or_garbled_vote(votes):
    with pytest.raises(sar.SearchError):
        sar.majority(votes)


# ------------------------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(-10.3e-3, 42), (-10.7e-3, 43), (0.0, 32), (0.2e-3, 32), (-0.4e-3, 32),
                                          (-0.6e-3, 33), (5.4e-3, 27), (-31.0e-3, 63), (33.0e-3, 0)])
def test_search_rounds_to_the_nearest_code(offset, code):
    found, trace = sar.search(ideal_maps(offset), comparator(), (0.5, 0.5))
    assert found == code
    assert len(trace) == sar.BITS


def test_search_without_half_stops_below_the_trip_point():
    found, _ = sar.search(ideal_maps(-10.7e-3, half=False), comparator(), (0.5, 0.5))
    assert found == 42


def test_search_ends_within_half_a_step_over_the_range():
    for millivolts in range(-31, 32):
        offset = millivolts * 1e-3 + 0.37e-3
        found, _ = sar.search(ideal_maps(offset), comparator(), (0.5, 0.5))
        residual = offset + (found - 32) * STEP
        assert abs(residual) <= STEP / 2 + 1e-12


def test_search_with_a_short_wait_misses():
    # Two periods of settling leave the integrators near their start: the search walks to the top.
    found, _ = sar.search(ideal_maps(5.4e-3), comparator(), (0.5, 0.5), wait=2)
    assert found != 27


def test_search_reads_the_comparator_the_right_way_round():
    flipped = lambda v_a, v_b: [v_b - v_a > 0] * 3
    found, _ = sar.search(ideal_maps(5.4e-3), flipped, (0.5, 0.5))
    assert found != 27


def test_search_outvotes_one_wrong_strobe():
    noisy = lambda v_a, v_b: [v_a - v_b > 0, v_a - v_b <= 0, v_a - v_b > 0]
    found, _ = sar.search(ideal_maps(5.4e-3), noisy, (0.5, 0.5))
    assert found == 27


def test_search_follows_two_wrong_strobes():
    wrong = lambda v_a, v_b: [v_a - v_b <= 0, v_a - v_b <= 0, v_a - v_b > 0]
    found, _ = sar.search(ideal_maps(5.4e-3), wrong, (0.5, 0.5))
    assert found != 27


def test_search_fails_on_a_failed_run():
    def broken(code):
        raise sar.SearchError("one-period run failed")

    with pytest.raises(sar.SearchError):
        sar.search(broken, comparator(), (0.5, 0.5))


def test_search_with_a_swapped_comparator_ends_at_the_wrong_end():
    # A comparator that reads B above A walks the code away from the null: the residual shows it.
    flipped = lambda v_a, v_b: [v_b - v_a > 0] * 3
    offset = 5.4e-3
    found, _ = sar.search(ideal_maps(offset), flipped, (0.5, 0.5))
    assert abs(offset + (found - 32) * STEP) > 20 * STEP


def test_search_rounds_against_a_shallow_integrator():
    # Slope 0.9 and a steady difference of -7.3 mV at code 32: the null is at 39.3, so 39.
    def maps_at(code):
        difference = -7.3e-3 + (code - 32) * STEP - STEP / 2
        return sar.Map(0.9, (0.6 + difference) * 0.1), sar.Map(0.9, 0.6 * 0.1)

    found, _ = sar.search(maps_at, comparator(), (0.6, 0.6))
    assert found == 39


# ------------------------------------------------------------------------------------------------
# one pair a bit at a time
# ------------------------------------------------------------------------------------------------

def test_stepwise_search_matches_the_whole_search():
    maps_at, decide = ideal_maps(-10.7e-3), comparator()
    whole, _ = sar.search(maps_at, decide, (0.5, 0.5))
    pair, state = sar.Search(), (0.5, 0.5)
    while not pair.done:
        map_a, map_b = maps_at(pair.trial)
        state = (map_a.after(state[0], sar.WAIT), map_b.after(state[1], sar.WAIT))
        pair.decide(decide(*state), *state)
    assert pair.code == whole == 43
    assert [trial for trial, *_ in pair.trace] == [32, 48, 40, 44, 42, 43]


def test_stepwise_search_refuses_a_seventh_bit():
    pair = sar.Search()
    for _ in range(sar.BITS):
        pair.decide([False] * 3)
    assert pair.code == 63
    with pytest.raises(sar.SearchError):
        pair.trial
    with pytest.raises(sar.SearchError):
        pair.decide([False] * 3)


# ------------------------------------------------------------------------------------------------
# comparator output
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("level, answer", [(1.8, True), (1.52, True), (0.0, False), (0.3, False)])
def test_decision_reads_the_rails(level, answer):
    assert sar.decision(level, 1.8) is answer


@pytest.mark.parametrize("level, vdd", [(0.9, 1.8), (0.4, 1.8), (1.4, 1.8), (float("nan"), 1.8), (1.8, 0.0)])
def test_decision_refuses_a_level_off_the_rails(level, vdd):
    with pytest.raises(sar.SearchError):
        sar.decision(level, vdd)


# ------------------------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------------------------

def steady_map(level):
    return sar.Map(SLOPE, level * (1 - SLOPE))


def test_pair_offsets_known_answer():
    maps = [steady_map(0.503), steady_map(0.498), steady_map(0.500), steady_map(0.5004)]
    i, q = sar.pair_offsets(maps, [(0, 2), (1, 3)])
    assert i == pytest.approx(3.0e-3) and q == pytest.approx(-2.4e-3)


@pytest.mark.parametrize("levels, answer", [((0.5031, 0.5, 0.5, 0.5010), 3.1e-3),    # I worse, Q positive
                                            ((0.5010, 0.5, 0.5, 0.5031), 3.1e-3),    # Q worse, negative
                                            ((0.5, 0.4990, 0.5012, 0.5), 1.2e-3)])   # I worse, negative
def test_worst_offset_in_either_order(levels, answer):
    offsets = sar.pair_offsets([steady_map(level) for level in levels], [(0, 2), (1, 3)])
    assert sar.worst(offsets) == pytest.approx(answer)


@pytest.mark.parametrize("values", [[], [1e-3, float("nan")], [float("inf")]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(sar.SearchError):
        sar.worst(values)


def test_reach_known_answer():
    differences = {code: (code - 32) * 1.05e-3 + 0.2e-3 for code in range(64)}
    step, span = sar.reach(differences)
    assert step == pytest.approx(1.05e-3)
    assert span == pytest.approx(31 * 1.05e-3)        # the top side is one step short


def test_reach_takes_the_shorter_side_in_either_order():
    low_short = {32: 0.0, 0: -25e-3, 63: 31e-3}
    high_short = {32: 0.0, 0: -32e-3, 63: 24e-3}
    assert sar.reach(low_short) == pytest.approx((56e-3 / 63, 25e-3))
    assert sar.reach(high_short) == pytest.approx((56e-3 / 63, 24e-3))


def test_reach_shows_a_trim_that_moves_the_wrong_way():
    step, span = sar.reach({code: -(code - 32) * 1e-3 for code in (0, 32, 63)})
    assert step < 0 and span < 0


@pytest.mark.parametrize("differences", [{32: 0.0, 0: -32e-3}, {32: 0.0, 0: float("nan"), 63: 31e-3}, {0: -32e-3, 63: 31e-3}])
def test_reach_refuses_missing_codes(differences):
    with pytest.raises(sar.SearchError):
        sar.reach(differences)


# ------------------------------------------------------------------------------------------------
# decisions from maps
# ------------------------------------------------------------------------------------------------

def test_map_from_a_known_slope():
    ideal = sar.Map(0.975, 0.0130)
    found = sar.Map.from_slope(0.975, 0.49, ideal.slope * 0.49 + ideal.offset)
    assert found.offset == pytest.approx(0.0130) and found.steady == pytest.approx(0.52)


@pytest.mark.parametrize("arguments", [(1.0, 0.5, 0.5), (0.0, 0.5, 0.5), (0.97, float("nan"), 0.5), (0.97, 0.5, float("inf"))])
def test_map_from_a_slope_refuses_what_no_integrator_gives(arguments):
    with pytest.raises(sar.SearchError):
        sar.Map.from_slope(*arguments)


def test_interpolate_between_the_nearest_mapped_codes():
    values = {0: -32e-3, 32: 1e-3, 63: 30e-3}
    assert sar.interpolate(values, 32) == 1e-3
    assert sar.interpolate(values, 16) == pytest.approx(-15.5e-3)       # halfway from 0 to 32
    assert sar.interpolate(values, 48) == pytest.approx(1e-3 + 29e-3 * 16 / 31)
    # a carry error at 32 is kept: it is not a straight line from 0 to 63
    assert sar.interpolate(values, 31) == pytest.approx(-32e-3 + 33e-3 * 31 / 32)


def test_interpolate_does_not_depend_on_the_order_given():
    one = sar.interpolate({63: 30e-3, 0: -32e-3, 32: 1e-3}, 40)
    other = sar.interpolate({0: -32e-3, 32: 1e-3, 63: 30e-3}, 40)
    assert one == other


@pytest.mark.parametrize("values, code", [({0: 0.0, 32: 1.0}, 40), ({32: 1.0}, 32), ({0: 0.0, 63: float("nan")}, 10), ({}, 0)])
def test_interpolate_refuses_outside_or_without_maps(values, code):
    with pytest.raises(sar.SearchError):
        sar.interpolate(values, code)


def test_map_decision_only_outside_the_margin():
    assert sar.map_decision(5.1e-3, 5e-3) is True        # A above B
    assert sar.map_decision(-5.1e-3, 5e-3) is False
    assert sar.map_decision(4.9e-3, 5e-3) is None        # the comparator decides
    assert sar.map_decision(-4.9e-3, 5e-3) is None
    assert sar.map_decision(2.6e-3, 2.5e-3) is True      # a margin half as large decides it


@pytest.mark.parametrize("arguments", [(float("nan"), 5e-3), (1e-3, 0.0), (1e-3, -5e-3), (1e-3, float("nan"))])
def test_map_decision_refuses_garbled_input(arguments):
    with pytest.raises(sar.SearchError):
        sar.map_decision(*arguments)


def test_release_shift_is_released_less_muted_pair_by_pair():
    assert sar.release_shift([2e-3, -1e-3], [0.5e-3, 0.5e-3]) == pytest.approx([1.5e-3, -1.5e-3])
    assert sar.worst(sar.release_shift([0.1e-3, -3e-3], [0.2e-3, -1e-3])) == pytest.approx(2e-3)
    assert sar.worst(sar.release_shift([-3e-3, 0.1e-3], [-1e-3, 0.2e-3])) == pytest.approx(2e-3)


@pytest.mark.parametrize("released, muted", [([1e-3], [1e-3, 2e-3]), ([], []), ([float("nan")], [0.0])])
def test_release_shift_refuses_mismatched_or_garbled_input(released, muted):
    with pytest.raises(sar.SearchError):
        sar.release_shift(released, muted)
