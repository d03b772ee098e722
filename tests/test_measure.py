# ================================================================================================
# test_measure.py -- four-run combination, rejection and phase
# ================================================================================================
import math

import pytest

from aroquad import measure

FREQUENCY = 100e3


def synthetic(first, leak, product=(0.0, 0.0), offset=(0.0, 0.0)):
    """I and Q of the four runs for a channel with a known 1f response, 2f leak, 1f x 2f product and offset."""
    runs = {}
    for name, (sign1, sign2) in measure.SIGNS.items():
        runs[name] = tuple(sign1 * first[k] + sign2 * leak[k] + sign1 * sign2 * product[k] + offset[k] for k in (0, 1))
    return runs


# ------------------------------------------------------------------------------------------------
# combine
# ------------------------------------------------------------------------------------------------

def test_combine_separates_response_leak_and_offset():
    runs = synthetic(first=(3e-3, -4e-3), leak=(2e-6, -7e-6), product=(5e-4, 2e-4), offset=(1.5e-3, -0.8e-3))
    first, leak, offset = measure.combine(runs)
    assert first == pytest.approx((3e-3, -4e-3), abs=1e-15)
    assert leak == pytest.approx((2e-6, -7e-6), abs=1e-15)
    assert offset == pytest.approx((1.5e-3, -0.8e-3), abs=1e-15)


def test_combine_keeps_the_sign_of_a_leak():
    first, leak, _ = measure.combine(synthetic(first=(1e-3, 1e-3), leak=(-3e-6, 3e-6)))
    assert leak[0] == pytest.approx(-3e-6) and leak[1] == pytest.approx(3e-6)


def test_combine_swapped_runs_are_not_a_leak_free_channel():
    runs = synthetic(first=(3e-3, 4e-3), leak=(0.0, 0.0))
    runs["B"], runs["C"] = runs["C"], runs["B"]
    _, leak, _ = measure.combine(runs)
    assert abs(leak[0]) > 1e-3


@pytest.mark.parametrize("runs", [{}, {"A": (1, 2), "B": (1, 2), "C": (1, 2)},
                                  {"A": (1, 2), "B": (1, 2), "C": (1, 2), "D": (1, float("nan"))},
                                  {"A": (1, 2), "B": (1, 2), "C": (1, 2), "D": (1,)}])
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
