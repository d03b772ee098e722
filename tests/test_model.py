# ================================================================================================
# test_model.py -- behavioural model: light, front end, samplers, integrators
# ================================================================================================
import math

import numpy as np
import pytest

from aroquad import model

F = 100e3
T = 1 / F
SLOT = T / 4
SLOT0 = 32.5e-6
IPH = 20e-9
GAIN = 1e7                       # V/A of an ideal front end: 0.2 V per neper at 20 nA
A = 1 / 41
PERIODS = 60


def stimulus(m1=0.01, m2=0.10, theta0_deg=0.0, fade_length=0.0):
    """Demodulator 0 samples theta0 after the modulation's phase zero, as the channel bench aligns it."""
    return model.Stimulus(IPH, m1, m2, F, SLOT0 + SLOT - theta0_deg / 360 * T, SLOT0, fade_length)


def timing(periods=PERIODS):
    return model.Timing(SLOT0, F, periods, tuple(SLOT0 + (k + 1) * SLOT for k in range(4)))


def flat(gain=GAIN):
    return model.FrontEnd(tuple([gain] * model.HARMONICS), F)


def one_pole(pole, gain=GAIN):
    return model.FrontEnd(tuple(gain / (1 + 1j * k * F / pole) for k in range(1, model.HARMONICS + 1)), F)


def bank(a=A, **options):
    return model.Bank((a,) * 4, **options)


def settled(samples, a=A):
    return 1 - (1 - a) ** samples


# ------------------------------------------------------------------------------------------------
# Light
# ------------------------------------------------------------------------------------------------

def test_fade_rises_from_zero_to_one_over_its_length():
    light = stimulus(fade_length=3 * T)
    assert light.fade([SLOT0 - 1e-9, SLOT0, SLOT0 + 1.5 * T, SLOT0 + 3 * T, SLOT0 + 10 * T]) == pytest.approx([0, 0, 0.5, 1, 1])
    assert light.fade(SLOT0 + 0.75 * T) == pytest.approx(0.5 * (1 - math.cos(math.pi / 4)))


def test_photocurrent_carries_sine_1f_and_negative_cosine_2f():
    light = stimulus(m1=0.01, m2=0.10)
    zero = light.modulation_zero
    assert light.photocurrent(zero) == pytest.approx(IPH * (1 - 0.10))
    assert light.photocurrent(zero + T / 4) == pytest.approx(IPH * (1 + 0.01 + 0.10))
    assert light.photocurrent(zero + 3 * T / 4) == pytest.approx(IPH * (1 - 0.01 + 0.10))
    before = model.Stimulus(IPH, 0.01, 0.10, F, zero, zero + 5 * T, 3 * T)
    assert before.photocurrent(zero + T / 4) == pytest.approx(IPH)


def test_log_harmonics_of_small_terms_are_the_terms():
    light = stimulus(m1=1e-4, m2=2e-4)
    coefficients = model.log_harmonics(light, 1.0)[0]
    assert coefficients[0] == pytest.approx(-1e-4j, abs=2e-8)       # sin = Re(-j e^(j w t))
    assert coefficients[1] == pytest.approx(-2e-4, abs=2e-8)        # -cos 2wt
    assert abs(coefficients[2]) < 2e-8


def test_log_gives_the_product_term_of_the_review():
    # ln(1 + x) holds (m1 m2 / 2)(sin 3wt - sin wt): 1f at m1 (1 - m2 / 2), 3f at m1 m2 / 2 (to first order in m2)
    m1, m2 = 1e-3, 1e-2
    coefficients = model.log_harmonics(stimulus(m1=m1, m2=m2), 1.0)[0]
    assert coefficients[0].imag == pytest.approx(-m1 * (1 - m2 / 2), rel=2e-4)
    assert coefficients[2].imag == pytest.approx(-m1 * m2 / 2, rel=2e-2)


# ------------------------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------------------------

def test_flat_front_end_passes_the_log_less_its_mean():
    light = stimulus(m1=0.01, m2=0.10, fade_length=3 * T)
    t = SLOT0 + np.array([0.3, 1.1, 1.7, 2.45, 4.2]) * T
    depth = light.fade(t)
    tau = np.arange(4096) / 4096 * T + light.modulation_zero
    expected = [GAIN * IPH * (math.log1p(d * light.modulation(time)) - np.mean(np.log1p(d * light.modulation(tau))))
                for d, time in zip(depth, t)]
    # up to 7f: the 2f's 8f harmonic, 3e-6 neper, is left out
    assert flat().aout(light, t) == pytest.approx(expected, abs=GAIN * IPH * 5e-6)


