# ================================================================================================
# test_noise.py -- folded noise, kT/C and NEM of the I pair
# ================================================================================================
import math

import numpy as np
import pytest

from aroquad import noise

FS = 100e3
A = 1 / 41                      # Cint = 40 Cs
FLOOR = 1e-30


def band_integral(width):
    """Integral of |H|^2 over -width .. width about a multiple of FS (closed form)."""
    return 2 * FS / math.pi * A / (2 - A) * math.atan((2 - A) / A * math.tan(math.pi * width / FS))


def band(centre, width, level=1e-12, top=2e6):
    """Noise only within centre +- width, a floor elsewhere."""
    grid = np.geomspace(1.0, top, 3000)
    grid = grid[(grid < centre - width - 1) | (grid > centre + width + 1)]
    f = np.sort(np.concatenate((grid, [centre - width - 1, centre + width + 1], np.linspace(centre - width, centre + width, 801))))
    s = np.where(np.abs(f - centre) <= width, level, FLOOR)
    return f, s


# ------------------------------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------------------------------

def test_pair_weight_passes_odd_harmonics_and_nulls_even_ones():
    assert noise.pair_weight([FS, 3 * FS, 5 * FS], FS) == pytest.approx([4, 4, 4])
    assert noise.pair_weight([0, 2 * FS, 4 * FS], FS) == pytest.approx([0, 0, 0], abs=1e-12)
    assert noise.pair_weight(FS / 2, FS) == pytest.approx(2)


def test_integrator_power_is_one_at_dc_and_small_between():
    assert noise.integrator_power([0, FS, 7 * FS], FS, A) == pytest.approx([1, 1, 1])
    assert noise.integrator_power(FS / 2, FS, A) == pytest.approx(A * A / (2 - A) ** 2)


# ------------------------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------------------------

def test_white_spectrum_folds_to_twice_its_band_over_the_average():
    # White S0 up to 20 fs: the pair difference doubles it, the average keeps a/(2 - a).
    level, top = 3e-14, 20 * FS
    f = np.geomspace(1.0, top, 2000)
    variance = noise.folded_variance(f, np.full_like(f, level), FS, A)
    assert variance == pytest.approx(2 * level * top * A / (2 - A), rel=1e-3)


def test_noise_at_1f_passes_with_the_pair_weight_four():
    f, s = band(FS, 2e3)
    assert noise.folded_variance(f, s, FS, A) == pytest.approx(4 * 1e-12 * band_integral(2e3), rel=3e-3)


def test_noise_at_3f_passes_as_at_1f():
    f, s = band(3 * FS, 2e3)
    assert noise.folded_variance(f, s, FS, A) == pytest.approx(4 * 1e-12 * band_integral(2e3), rel=3e-3)


def test_noise_at_2f_cancels_in_the_pair():
    at_1f = noise.folded_variance(*band(FS, 2e3), FS, A)
    at_2f = noise.folded_variance(*band(2 * FS, 2e3), FS, A)
    assert at_2f < 2e-3 * at_1f


def test_noise_between_harmonics_is_averaged_away():
    at_1f = noise.folded_variance(*band(FS, 2e3), FS, A)
    between = noise.folded_variance(*band(1.5 * FS, 2e3), FS, A)
    assert between < 0.01 * at_1f


def test_fold_follows_the_integrator_step():
    f = np.geomspace(1.0, 20 * FS, 2000)
    s = np.full_like(f, 1e-14)
    wide, narrow = (noise.folded_variance(f, s, FS, step) for step in (2 * A, A))
    assert wide / narrow == pytest.approx((2 * A / (2 - 2 * A)) / (A / (2 - A)), rel=1e-3)


def one_pole_pair_variance(level, corner, step):
    """var_I in the time domain for a one-pole spectrum level / (1 + (f / corner)^2): the pair's
    autocorrelation weighted by the average's, a (1 - a)^|m| / (2 - a)."""
    def autocorrelation(tau):
        return level * math.pi * corner / 2 * np.exp(-2 * math.pi * corner * np.abs(tau))
    lag = np.arange(-3000, 3001) / FS
    pair = 2 * autocorrelation(lag) - autocorrelation(lag + 0.5 / FS) - autocorrelation(lag - 0.5 / FS)
    return float(np.sum(step * (1 - step) ** np.abs(lag * FS) / (2 - step) * pair))


