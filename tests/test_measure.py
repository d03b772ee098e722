# ================================================================================================
# test_measure.py -- three-run combination, rejection and phase
# ================================================================================================
import math

import pytest

from aroquad import measure

FREQUENCY = 100e3


def synthetic(first, leak, product=(0.0, 0.0), offset=(0.0, 0.0), square=(0.0, 0.0)):
    """I and Q of the three runs for a channel with a known 1f response, 2f leak, 1f x 2f product,
    offset and a term in the 1f's square."""
    runs = {}
    for name, (sign1, sign2) in measure.SIGNS.items():
        runs[name] = tuple(sign1 * first[k] + sign2 * leak[k] + sign1 * sign2 * product[k] + offset[k]
                           + sign1 * sign1 * square[k] for k in (0, 1))
    return runs


# ------------------------------------------------------------------------------------------------
# combine
# ------------------------------------------------------------------------------------------------

def test_runs_are_two_signs_of_the_1f_with_the_2f_and_the_2f_alone_at_the_other_sign():
    assert measure.SIGNS == {"A": (+1, +1), "B": (-1, +1), "C": (0, -1)}


def test_combine_separates_response_leak_and_offset():
    runs = synthetic(first=(3e-3, -4e-3), leak=(2e-6, -7e-6), product=(5e-4, 2e-4), offset=(1.5e-3, -0.8e-3))
    first, leak, offset = measure.combine(runs)
    # the product stays in the 1f response with the 2f at +, and leaves the leak
    assert first == pytest.approx((3.5e-3, -3.8e-3), abs=1e-15)
    assert leak == pytest.approx((2e-6, -7e-6), abs=1e-15)
    assert offset == pytest.approx((1.5e-3, -0.8e-3), abs=1e-15)


def test_combine_takes_half_a_square_term_into_leak_and_offset():
    _, leak, offset = measure.combine(synthetic(first=(1e-3, 1e-3), leak=(0.0, 0.0), square=(4e-6, -2e-6)))
    assert leak == pytest.approx((2e-6, -1e-6), abs=1e-15)
    assert offset == pytest.approx((2e-6, -1e-6), abs=1e-15)


def test_combine_keeps_the_sign_of_a_leak():
    first, leak, _ = measure.combine(synthetic(first=(1e-3, 1e-3), leak=(-3e-6, 3e-6)))
    assert leak[0] == pytest.approx(-3e-6) and leak[1] == pytest.approx(3e-6)
    first, leak, _ = measure.combine(synthetic(first=(1e-3, 1e-3), leak=(3e-6, -3e-6)))
    assert leak[0] == pytest.approx(3e-6) and leak[1] == pytest.approx(-3e-6)


def test_combine_keeps_the_sign_of_the_response():
    first, _, _ = measure.combine(synthetic(first=(2e-3, -1e-3), leak=(0.0, 0.0)))
    assert first == pytest.approx((2e-3, -1e-3))


def test_combine_swapped_runs_are_not_a_leak_free_channel():
    runs = synthetic(first=(3e-3, 4e-3), leak=(0.0, 0.0))
    runs["B"], runs["C"] = runs["C"], runs["B"]
    _, leak, _ = measure.combine(runs)
    assert abs(leak[0]) > 1e-3


@pytest.mark.parametrize("runs", [{}, {"A": (1, 2), "B": (1, 2)},
                                  {"A": (1, 2), "B": (1, 2), "C": (1, 2), "D": (1, 2)},
                                  {"A": (1, 2), "B": (1, 2), "C": (1, float("nan"))},
                                  {"A": (1, 2), "B": (1, 2), "C": (1,)}])
def test_combine_refuses_missing_or_garbled_runs(runs):
    with pytest.raises(measure.MeasureError):
        measure.combine(runs)


# ------------------------------------------------------------------------------------------------
# rejection
# ------------------------------------------------------------------------------------------------

def test_rejection_known_answer():
    # 5 mV of 1f vector at 1 % against 2 uV of worst leak at 10 %: 0.5 / 2e-5 = 25000, 87.96 dB.
    value = measure.rejection_db((3e-3, 4e-3), (1e-6, -2e-6), 0.01, 0.10)
    assert value == pytest.approx(20 * math.log10(25000), abs=1e-9)


def test_rejection_takes_the_worse_leak_in_either_order():
    one = measure.rejection_db((3e-3, 4e-3), (1e-6, -2e-6), 0.01, 0.10)
    other = measure.rejection_db((3e-3, 4e-3), (-2e-6, 1e-6), 0.01, 0.10)
    assert one == pytest.approx(other)