def test_one_pole_front_end_turns_and_shrinks_the_1f():
    pole = 150e3
    light = stimulus(m1=1e-4, m2=0.0)
    t = light.modulation_zero + np.linspace(0, T, 9)
    lag = math.atan(F / pole)
    expected = GAIN / math.hypot(1, F / pole) * IPH * 1e-4 * np.sin(2 * math.pi * F * (t - light.modulation_zero) - lag)
    assert one_pole(pole).aout(light, t) == pytest.approx(expected, abs=GAIN * IPH * 1e-4 * 1e-4)


def test_front_end_from_table_picks_each_harmonic():
    f = [50e3, 100e3, 200e3, 250e3, 300e3, 400e3, 500e3]
    re = [9, 1, 2, 9, 3, 4, 5]
    im = [9, -1, -2, 9, -3, -4, -5]
    front = model.FrontEnd.from_table(f, re, im, F)
    assert front.response == (1 - 1j, 2 - 2j, 3 - 3j, 4 - 4j, 5 - 5j)


@pytest.mark.parametrize("table", [
    ([100e3, 200e3, 400e3, 500e3], [1, 2, 4, 5], [0, 0, 0, 0]),                   # no 3f
    ([100e3, 200e3, 300e3, 400e3, 500e3], [1, 2, float("nan"), 4, 5], [0] * 5),    # garbled
    ([100e3, 200e3, 300e3, 400e3, 500e3], [1, 2, 3, 4], [0] * 5),                  # short column
    ([], [], []),
])
def test_front_end_refuses_a_garbled_table(table):
    with pytest.raises(model.ModelError):
        model.FrontEnd.from_table(*table, F)


def test_front_end_needs_five_harmonics_and_gain():
    with pytest.raises(model.ModelError):
        model.FrontEnd((1, 2, 3, 4), F)
    with pytest.raises(model.ModelError):
        model.FrontEnd((0, 2, 3, 4, 5), F)


# ------------------------------------------------------------------------------------------------
# Samplers and integrators
# ------------------------------------------------------------------------------------------------

def test_pure_1f_gives_the_closed_form_integrator_response():
    # Demodulator 0 samples at the 1f's phase zero: I = 0, Q = 2 x the 1f at AOUT, less what the
    # integrators have not settled: 0 and 90 hold N + 1 samples at the read, 180 and 270 hold N.
    # The front end drops the log's mean, ln((1 + sqrt(1 - m1^2)) / 2).
    m1 = 1e-4
    reading = model.run(stimulus(m1=m1, m2=0.0), flat(), bank(), timing())
    amplitude = GAIN * IPH * m1
    mean = math.log((1 + math.sqrt(1 - m1 ** 2)) / 2)
    assert reading.shares == (PERIODS + 1,) * 4
    assert reading.integrators[1] == pytest.approx(GAIN * IPH * (math.log1p(m1) - mean) * settled(PERIODS + 1), rel=1e-9)
    assert reading.integrators[3] == pytest.approx(GAIN * IPH * (math.log1p(-m1) - mean) * settled(PERIODS), rel=1e-9)
    assert reading.i == pytest.approx(0, abs=amplitude * 1e-6)
    assert reading.q == pytest.approx(amplitude * (settled(PERIODS + 1) + settled(PERIODS)), rel=1e-6)


def test_quarter_period_later_moves_the_1f_from_q_to_i():
    m1 = 1e-4
    reading = model.run(stimulus(m1=m1, m2=0.0, theta0_deg=90), flat(), bank(), timing())
    amplitude = GAIN * IPH * m1
    assert reading.i == pytest.approx(amplitude * (settled(PERIODS + 1) + settled(PERIODS)), rel=1e-6)
    assert reading.q == pytest.approx(0, abs=amplitude * 1e-6)


@pytest.mark.parametrize("a", [1 / 41, 1 / 35])
def test_settling_follows_the_integrator_step(a):
    reading = model.run(stimulus(m1=1e-4, m2=0.0), flat(), bank(a), timing(20))
    amplitude = GAIN * IPH * 1e-4
    assert reading.q == pytest.approx(amplitude * (settled(21, a) + settled(20, a)), rel=1e-6)


