# ================================================================================================
# frontend.py -- front-end bandwidth, response per % and kick recovery
# ================================================================================================
"""Figures of the front-end bench (benches/frontend.py) from what its runs write.

The .ac sweep is V(AOUT) per unit photocurrent, a band-pass: its upper -3 dB frequency is where the
gain first falls below its peak / sqrt(2) above the peak, interpolated on log frequency. The 1f
response per % of modulation is |V(AOUT)/Iph| at 1f times Iph / 100. The select's on-resistance is
that of its two devices in parallel, 1 / (gds_n + gds_p) at Vds = 0.

Kick: when a demodulator starts to track, its sampling capacitor pulls AOUT by the difference
between the charge it holds and AOUT. The kick is the largest excursion of AOUT from its value just
before the track phase; what is left is the excursion at the sampling instant; the figure is the
ratio in %.
"""

import math
from pathlib import Path

from .measure import MeasureError


def read_sweep(path):
    """Frequency, gain and phase from ngspice's wrdata of two real vectors (a frequency column
    before each)."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}: line with {len(fields)} fields: {line!r}")
        frequency, gain, again, phase = (float(field) for field in fields)
        if again != frequency:
            raise MeasureError(f"{path}: columns disagree on the frequency: {line!r}")
        rows.append((frequency, gain, phase))
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} points")
    return rows


def read_wave(path, columns):
    """Time and the named number of signal columns from wrdata (a time column before each)."""
    times, signals = [], []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}: line with {len(fields)} fields, {2 * columns} expected: {line!r}")
        values = [float(field) for field in fields]
        times.append(values[0])
        signals.append(values[1::2])
    if len(times) < 10:
        raise MeasureError(f"{path}: only {len(times)} points")
    return times, signals


def upper_3db_hz(rows):
    """First frequency above the peak where the gain is peak / sqrt(2), on log frequency."""
    if len(rows) < 3:
        raise MeasureError("too few points for a -3 dB frequency")
    frequencies = [row[0] for row in rows]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    gains = [row[1] for row in rows]
    if not all(math.isfinite(g) and g >= 0 for g in gains):
        raise MeasureError("gain must be finite and non-negative")
    top = max(range(len(rows)), key=lambda k: gains[k])
    edge = gains[top] / math.sqrt(2)
    for k in range(top + 1, len(rows)):
        if gains[k] < edge:
            f0, f1, g0, g1 = frequencies[k - 1], frequencies[k], gains[k - 1], gains[k]
            x = (g0 - edge) / (g0 - g1)
            return math.exp(math.log(f0) + x * (math.log(f1) - math.log(f0)))
    raise MeasureError("the gain does not fall 3 dB below its peak in the sweep")


def gain_at(rows, frequency):
    """Gain at a frequency inside the sweep, interpolated on log frequency."""
    for (f0, g0, _), (f1, g1, _) in zip(rows, rows[1:]):
        if f0 <= frequency <= f1:
            x = (math.log(frequency) - math.log(f0)) / (math.log(f1) - math.log(f0))
            return g0 + x * (g1 - g0)
    raise MeasureError(f"{frequency} Hz is outside the sweep")


def response_mv_per_pct(gain_ohm, iph):
    """1f response per % of modulation, mV: |V/Iph| in V/A times Iph / 100."""
    if not (gain_ohm >= 0 and iph > 0):
        raise MeasureError("gain must be non-negative and the photocurrent positive")
    return 1e3 * gain_ohm * iph * 0.01


def on_resistance_kohm(*conductances):
    """Devices in parallel, kOhm."""
    if not conductances or any(not (g >= 0) for g in conductances) or sum(conductances) <= 0:
        raise MeasureError("conductances must be non-negative with a positive sum")
    return 1e-3 / sum(conductances)


def imbalance_na(i_pfet, i_nfet, i_pseudo, i_reset, i_dnw):
    """KCL gap at the OTA output, nA: the output pfet's drain current less the cascode nfet's, less
    what the pseudo-resistor (source on OUT), the reset switch (source on OUT) and the deep n-well
    diode (cathode on OUT) take from OUT. Device currents in ngspice's signs: a pfet's id leaves its
    drain, an nfet's enters its drain, a diode's runs from anode to cathode."""
    values = (i_pfet, i_nfet, i_pseudo, i_reset, i_dnw)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("branch currents must be finite")
    return 1e9 * abs(i_pfet - i_nfet - i_pseudo + i_reset + i_dnw)


def track_length(start, sample):
    """Time from a track phase's first edge to its sampling edge, s."""
    if not (math.isfinite(start) and math.isfinite(sample)):
        raise MeasureError("edge times must be finite")
    if sample <= start:
        raise MeasureError(f"the sampling edge at {sample:.9g} s does not follow the track's start at {start:.9g} s")
    return sample - start


def kick(times, aout, start, sample, before=5e-9):
    """Kick of a track phase whose first edge crosses mid-supply at start and whose sampling edge
    crosses at sample: (kick in V, fraction left at the sampling instant). Both are read `before`
    ahead of their edges, so that neither edge's own feedthrough counts: AOUT's reference is its
    value at start - before, the kick its largest excursion from it inside the phase, and what is
    left its excursion at sample - before."""
    if not (len(times) == len(aout) and len(times) >= 3):
        raise MeasureError("times and AOUT must be lists of one length")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("times must be rising")
    if not (times[0] <= start - before and start < sample - before and sample <= times[-1]):
        raise MeasureError("the track phase lies outside the waveform")

    def at(t):
        for k in range(1, len(times)):
            if times[k] >= t:
                t0, t1 = times[k - 1], times[k]
                if t1 == t0:
                    return aout[k]
                return aout[k - 1] + (t - t0) / (t1 - t0) * (aout[k] - aout[k - 1])
        return aout[-1]

    reference = at(start - before)
    window = [abs(v - reference) for t, v in zip(times, aout) if start <= t <= sample - before]
    peak = max(window) if window else 0.0
    if peak <= 0:
        raise MeasureError("no kick in the track phase")
    return peak, abs(at(sample - before) - reference) / peak