def test_rejection_sees_a_leak_twice_as_large():
    base = measure.rejection_db((3e-3, 4e-3), (1e-6, 2e-6), 0.01, 0.10)
    double = measure.rejection_db((3e-3, 4e-3), (1e-6, 4e-6), 0.01, 0.10)
    assert base - double == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_rejection_scales_with_the_depths():
    # The same leak at half the 2f depth is twice as much leak per unit depth.
    assert measure.rejection_db((3e-3, 4e-3), (1e-6, 2e-6), 0.01, 0.05) == pytest.approx(
        measure.rejection_db((3e-3, 4e-3), (1e-6, 2e-6), 0.01, 0.10) - 20 * math.log10(2))


@pytest.mark.parametrize("first, leak, m1, m2", [((0, 0), (1e-6, 0), 0.01, 0.1), ((1e-3, 0), (0, 0), 0.01, 0.1),
                                                 ((1e-3, 0), (1e-6, 0), 0, 0.1), ((1e-3, 0), (1e-6, 0), 0.01, -0.1)])
def test_rejection_refuses_what_is_no_measurement(first, leak, m1, m2):
    with pytest.raises(measure.MeasureError):
        measure.rejection_db(first, leak, m1, m2)


# ------------------------------------------------------------------------------------------------
# phase
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("phi", [-150.0, -100.0, 35.0, 170.0])
@pytest.mark.parametrize("theta0", [22.0, 67.0, 300.0])
def test_phase_recovers_a_known_lag(phi, theta0):
    t0 = theta0 / 360 / FREQUENCY + 7 / FREQUENCY
    angle = math.radians(theta0 + phi)
    i, q = 2e-3 * math.sin(angle), 2e-3 * math.cos(angle)
    assert measure.phase_deg(i, q, t0, FREQUENCY) == pytest.approx(phi, abs=1e-9)


def test_phase_with_i_and_q_swapped_is_wrong():
    t0 = 67.0 / 360 / FREQUENCY
    angle = math.radians(67.0 - 100.0)
    i, q = math.sin(angle), math.cos(angle)
    assert abs(measure.phase_deg(q, i, t0, FREQUENCY) - (-100.0)) > 10


def test_phase_sees_a_sampling_instant_a_quarter_period_late():
    angle = math.radians(67.0 - 100.0)
    late = (67.0 + 90.0) / 360 / FREQUENCY
    assert measure.phase_deg(math.sin(angle), math.cos(angle), late, FREQUENCY) == pytest.approx(170.0)


def test_phase_error_wraps_and_is_never_negative():
    assert measure.phase_error_deg(179.0, -179.0) == pytest.approx(2.0)
    assert measure.phase_error_deg(-179.0, 179.0) == pytest.approx(2.0)
    assert measure.phase_error_deg(10.0, 13.0) == pytest.approx(3.0)
    assert measure.phase_error_deg(13.0, 10.0) == pytest.approx(3.0)


def test_phase_refuses_a_zero_vector():
    with pytest.raises(measure.MeasureError):
        measure.phase_deg(0.0, 0.0, 0.0, FREQUENCY)


# ------------------------------------------------------------------------------------------------
# reading a run
# ------------------------------------------------------------------------------------------------

def test_read_values_takes_the_last_value_of_each_name():
    text = "v0                  =  5.012e-01\nnoise\nts0 = 1.2e-04 at= 3\nv0 = 0.25\n"
    assert measure.read_values(text, ["v0", "ts0"]) == {"v0": 0.25, "ts0": 1.2e-4}


@pytest.mark.parametrize("text", ["", "v0 = \n", "v0 = abc\n", "v0 = 1\n", "v0 = 1\nts0 = nan\n"])
def test_read_values_refuses_missing_or_garbled_values(text):
    with pytest.raises(measure.MeasureError):
        measure.read_values(text, ["v0", "ts0"])


# ------------------------------------------------------------------------------------------------
# Worst reading
# ------------------------------------------------------------------------------------------------