def test_log_before_the_front_end_shrinks_the_1f_by_the_2f():
    # Ideal front end, steady state, sampling on the 2f's crests: the pair holds the log's values
    # half a period apart, ln((1 + m1 + m2) / (1 - m1 + m2)) ~ 2 m1 / (1 + m2). A 2f of the other
    # sign would give 2 m1 / (1 - m2), no log 2 m1.
    m1, m2 = 0.01, 0.10
    positive = model.run(stimulus(m1=m1, m2=m2), flat(), bank(0.5), timing())
    negative = model.run(stimulus(m1=-m1, m2=m2), flat(), bank(0.5), timing())
    first = model.first_harmonic((positive.i, positive.q), (negative.i, negative.q))
    expected = GAIN * IPH * math.log((1 + m1 + m2) / (1 - m1 + m2))
    assert first[0] == pytest.approx(0, abs=expected * 1e-5)
    assert first[1] == pytest.approx(expected, rel=1e-5)
    assert first[1] / (2 * GAIN * IPH * m1) == pytest.approx(1 / (1 + m2), rel=1e-3)


def test_log_product_cancels_on_the_2f_zero_crossings():
    m1, m2 = 0.01, 0.10
    reading = model.run(stimulus(m1=m1, m2=m2, theta0_deg=45), flat(), bank(0.5), timing())
    half = m1 / math.sqrt(2)
    expected = GAIN * IPH * math.log((1 + half) / (1 - half))
    assert reading.i == pytest.approx(expected, rel=1e-5)
    assert reading.q == pytest.approx(expected, rel=1e-5)


def test_fade_lowers_the_early_samples():
    m1 = 1e-4
    faded = model.run(stimulus(m1=m1, m2=0.0, fade_length=3 * T), flat(), bank(), timing(20))
    sudden = model.run(stimulus(m1=m1, m2=0.0), flat(), bank(), timing(20))
    # the fade takes (1 - fade) of each of the first three samples of demodulator 90
    light = stimulus(m1=m1, m2=0.0, fade_length=3 * T)
    lost = sum((1 - light.fade(SLOT0 + 2 * SLOT + p * T)) * A * (1 - A) ** (20 - p) for p in range(3))
    assert faded.integrators[1] == pytest.approx(sudden.integrators[1] - GAIN * IPH * m1 * lost, rel=1e-5)
    assert faded.integrators[1] < sudden.integrators[1]


def test_integrator_step_of_the_capacitors():
    unit = 2 * 5.15 ** 2                 # fF, 5 x 5 um MIM
    assert model.integrator_step(unit, 40 * unit) == pytest.approx(1 / 41)
    coupling, array = 2 * 1.15 ** 2, 65 * 2 * 1.15 ** 2
    series = coupling * array / (coupling + array)
    assert model.integrator_step(unit, 40 * unit, coupling, array) == pytest.approx((unit + series) / (41 * unit + series))
    with pytest.raises(model.ModelError):
        model.integrator_step(0, 40 * unit)


def test_integrator_step_from_two_runs():
    a, steady = 0.027, 0.49
    ends = [steady + (1 - a) ** 2 * (start - steady) for start in (0.3, 0.7)]
    assert model.integrator_step_from_runs(0.3, ends[0], 0.7, ends[1], 2) == pytest.approx(a, rel=1e-12)
    assert model.integrator_step_from_runs(0.7, ends[1], 0.3, ends[0], 2) == pytest.approx(a, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.integrator_step_from_runs(0.3, ends[1], 0.7, ends[0], 2)     # runs crossed over
    with pytest.raises(model.ModelError):
        model.integrator_step_from_runs(0.5, 0.5, 0.5, 0.5, 2)
    with pytest.raises(model.ModelError):
        model.integrator_step_from_runs(0.3, float("nan"), 0.7, ends[1], 2)


def test_integrator_step_refuses_close_starts():
    # two runs that began only 15 mV apart (a start value that did not take) are refused
    a, steady = 0.027, 0.49
    starts = (0.4127, 0.4280)
    ends = [steady + (1 - a) ** 2 * (start - steady) for start in starts]
    assert model.integrator_step_from_runs(starts[0], ends[0], starts[1], ends[1], 2) == pytest.approx(a, rel=1e-9)
    for order in ((0, 1), (1, 0)):
        with pytest.raises(model.ModelError):
            model.integrator_step_from_runs(starts[order[0]], ends[order[0]], starts[order[1]], ends[order[1]], 2, apart=0.2)
    wide = (0.35, 0.65)
    ends = [steady + (1 - a) ** 2 * (start - steady) for start in wide]
    assert model.integrator_step_from_runs(wide[1], ends[1], wide[0], ends[0], 2, apart=0.2) == pytest.approx(a, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.integrator_step_from_runs(0.35, ends[0], 0.65, ends[1], 2, apart="x")


@pytest.mark.parametrize("steps", [(A, A, A), (A, A, A, 0.0), (A, A, A, 1.2), (A, A, A, "x")])
def test_bank_refuses_bad_steps(steps):
    with pytest.raises(model.ModelError):
        model.Bank(steps)


# ------------------------------------------------------------------------------------------------
# Trim and comparator
# ------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("code_i, code_q, half, i_steps, q_steps", [
    (33, 32, False, 1, 0), (31, 32, False, -1, 0), (32, 0, False, 0, -32), (32, 63, True, -0.5, 30.5)])
