# ================================================================================================
# test_frontend.py -- front-end bandwidth, response per %, select resistance, kick
# ================================================================================================
import math

import pytest

from aroquad import frontend
from aroquad.measure import MeasureError


def band_pass(low, high, points_per_decade=40, top=1.0):
    """|H| of a one-pole high-pass at low times a one-pole low-pass at high, 1 kHz to 10 MHz."""
    rows = []
    for k in range(4 * points_per_decade + 1):
        f = 1e3 * 10 ** (k / points_per_decade)
        gain = top * (f / low) / math.hypot(1, f / low) / math.hypot(1, f / high)
        rows.append((f, gain, 0.0))
    return rows


def write_sweep(path, rows):
    path.write_text("".join(f" {f:.9e}  {g:.9e}  {f:.9e}  {p:.9e}\n" for f, g, p in rows))


# ------------------------------------------------------------------------------------------------
# Upper -3 dB frequency and gain
# ------------------------------------------------------------------------------------------------

def test_upper_corner_of_a_wide_band_pass_is_its_pole():
    assert frontend.upper_3db_hz(band_pass(10.0, 500e3)) == pytest.approx(500e3, rel=2e-3)


def test_upper_corner_is_taken_from_the_peak_above_a_resonance():
    rows = band_pass(10.0, 500e3)
    rows = [(f, g * (2.0 if abs(math.log10(f / 200e3)) < 0.05 else 1.0), p) for f, g, p in rows]
    corner = frontend.upper_3db_hz(rows)
    assert 200e3 < corner < 300e3


def test_a_sweep_that_never_falls_3_db_fails():
    with pytest.raises(MeasureError):
        frontend.upper_3db_hz(band_pass(10.0, 1e9))


def test_falling_frequencies_fail():
    rows = band_pass(10.0, 500e3)
    with pytest.raises(MeasureError):
        frontend.upper_3db_hz(list(reversed(rows)))


def test_gain_at_interpolates_and_refuses_outside():
    rows = [(1e3, 1.0, 0.0), (1e4, 3.0, 0.0), (1e5, 5.0, 0.0)]
    assert frontend.gain_at(rows, math.sqrt(1e3 * 1e4)) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        frontend.gain_at(rows, 1e6)


def test_sweep_round_trip_and_garbled_lines(tmp_path):
    rows = band_pass(10.0, 500e3)
    write_sweep(tmp_path / "ac.csv", rows)
    read = frontend.read_sweep(tmp_path / "ac.csv")
    assert len(read) == len(rows) and read[5][1] == pytest.approx(rows[5][1])
    (tmp_path / "bad.csv").write_text(" 1e3 2e3 3e3\n" * 20)
    with pytest.raises(MeasureError):
        frontend.read_sweep(tmp_path / "bad.csv")
    (tmp_path / "short.csv").write_text(" 1e3 1 1e3 0\n")
    with pytest.raises(MeasureError):
        frontend.read_sweep(tmp_path / "short.csv")


# ------------------------------------------------------------------------------------------------
# Response per %, on-resistance, balance
# ------------------------------------------------------------------------------------------------

def test_response_per_percent():
    # 5.2e8 V/A at 20 nA: 1 % is 0.2 nA, 104 mV
    assert frontend.response_mv_per_pct(5.2e8, 20e-9) == pytest.approx(104.0)
    with pytest.raises(MeasureError):
        frontend.response_mv_per_pct(5.2e8, 0.0)


def test_on_resistance_of_two_devices_in_parallel_in_either_order():
    assert frontend.on_resistance_kohm(1e-4, 4e-4) == pytest.approx(2.0)
    assert frontend.on_resistance_kohm(4e-4, 1e-4) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        frontend.on_resistance_kohm(0.0, 0.0)
    with pytest.raises(MeasureError):
        frontend.on_resistance_kohm(float("nan"), 1e-4)


def test_imbalance_counts_what_the_feedback_branch_takes():
    # 1.6 uA in the pfet, 1.6 uA - 3 pA in the nfet, 3 pA leaving through the deep n-well diode
    assert frontend.imbalance_na(1.6e-6, 1.6e-6 - 3e-12, 0.0, 0.0, -3e-12) == pytest.approx(0.0, abs=1e-9)
    assert frontend.imbalance_na(1.787e-6, 1.441e-6, 0.0, 0.0, 0.0) == pytest.approx(346.0)
    assert frontend.imbalance_na(1.441e-6, 1.787e-6, 0.0, 0.0, 0.0) == pytest.approx(346.0)
    with pytest.raises(MeasureError):
        frontend.imbalance_na(float("inf"), 0.0, 0.0, 0.0, 0.0)


# ------------------------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------------------------

def kicked(size, tau, start=1e-6, stop=4e-6, step=1e-9, level=0.5):
    times = [k * step for k in range(int(stop / step) + 1)]
    aout = [level + (size * math.exp(-(t - start) / tau) if t >= start else 0.0) for t in times]
    return times, aout


def test_kick_left_is_the_exponential_at_the_sampling_instant():
    times, aout = kicked(0.03, 0.4e-6)
    size, left = frontend.kick(times, aout, 1e-6, 3.4e-6)
    assert size == pytest.approx(0.03, rel=1e-6)
    assert left == pytest.approx(math.exp(-(2.4e-6 - 5e-9) / 0.4e-6), rel=1e-3)


def test_kick_of_either_sign():
    times, aout = kicked(-0.02, 0.2e-6)
    size, left = frontend.kick(times, aout, 1e-6, 3.4e-6)
    assert size == pytest.approx(0.02, rel=1e-6)
    assert left == pytest.approx(math.exp(-(2.4e-6 - 5e-9) / 0.2e-6), rel=1e-3)


def test_the_sampling_edge_itself_is_not_counted():
    times, aout = kicked(0.03, 0.1e-6)
    aout = [v - (0.01 if t >= 3.4e-6 else 0.0) for t, v in zip(times, aout)]
    _, left = frontend.kick(times, aout, 1e-6, 3.4e-6)
    assert left < 1e-8


def test_no_kick_or_a_window_outside_the_wave_fails():
    times, aout = kicked(0.0, 0.1e-6)
    with pytest.raises(MeasureError):
        frontend.kick(times, aout, 1e-6, 3.4e-6)
    times, aout = kicked(0.03, 0.1e-6)
    with pytest.raises(MeasureError):
        frontend.kick(times, aout, 1e-6, 5e-6)
    with pytest.raises(MeasureError):
        frontend.kick(times[:2], aout[:2], 1e-6, 3.4e-6)


def test_wave_reader(tmp_path):
    (tmp_path / "w.csv").write_text("".join(f" {k * 1e-9:.6e}  {0.5 + k * 1e-3:.6e}\n" for k in range(20)))
    times, columns = frontend.read_wave(tmp_path / "w.csv", 1)
    assert len(times) == 20 and columns[3][0] == pytest.approx(0.503)
    with pytest.raises(MeasureError):
        frontend.read_wave(tmp_path / "w.csv", 2)


def test_track_length_from_its_edges():
    assert frontend.track_length(5.012e-6, 7.496e-6) == pytest.approx(2.484e-6)
    with pytest.raises(MeasureError):
        frontend.track_length(7.496e-6, 5.012e-6)                # edges swapped
    with pytest.raises(MeasureError):
        frontend.track_length(5.012e-6, float("nan"))