def test_largest_magnitude_in_either_order_and_sign():
    assert measure.largest_magnitude([1e-15, -3e-15]) == pytest.approx(3e-15)
    assert measure.largest_magnitude([-3e-15, 1e-15]) == pytest.approx(3e-15)
    assert measure.largest_magnitude([2.0, 0.5, -1.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_largest_magnitude_refuses_no_or_garbled_readings(values):
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude(values)


def _pair(amplitude, phi, t0, offset=(0.0, 0.0), leak=(0.0, 0.0)):
    angle = math.radians(360.0 * FREQUENCY * t0 + phi)
    return (2 * amplitude * math.sin(angle) + offset[0] + leak[0], 2 * amplitude * math.cos(angle) + offset[1] + leak[1])


@pytest.mark.parametrize("phi", [-150.0, -20.0, 75.0])
def test_phase_ab_cancels_offset_and_leak(phi):
    t0 = 1.7e-6
    offset, leak = (0.4e-3, -0.3e-3), (0.2e-3, 0.1e-3)
    runs = {"A": _pair(9e-3, phi, t0, offset, leak), "B": _pair(-9e-3, phi, t0, offset, leak)}
    assert measure.phase_ab_deg(runs, t0, FREQUENCY) == pytest.approx(phi, abs=1e-9)
    # run A alone carries the offset and reads off by more than a tenth of a degree
    assert abs(measure.phase_deg(*runs["A"], t0, FREQUENCY) - phi) > 0.1


def test_phase_ab_takes_a_minus_b_not_b_minus_a():
    t0 = 0.0
    runs = {"A": _pair(9e-3, 30.0, t0), "B": _pair(-9e-3, 30.0, t0)}
    swapped = {"A": runs["B"], "B": runs["A"]}
    assert measure.phase_error_deg(measure.phase_ab_deg(swapped, t0, FREQUENCY), 30.0) == pytest.approx(180.0)


def test_phase_ab_needs_both_runs():
    with pytest.raises(measure.MeasureError):
        measure.phase_ab_deg({"A": (1e-3, 1e-3)}, 0.0, FREQUENCY)
    with pytest.raises(measure.MeasureError):
        measure.phase_ab_deg({"A": (1e-3, float("nan")), "B": (0.0, 0.0)}, 0.0, FREQUENCY)


# ------------------------------------------------------------------------------------------------
# Four samplers on a pure 1f, their spacing and alignment
# ------------------------------------------------------------------------------------------------

PERIOD = 1 / FREQUENCY


def sampled(amplitude, phi, instants):
    """The integrator readings of four ideal samplers of a sin(w t + phi) at the instants given."""
    w = 2 * math.pi * FREQUENCY
    return {f"v{angle}": amplitude * math.sin(w * t + math.radians(phi)) for angle, t in zip((0, 90, 180, 270), instants)}


def quarter_instants(t0, skew=(0.0, 0.0, 0.0, 0.0)):
    return [t0 + k * PERIOD / 4 + skew[k] for k in range(4)]


@pytest.mark.parametrize("phi", [-135.0, -37.0, 52.0, 161.0])
def test_pure_1f_sampled_at_four_instants_gives_its_phase(phi):
    # A at +1f and B at -1f of 4 mV on AOUT, demodulator 0 at 62.9 deg of the modulation
    t0 = 62.9 / 360 * PERIOD
    instants = quarter_instants(t0)
    runs = {"A": measure.pair_outputs(sampled(4e-3, phi, instants)),
            "B": measure.pair_outputs(sampled(-4e-3, phi, instants))}
    assert measure.phase_ab_deg(runs, t0, FREQUENCY) == pytest.approx(phi, abs=1e-9)
    assert math.hypot(*runs["A"]) == pytest.approx(8e-3)          # I, Q: twice the amplitude
    assert measure.theta0_deg(t0, FREQUENCY) == pytest.approx(62.9)


def test_pair_outputs_take_0_minus_180_and_90_minus_270():
    assert measure.pair_outputs({"v0": 0.52, "v90": 0.47, "v180": 0.49, "v270": 0.505}) == pytest.approx((0.03, -0.035))
    swapped = measure.pair_outputs({"v0": 0.49, "v90": 0.505, "v180": 0.52, "v270": 0.47})
    assert swapped == pytest.approx((-0.03, 0.035))


@pytest.mark.parametrize("values", [{"v0": 0.5, "v90": 0.5, "v180": 0.5},
                                    {"v0": 0.5, "v90": 0.5, "v180": 0.5, "v270": float("nan")},
                                    {"v0": 0.5, "v90": "0.5", "v180": 0.5, "v270": 0.5}])
def test_pair_outputs_refuse_missing_or_garbled_readings(values):
    with pytest.raises(measure.MeasureError):
        measure.pair_outputs(values)


@pytest.mark.parametrize("k", [0, 1, 2, 3])
@pytest.mark.parametrize("skew", [7e-9, -7e-9])
def test_spacing_error_finds_one_instant_skewed(k, skew):
    shifts = [0.0] * 4
    shifts[k] = skew
    # the instants from different periods, as the runs' last P1E falls are
    instants = [t + p * PERIOD for t, p in zip(quarter_instants(1.3e-6, shifts), (60, 60, 59, 60))]
    assert measure.spacing_error_s(instants, FREQUENCY) == pytest.approx(7e-9, rel=1e-6)


def test_spacing_error_of_two_skews_is_the_larger():
    assert measure.spacing_error_s(quarter_instants(1.3e-6, (0, 3e-9, -11e-9, 0)), FREQUENCY) == pytest.approx(11e-9)
    assert measure.spacing_error_s(quarter_instants(1.3e-6, (0, -11e-9, 3e-9, 0)), FREQUENCY) == pytest.approx(11e-9)
    assert measure.spacing_error_s(quarter_instants(1.3e-6), FREQUENCY) == pytest.approx(0.0, abs=1e-15)


def test_spacing_error_sees_instants_in_the_wrong_order():
    # 90 and 270 swapped: half a period off
    instants = quarter_instants(1.3e-6)
    instants[1], instants[3] = instants[3], instants[1]
    assert measure.spacing_error_s(instants, FREQUENCY) == pytest.approx(PERIOD / 2)


@pytest.mark.parametrize("instants", [[0.0, 2.5e-6, 5e-6], [0.0, 2.5e-6, float("nan"), 7.5e-6], [0.0, 2.5e-6, None, 7.5e-6]])
def test_spacing_error_refuses_missing_or_garbled_instants(instants):
    with pytest.raises(measure.MeasureError):
        measure.spacing_error_s(instants, FREQUENCY)


def test_sampling_instants_from_the_modulation_zero():
    zero = 34.9e-6
    assert measure.sampling_instants([37.0e-6, 39.5e-6, 42.0e-6, 44.5e-6], zero) == pytest.approx(
        [2.1e-6, 4.6e-6, 7.1e-6, 9.6e-6])
    with pytest.raises(measure.MeasureError):
        measure.sampling_instants([37.0e-6, 39.5e-6, 42.0e-6], zero)
    with pytest.raises(measure.MeasureError):
        measure.sampling_instants([37.0e-6, 39.5e-6, 42.0e-6, 44.5e-6], float("nan"))


def test_theta0_wraps_whole_periods():
    assert measure.theta0_deg(62.9 / 360 * PERIOD + 61 * PERIOD, FREQUENCY) == pytest.approx(62.9)
    assert measure.theta0_deg(-30 / 360 * PERIOD, FREQUENCY) == pytest.approx(-30.0)
    assert measure.theta0_deg(200 / 360 * PERIOD, FREQUENCY) == pytest.approx(-160.0)
    with pytest.raises(measure.MeasureError):
        measure.theta0_deg(float("nan"), FREQUENCY)


def test_ideal_theta0_is_a_quarter_of_the_lags_modulo_45():
    # .ac phases 150 and 100 deg: lags 30 and 80 deg, (30 + 80) / 4 = 27.5
    assert measure.ideal_theta0_deg(150.0, 100.0) == pytest.approx(27.5)
    assert measure.ideal_theta0_deg(100.0, 150.0) == pytest.approx(27.5)
    # lags 60 and 140 deg: 50 deg, 5 modulo 45
    assert measure.ideal_theta0_deg(120.0, 40.0) == pytest.approx(5.0)
    # a phase of -170 deg is a lag of -10, not 350
    assert measure.ideal_theta0_deg(-170.0, 90.0) == pytest.approx(20.0)
    with pytest.raises(measure.MeasureError):
        measure.ideal_theta0_deg(float("nan"), 90.0)


def test_settled_fraction_against_twice_the_1f_at_aout():
    # |H| = 5e7 V/A at 20 nA and 1 %: 10 mV of 1f at AOUT, 20 mV of vector at steady state
    assert measure.settled_fraction((9.6e-3, 12.8e-3), 5e7, 20e-9, 0.01) == pytest.approx(0.8)
    assert measure.settled_fraction((12.8e-3, -9.6e-3), 5e7, 20e-9, -0.01) == pytest.approx(0.8)
    for args in [((1e-3,), 5e7, 20e-9, 0.01), ((1e-3, 0.0), 0.0, 20e-9, 0.01), ((1e-3, float("nan")), 5e7, 20e-9, 0.01),
                 ((1e-3, 0.0), 5e7, 20e-9, 0.0)]:
        with pytest.raises(measure.MeasureError):
            measure.settled_fraction(*args)