def test_trim_shifts_the_pair_difference_a_step_a_code(code_i, code_q, half, i_steps, q_steps):
    step = 1e-3
    reading = model.run(stimulus(m1=0.0, m2=0.0), flat(), bank(0.5, trim_step=step, code_i=code_i, code_q=code_q, half=half),
                        timing())
    assert reading.i == pytest.approx(i_steps * step, abs=1e-12)
    assert reading.q == pytest.approx(q_steps * step, abs=1e-12)


@pytest.mark.parametrize("code", [64, -1, 1.5, True])
def test_trim_refuses_codes_outside_six_bits(code):
    with pytest.raises(model.ModelError):
        bank(code_i=code)


def test_trim_step_of_the_capacitors():
    # 2 Cc Cu VT / ((Cc + 65 Cu)(Cs + Cc || 65 Cu)), 1 x 1 um units on a 5 x 5 um Cs, VT 0.75 V
    assert model.trim_step_from_capacitors(53.045, 2.645, 2.645, 65, 0.75) == pytest.approx(1.0802e-3, rel=1e-3)


def test_comparator_offset_and_noise():
    assert model.Comparator().decide(1e-4, 0)
    assert not model.Comparator().decide(0, 1e-4)
    assert not model.Comparator(offset=-2e-4).decide(1e-4, 0)
    assert model.Comparator(offset=2e-4).decide(0, 1e-4)
    noisy = model.Comparator(noise=1e-3)
    with pytest.raises(model.ModelError):
        noisy.decide(0, 0)
    first = [noisy.decide(2e-4, 0, rng) for rng in [np.random.default_rng(7)] for _ in range(400)]
    again = [noisy.decide(2e-4, 0, rng) for rng in [np.random.default_rng(7)] for _ in range(400)]
    assert first == again
    assert 0.5 < sum(first) / len(first) < 0.7        # P(z > -0.2) = 0.579
    with pytest.raises(model.ModelError):
        model.Comparator(noise=-1e-3)


# ------------------------------------------------------------------------------------------------
# Timing and figures
# ------------------------------------------------------------------------------------------------

def test_sampling_instants_from_last_falls_of_different_periods():
    delay = 30e-9
    falls = [SLOT0 + 60 * T + SLOT + delay, SLOT0 + 60 * T + 2 * SLOT + delay,
             SLOT0 + 60 * T + 3 * SLOT + delay, SLOT0 + 59 * T + 4 * SLOT + delay]
    found = model.Timing.from_last_falls(SLOT0, F, 60, falls)
    assert found.sampling == pytest.approx([SLOT0 + (k + 1) * SLOT + delay for k in range(4)], abs=1e-15)
    assert found.read == pytest.approx(SLOT0 + 60 * T + 3.5 * SLOT)


@pytest.mark.parametrize("falls", [
    [SLOT0 + SLOT, SLOT0 + 2 * SLOT, SLOT0 + 3 * SLOT],                              # one missing
    [SLOT0 + SLOT, SLOT0 + 2.5 * SLOT, SLOT0 + 3 * SLOT, SLOT0 + 4 * SLOT],          # mid-slot
    [SLOT0 + SLOT, float("nan"), SLOT0 + 3 * SLOT, SLOT0 + 4 * SLOT],
])
def test_sampling_instants_refuse_garbled_falls(falls):
    with pytest.raises(model.ModelError):
        model.Timing.from_last_falls(SLOT0, F, 60, falls)