@pytest.mark.parametrize("corner", [50e3, 500e3])
def test_one_pole_spectrum_folds_as_its_time_domain_answer(corner):
    f = np.geomspace(10.0, 1e9, 2000)
    s = 1e-12 / (1 + (f / corner) ** 2)
    assert noise.folded_variance(f, s, FS, A) == pytest.approx(one_pole_pair_variance(1e-12, corner, A), rel=1e-3)


def test_fold_sees_a_wrong_integrator_step():
    # Cint = 39 Cs instead of 40: 2.5 % more variance, well outside the fold's error.
    f = np.geomspace(10.0, 1e9, 2000)
    s = 1e-12 / (1 + (f / 500e3) ** 2)
    wrong = noise.folded_variance(f, s, FS, 1 / 40)
    assert wrong / one_pole_pair_variance(1e-12, 500e3, A) == pytest.approx(81 / 79, rel=2e-3)


def test_converged_fold_accepts_a_falling_spectrum():
    f = np.geomspace(10.0, 100e6, 1000)
    s = 1e-11 / (1 + (f / 1e6) ** 2)
    variance, share = noise.converged_variance(f, s, FS, A)
    assert share < 0.01
    assert variance == pytest.approx(noise.folded_variance(f, s, FS, A))


def test_converged_fold_refuses_a_sweep_that_stops_in_the_noise():
    f = np.geomspace(10.0, 2e6, 500)
    with pytest.raises(noise.NoiseError, match="not converged"):
        noise.converged_variance(f, np.full_like(f, 1e-14), FS, A)


@pytest.mark.parametrize("top", [90e3, 5 * FS])
def test_sweep_that_stops_low_raises(top):
    f = np.geomspace(10.0, top, 200)
    with pytest.raises(noise.NoiseError, match="stops"):
        noise.folded_variance(f, np.full_like(f, 1e-14), FS, A)


def test_sweep_that_starts_high_raises():
    f = np.geomspace(10e3, 10e6, 200)
    with pytest.raises(noise.NoiseError, match="starts"):
        noise.folded_variance(f, np.full_like(f, 1e-14), FS, A)


@pytest.mark.parametrize("bad", ["negative", "zero", "nan", "garbled", "missing", "short", "unequal", "falling"])
def test_bad_spectrum_raises(bad):
    f = np.geomspace(10.0, 10e6, 200)
    s = np.full_like(f, 1e-14)
    if bad == "negative":
        s[50] = -1e-14
    elif bad == "zero":
        s[50] = 0.0
    elif bad == "nan":
        s[50] = np.nan
    elif bad == "garbled":
        s = ["1e-14"] * 199 + ["1e-14 V"]
    elif bad == "missing":
        f, s = [], []
    elif bad == "short":
        f, s = f[::40], s[::40]
    elif bad == "unequal":
        s = s[:-1]
    elif bad == "falling":
        f = f[::-1]
    with pytest.raises(noise.NoiseError):
        noise.folded_variance(f, s, FS, A)


@pytest.mark.parametrize("step", [0.0, 1.0, -0.1, float("nan")])
def test_bad_integrator_step_raises(step):
    f = np.geomspace(10.0, 10e6, 200)
    with pytest.raises(noise.NoiseError):
        noise.folded_variance(f, np.full_like(f, 1e-14), FS, step)


# ------------------------------------------------------------------------------------------------
# Demodulator capacitors and the average's bandwidth
# ------------------------------------------------------------------------------------------------

DEMOD = """* a demodulator
.subckt demod IN OUT P1 P1E P2 TX VSS
XM1    IN    P1    S     VSS  sky130_fd_pr__nfet_01v8 W=4 L=0.15
XCS    S     B     sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCC    S     TX    sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCI0   OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCI1   OUT   VSS   sky130_fd_pr__cap_mim_m3_1
+ w=5 l=5 $ continued
XCI2   OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends demod
"""


def test_demod_capacitors_by_role():
    sizes = noise.demod_capacitors(DEMOD)
    assert sizes == {"sampling": [(5, 5)], "coupling": [(1, 1)], "integrating": [(5, 5), (5, 5), (6, 6)]}