def test_error_db_is_the_same_in_both_orders():
    assert model.error_db((2e-3, 0), (0, 1e-3)) == pytest.approx(20 * math.log10(2))
    assert model.error_db((0, 1e-3), (2e-3, 0)) == pytest.approx(20 * math.log10(2))
    with pytest.raises(model.ModelError):
        model.error_db((0, 0), (1e-3, 0))
    with pytest.raises(model.ModelError):
        model.error_db((float("nan"), 0), (1e-3, 0))


def test_first_harmonic_is_half_the_difference():
    assert model.first_harmonic((3e-3, -1e-3), (-1e-3, 2e-3)) == pytest.approx((2e-3, -1.5e-3))
    with pytest.raises(model.ModelError):
        model.first_harmonic((3e-3,), (-1e-3, 2e-3))


def test_settled_fraction_against_the_ac_steady_state():
    front = flat()
    assert model.settled_fraction((3e-3, 4e-3), front, IPH, 0.01) == pytest.approx(5e-3 / (2 * GAIN * IPH * 0.01))


def test_pair_spreads_take_0_180_and_90_270():
    spreads = model.pair_spreads_pct((0.0250, 0.0240, 0.0245, 0.0240))
    assert spreads[0] == pytest.approx(200 * 0.0005 / 0.0495)
    assert spreads[1] == pytest.approx(0.0)
    assert model.pair_spreads_pct((0.0245, 0.0240, 0.0250, 0.0240))[0] == pytest.approx(spreads[0])


def test_pair_spreads_refuse_a_missing_or_bad_step():
    with pytest.raises(model.ModelError):
        model.pair_spreads_pct((0.025, 0.025, 0.025))
    with pytest.raises(model.ModelError):
        model.pair_spreads_pct((0.025, float("nan"), 0.025, 0.025))


def test_error_db_known_answers():
    # 10 % more: 0.828 dB; 0.5 dB is a ratio of 1.0593 either way; a turn of the vector alone is 0 dB
    assert model.error_db((3.3e-3, 4.4e-3), (3e-3, 4e-3)) == pytest.approx(20 * math.log10(1.1), abs=1e-12)
    assert model.error_db((3e-3, 4e-3), (3.3e-3, 4.4e-3)) == pytest.approx(20 * math.log10(1.1), abs=1e-12)
    assert model.error_db((5e-3 * 10 ** (0.5 / 20), 0), (0, -5e-3)) == pytest.approx(0.5, abs=1e-12)
    assert model.error_db((4e-3, -3e-3), (3e-3, 4e-3)) == pytest.approx(0.0, abs=1e-12)
    # power and amplitude ratios differ by 2: 1.1 in amplitude is 0.828 dB, not 0.414
    assert model.error_db((1.1e-3, 0), (1e-3, 0)) > 0.8


@pytest.mark.parametrize("model_vector, tran_vector", [((1e-3,), (1e-3, 0)), ((1e-3, 0), (1e-3, None)),
                                                       ((1e-3, float("inf")), (1e-3, 0)), ((0, 0), (0, 0))])
def test_error_db_refuses_missing_or_garbled_vectors(model_vector, tran_vector):
    with pytest.raises(model.ModelError):
        model.error_db(model_vector, tran_vector)


def test_first_harmonic_of_two_runs_keeps_the_1f_and_drops_2f_and_offset():
    # runs A (+1f +2f) and B (-1f +2f) on I and Q: 1f (2.1, -0.7) mV, 2f leak and offset common
    first, leak, offset = (2.1e-3, -0.7e-3), (0.3e-3, 0.05e-3), (0.64e-3, 0.31e-3)
    a = tuple(first[k] + leak[k] + offset[k] for k in (0, 1))
    b = tuple(-first[k] + leak[k] + offset[k] for k in (0, 1))
    assert model.first_harmonic(a, b) == pytest.approx(first, abs=1e-15)
    assert model.first_harmonic(b, a) == pytest.approx((-2.1e-3, 0.7e-3), abs=1e-15)
    assert model.error_db(model.first_harmonic(a, b), first) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("positive, negative", [((1e-3, float("nan")), (0, 0)), ((1e-3, 0, 0), (0, 0)), ((1e-3, 0), ())])
def test_first_harmonic_refuses_garbled_runs(positive, negative):
    with pytest.raises(model.ModelError):
        model.first_harmonic(positive, negative)