def test_project_demod_has_cint_of_40_cs_units():
    from pathlib import Path
    sizes = noise.demod_capacitors((Path(__file__).resolve().parent.parent / "spice/demod.sp").read_text())
    assert sizes["integrating"] == 40 * sizes["sampling"]
    assert len(sizes["coupling"]) == 1


@pytest.mark.parametrize("bad", ["no_cell", "unended", "multiplier", "garbled", "no_sampling", "no_integrating", "odd_nodes"])
def test_bad_demod_text_raises(bad):
    text = {
        "no_cell": DEMOD.replace(".subckt demod", ".subckt other"),
        "unended": DEMOD.replace(".ends demod", ""),
        "multiplier": DEMOD.replace("XCI2   OUT   VSS   sky130_fd_pr__cap_mim_m3_1 w=6 l=6", "XCI2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=2"),
        "garbled": DEMOD.replace("w=6 l=6", "w=six l=6"),
        "no_sampling": DEMOD.replace("XCS    S     B", "* XCS S B"),
        "no_integrating": "\n".join(line for line in DEMOD.splitlines() if not line.startswith(("XCI", "+"))),
        "odd_nodes": DEMOD.replace("XCC    S     TX", "XCC    S     OUT"),
    }[bad]
    with pytest.raises(noise.NoiseError):
        noise.demod_capacitors(text)


def test_integrator_step_and_bandwidth_at_cint_40_cs():
    step = noise.integrator_step(53e-15, 40 * 53e-15)
    assert step == pytest.approx(1 / 41)
    assert noise.noise_bandwidth(FS, step) == pytest.approx(617.3, abs=0.1)


def test_bandwidth_is_the_average_of_a_white_sequence():
    # White S0 up to 20 fs folds into 40 Nyquist bands and the pair doubles it: 80 S0 ENBW.
    f = np.geomspace(1.0, 20 * FS, 2000)
    level = 1e-14
    variance = noise.folded_variance(f, np.full_like(f, level), FS, A)
    assert variance == pytest.approx(80 * level * noise.noise_bandwidth(FS, A), rel=1e-3)


@pytest.mark.parametrize("args", [(0.0, 2e-12), (53e-15, -1.0), (float("nan"), 2e-12)])
def test_bad_integrator_capacitors_raise(args):
    with pytest.raises(noise.NoiseError):
        noise.integrator_step(*args)


# ------------------------------------------------------------------------------------------------
# kT/C
# ------------------------------------------------------------------------------------------------

def test_ktc_of_the_pair_at_cint_40_cs():
    cs, kt = 53e-15, noise.BOLTZMANN * 300.15
    sampled, shared = noise.ktc_variance(27.0, cs, 40 * cs)
    assert sampled == pytest.approx(2 * kt / (81 * cs))
    assert shared == pytest.approx(2 * kt * 41 / (40 * 81 * cs))


def test_ktc_follows_absolute_temperature():
    hot = sum(noise.ktc_variance(70.0, 53e-15, 40 * 53e-15))
    cold = sum(noise.ktc_variance(0.0, 53e-15, 40 * 53e-15))
    assert hot / cold == pytest.approx(343.15 / 273.15)


@pytest.mark.parametrize("args", [(-300.0, 53e-15, 2e-12), (27.0, 0.0, 2e-12), (27.0, 53e-15, -2e-12), (float("nan"), 53e-15, 2e-12)])
def test_ktc_bad_input_raises(args):
    with pytest.raises(noise.NoiseError):
        noise.ktc_variance(*args)


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

def test_parts_add_in_either_order():
    small, large = 1e-9, 4e-7
    assert noise.total_variance([small, large]) == pytest.approx(small + large)
    assert noise.total_variance([large, small]) == pytest.approx(small + large)


@pytest.mark.parametrize("parts", [[], [1e-9, -1e-12], [1e-9, float("nan")], [1e-9, None]])
def test_bad_parts_raise(parts):
    with pytest.raises(noise.NoiseError):
        noise.total_variance(parts)


def test_nem_is_sigma_over_twice_the_1f_amplitude():
    gain = 1.05                  # V at AOUT per unit modulation
    assert noise.nem_pct((2 * gain * 1e-3) ** 2, gain) == pytest.approx(0.1)


@pytest.mark.parametrize("args", [(-1e-9, 1.0), (1e-9, 0.0), (float("nan"), 1.0), (1e-9, float("inf"))])
def test_nem_bad_input_raises(args):
    with pytest.raises(noise.NoiseError):
        noise.nem_pct(*args)


def test_shot_density_at_20_na():
    assert noise.shot_density(20e-9) == pytest.approx(6.4087e-27, rel=1e-4)
    with pytest.raises(noise.NoiseError):
        noise.shot_density(0.0)


# ------------------------------------------------------------------------------------------------
# ngspice's noise spectra
# ------------------------------------------------------------------------------------------------

def raw_bytes(vectors, flags="real", points=None):
    """A binary ngspice raw file of one plot."""
    names = list(vectors)
    points = len(vectors[names[0]]) if points is None else points
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    return ("\n".join(head) + "\nBinary:\n").encode() + body


def spectra():
    f = np.geomspace(10.0, 100e6, 50)
    pixel_q1, pixel_q1_id = np.full_like(f, 3e-6), np.full_like(f, 2.9e-6)
    hda_m1 = np.full_like(f, 1e-6)
    shot, shot_thermal = np.full_like(f, 4e-6), np.full_like(f, 4e-6)
    diode = np.full_like(f, 5e-8)
    total = np.sqrt(pixel_q1 ** 2 + hda_m1 ** 2 + shot ** 2 + diode ** 2)
    return {"frequency": f, "inoise_spectrum": total / 5e7,
            "onoise.m.xana.xpixel.x1.xq1.mnfet": pixel_q1, "onoise.m.xana.xpixel.x1.xq1.mnfet.id": pixel_q1_id,
            "onoise.m.xana.xhda.x1.xm1.mnfet": hda_m1, "onoise_rshot": shot, "onoise_rshot_thermal": shot_thermal,
            "onoise_d.xpd.ddiode": diode, "onoise_spectrum": total}


GROUPS = {"shot": "onoise_rshot", "pixel": ".xana.xpixel.", "hda": ".xana.xhda."}


def test_read_raw_returns_every_vector():
    vectors = spectra()
    read = noise.read_raw(raw_bytes(vectors))
    assert set(read) == set(vectors)
    assert read["onoise_rshot"] == pytest.approx(vectors["onoise_rshot"])
    assert read["frequency"] == pytest.approx(vectors["frequency"])


@pytest.mark.parametrize("bad", ["truncated", "no_binary", "complex", "points", "garbled"])
def test_bad_raw_raises(bad):
    data = raw_bytes(spectra())
    if bad == "truncated":
        data = data[:-8]
    elif bad == "no_binary":
        data = data.replace(b"Binary:", b"Values:")
    elif bad == "complex":
        data = raw_bytes(spectra(), flags="complex")
    elif bad == "points":
        data = raw_bytes(spectra(), points=49)
    elif bad == "garbled":
        data = data.replace(b"No. Variables: 9", b"No. Variables: nine")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(data)


def test_device_totals_leave_out_the_parts():
    assert set(noise.device_totals(spectra())) == {
        "onoise.m.xana.xpixel.x1.xq1.mnfet", "onoise.m.xana.xhda.x1.xm1.mnfet", "onoise_rshot", "onoise_d.xpd.ddiode"}


def test_groups_hold_their_sources_and_the_rest():
    vectors = spectra()
    sums = noise.group_densities(vectors, GROUPS)
    assert sums["pixel"] == pytest.approx(np.full(50, 9e-12))
    assert sums["hda"] == pytest.approx(np.full(50, 1e-12))
    assert sums["shot"] == pytest.approx(np.full(50, 16e-12))
    assert sums["rest"] == pytest.approx(np.full(50, 2.5e-15))


def test_groups_in_either_order_give_the_same_sums():
    forward = noise.group_densities(spectra(), GROUPS)
    backward = noise.group_densities(spectra(), dict(reversed(list(GROUPS.items()))))
    for label in forward:
        assert forward[label] == pytest.approx(backward[label])


def test_groups_that_miss_a_source_raise():
    vectors = spectra()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 1.1
    with pytest.raises(noise.NoiseError, match="add up"):
        noise.group_densities(vectors, GROUPS)


def test_empty_group_raises():
    with pytest.raises(noise.NoiseError, match="no noise source in bias"):
        noise.group_densities(spectra(), {**GROUPS, "bias": ".xana.xbias."})


def test_spectra_without_the_total_raise():
    vectors = spectra()
    del vectors["onoise_spectrum"]
    with pytest.raises(noise.NoiseError):
        noise.group_densities(vectors, GROUPS)


# ------------------------------------------------------------------------------------------------
# The fold through the I pair against the pair itself, in time
# ------------------------------------------------------------------------------------------------

def pair_in_time(signal, periods, a=A, t0=0.3e-6):
    """I = V0 - V180 of two samplers of signal(t), at t0 + nT and half a period later, each shared
    into its integrator once a period: y' = (1 - a) y + a x. One value of I a period."""
    n = np.arange(periods)
    x0 = signal(t0 + n / FS)
    x180 = signal(t0 + n / FS + 0.5 / FS)
    y0 = y180 = 0.0
    out = np.empty(periods)
    for k in range(periods):
        y0 = (1 - a) * y0 + a * x0[k]
        y180 = (1 - a) * y180 + a * x180[k]
        out[k] = y0 - y180
    return out


def test_fold_through_the_i_pair_matches_the_pair_in_time():
    # Signal: 1 % of 1f at AOUT, 0.2 V per unit modulation, sampled at its crest: I = 2 x 2 mV.
    gain = 0.2
    t0 = 0.25 / FS
    signal = pair_in_time(lambda t: gain * 0.01 * np.sin(2 * np.pi * FS * t), 2000, t0=t0)
    assert signal[-1] == pytest.approx(2 * gain * 0.01, rel=1e-9)
    # Noise: a 30 uV tone at 1f + 50 Hz, 2000 periods a beat, over 40 beats after 1000 periods.
    tone, beat = 30e-6, 2000
    wander = pair_in_time(lambda t: tone * np.sin(2 * np.pi * (FS + FS / beat) * t + 0.4), 1000 + 40 * beat, t0=t0)
    variance = float(np.mean(wander[1000:] ** 2))
    # The fold: the tone's power tone^2 / 2 spread evenly over +-20 Hz about it
    width = 20.0
    f, s = band(FS + FS / beat, width, level=tone ** 2 / 2 / (2 * width))
    folded = noise.folded_variance(f, s, FS, A)
    assert folded == pytest.approx(variance, rel=5e-3)
    # NEM: the modulation whose I equals sigma_I, from the pair in time and from the fold
    nem_time = 100 * math.sqrt(variance) / (signal[-1] / 0.01)
    assert noise.nem_pct(folded, gain) == pytest.approx(nem_time, rel=5e-3)


def test_fold_through_the_i_pair_cancels_the_2f_in_time_too():
    tone, beat = 30e-6, 2000
    wander = pair_in_time(lambda t: tone * np.sin(2 * np.pi * (2 * FS + FS / beat) * t + 0.4), 1000 + 10 * beat)
    at_1f = pair_in_time(lambda t: tone * np.sin(2 * np.pi * (FS + FS / beat) * t + 0.4), 1000 + 10 * beat)
    assert np.mean(wander[1000:] ** 2) < 1e-3 * np.mean(at_1f[1000:] ** 2)


# ------------------------------------------------------------------------------------------------
# The bench's arithmetic
# ------------------------------------------------------------------------------------------------

def test_gain_per_unit_m_is_the_transfer_times_the_light():
    # |V/Iph| = 5.2e8 V/A at 20 nA: 10.4 V per unit m, 104 mV per %
    assert noise.gain_per_unit_m(5.2e8, 20e-9) == pytest.approx(10.4)
    for args in [(0.0, 20e-9), (5.2e8, 0.0), (float("nan"), 20e-9), (5.2e8, None)]:
        with pytest.raises(noise.NoiseError):
            noise.gain_per_unit_m(*args)


def test_density_at_interpolates_log_log():
    f = np.array([1e4, 1e5, 1e6])
    density = np.array([1e-6, 1e-7, 1e-8])               # 1/f in amplitude
    assert noise.density_at(f, density, 1e5) == pytest.approx(1e-7)
    assert noise.density_at(f, density, 10 ** 4.5) == pytest.approx(10 ** -6.5)
    assert noise.density_at(f, density, 2e5) == pytest.approx(5e-8)


@pytest.mark.parametrize("f, density, at", [([1e4, 1e5], [1e-6, 1e-7], 2e5), ([1e4, 1e5], [1e-6, 0.0], 5e4),
                                            ([1e4, 1e5], [1e-6], 5e4), ([1e5, 1e4], [1e-6, 1e-7], 5e4),
                                            ([1e4, 1e5], [1e-6, float("nan")], 5e4), (["a", 1e5], [1e-6, 1e-7], 5e4),
                                            ([0.0, 1e5], [1e-6, 1e-7], 5e4)])
def test_density_at_refuses_what_it_cannot_read(f, density, at):
    with pytest.raises(noise.NoiseError):
        noise.density_at(f, density, at)


def test_rms_over_a_flat_sweep():
    f = np.linspace(0.0, 1e6, 101)
    assert noise.rms_over_sweep(f, np.full_like(f, 10e-9)) == pytest.approx(10e-6)
    with pytest.raises(noise.NoiseError):
        noise.rms_over_sweep(f[::-1], np.full_like(f, 10e-9))
    with pytest.raises(noise.NoiseError):
        noise.rms_over_sweep(f, np.full(100, 10e-9))
    with pytest.raises(noise.NoiseError):
        noise.rms_over_sweep(f, np.where(f > 5e5, -10e-9, 10e-9))
    with pytest.raises(noise.NoiseError):
        noise.rms_over_sweep(f - 1.0, np.full_like(f, 10e-9))   # below 0 Hz


def test_shot_conductance_turns_4ktr_into_2qi():
    g = noise.shot_conductance(20e-9, 27.0, 1e3)
    assert 4 * noise.BOLTZMANN * 300.15 * 1e3 * g ** 2 == pytest.approx(noise.shot_density(20e-9))
    assert noise.shot_conductance(20e-9, 27.0, 4e3) == pytest.approx(g / 2)
    for args in [(20e-9, -300.0, 1e3), (20e-9, 27.0, 0.0), (0.0, 27.0, 1e3), (20e-9, None, 1e3)]:
        with pytest.raises(noise.NoiseError):
            noise.shot_conductance(*args)


def test_shot_check_refers_the_output_to_the_light():
    transfer = 5.2e8
    output = transfer * math.sqrt(noise.shot_density(20e-9))
    assert noise.check_shot(output, transfer, 20e-9) == pytest.approx(noise.shot_density(20e-9))
    with pytest.raises(noise.NoiseError):
        noise.check_shot(output * math.sqrt(2), transfer, 20e-9)          # twice the power
    with pytest.raises(noise.NoiseError):
        noise.check_shot(output, transfer, 10e-9)                          # half the light
    with pytest.raises(noise.NoiseError):
        noise.check_shot(float("nan"), transfer, 20e-9)


def test_pair_capacitances_by_role():
    sizes = {"sampling": [(5.0, 5.0)], "coupling": [(1.0, 1.0)], "integrating": [(5.0, 5.0)] * 40}
    measured = {(5.0, 5.0): 53.045e-15, (1.0, 1.0): 2.645e-15}
    cs, cint = noise.pair_capacitances(sizes, measured)
    assert cs == pytest.approx(55.69e-15)
    assert cint == pytest.approx(40 * 53.045e-15)
    without = noise.pair_capacitances({**sizes, "coupling": []}, measured)
    assert without == pytest.approx((53.045e-15, 40 * 53.045e-15))


@pytest.mark.parametrize("measured", [{(5.0, 5.0): 53e-15}, {(5.0, 5.0): 53e-15, (1.0, 1.0): float("nan")},
                                      {(5.0, 5.0): -53e-15, (1.0, 1.0): 2.6e-15}])
def test_pair_capacitances_refuse_missing_or_garbled_sizes(measured):
    sizes = {"sampling": [(5.0, 5.0)], "coupling": [(1.0, 1.0)], "integrating": [(5.0, 5.0)] * 40}
    with pytest.raises(noise.NoiseError):
        noise.pair_capacitances(sizes, measured)
