# ================================================================================================
# model.py -- behavioural model of the channel: log pixel, front end, demodulators
# ================================================================================================
"""Behavioural model of one channel, in the order the signal passes through it.

    light        I(t) = IPH (1 + fade(t) (m1 sin w(t - t_mz) - m2 cos 2w(t - t_mz)))
    pixel        u(t) = ln(I(t) / IPH)          the log comes before any dynamics (review R1)
    front end    AOUT(t) = VREF + IPH sum_k Re(H(k f) U_k e^(j k w (t - t_mz))),  k = 1 .. K
    sampler k    x_k = AOUT(t_k + p T)          P1E_k falls, once a period
    share k      V_k <- (1 - a_k) V_k + a_k (x_k + shift_k)        in slot k + 2
    outputs      I = V0 - V180,  Q = V90 - V270, read in slot 3 of the last period

H(f) is the small-signal V(AOUT) / I_ph of pixel and amplifier from the .ac at the corner, so
IPH H(f) is AOUT per neper of light and the pixel's slope n U_T is folded into it. U_k are the
Fourier coefficients of u over one period with the fade held at its value at the sampling instant.
The DC of u is dropped: the amplifier blocks it, and a level common to the four integrators
leaves I and Q.

Left out: the front end's transient while the fade moves (the envelope reaches AOUT delayed by the
group delay, ~0.5 us against a 30 us fade), harmonics of the log above K (the 9f is ~1e-5 of the
1f), the front end's own nonlinearity (the amplifier at ~0.1 V of 2f, the pixel's pole moving
with the current), switch pedestals, kickback and leakage (offsets), mismatch and noise.

Trim and comparator are parameters for the calibration: a pair's difference moves by one trim step
per code from code 32, and down by half a step with HALF (spice/trim_dac.sp); the comparator decides on
the difference of its inputs plus its offset and a Gaussian noise sample. Both default to zero.
"""

import dataclasses
import math

import numpy as np

HARMONICS = 7                 # front-end response taken at 1f .. 7f
POINTS = 256                  # samples of one period for the log's Fourier coefficients
ZERO_CODE = 32                # trim code of zero shift
BITS = 6


class ModelError(ValueError):
    """Parameters or inputs that can't give a model run."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{name} = {value!r} is not finite")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise ModelError(f"{name} = {value!r} is not positive")
    return number


# ------------------------------------------------------------------------------------------------
# Light
# ------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stimulus:
    """Photocurrent with its 1f and 2f terms, faded in by a raised cosine from fade_start."""

    iph: float
    m1: float
    m2: float
    frequency: float
    modulation_zero: float
    fade_start: float
    fade_length: float

    def __post_init__(self):
        _positive("iph", self.iph)
        _positive("frequency", self.frequency)
        _finite("m1", self.m1)
        _finite("m2", self.m2)
        _finite("modulation_zero", self.modulation_zero)
        _finite("fade_start", self.fade_start)
        if _finite("fade_length", self.fade_length) < 0:
            raise ModelError("fade_length can't be negative")
        if abs(self.m1) + abs(self.m2) >= 1:
            raise ModelError("modulation of 100 % or more leaves no photocurrent")

    def fade(self, t):
        t = np.asarray(t, dtype=float)
        if self.fade_length == 0:
            return np.where(t < self.fade_start, 0.0, 1.0)
        rising = 0.5 * (1 - np.cos(np.pi * (t - self.fade_start) / self.fade_length))
        return np.where(t < self.fade_start, 0.0, np.where(t < self.fade_start + self.fade_length, rising, 1.0))

    def modulation(self, t, depth=1.0):
        """The relative modulation x at time t, scaled by depth (the fade)."""
        w = 2 * np.pi * self.frequency
        tau = np.asarray(t, dtype=float) - self.modulation_zero
        return depth * (self.m1 * np.sin(w * tau) - self.m2 * np.cos(2 * w * tau))

    def photocurrent(self, t):
        return self.iph * (1 + self.modulation(t, self.fade(t)))


# ------------------------------------------------------------------------------------------------
# Pixel and front end
# ------------------------------------------------------------------------------------------------

def log_harmonics(stimulus, depth, harmonics=HARMONICS):
    """U_k, k = 1 .. harmonics: u(tau) = ln(1 + depth x(tau)) = U_0 + sum Re(U_k e^(j k w tau)), tau from
    the modulation's phase zero; one row for each depth."""
    depth = np.atleast_1d(np.asarray(depth, dtype=float))
    tau = np.arange(POINTS) / POINTS / stimulus.frequency
    x = stimulus.modulation(tau + stimulus.modulation_zero)
    u = np.log1p(depth[:, None] * x[None, :])
    spectrum = np.fft.rfft(u, axis=1) / POINTS
    return 2 * spectrum[:, 1:harmonics + 1]


@dataclasses.dataclass(frozen=True)
class FrontEnd:
    """Pixel, amplifier and load: V(AOUT) / I_ph at 1f, 2f, ... from the .ac, in V/A."""

    response: tuple
    frequency: float

    def __post_init__(self):
        _positive("frequency", self.frequency)
        values = tuple(complex(value) for value in self.response)
        if len(values) < 5:
            raise ModelError(f"the front end needs its response at 1f to at least 5f, got {len(values)} harmonics")
        if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
            raise ModelError("front-end response is not finite")
        if values[0] == 0:
            raise ModelError("front end has no gain at 1f")
        object.__setattr__(self, "response", values)

    @classmethod
    def from_table(cls, frequencies, real, imaginary, fundamental):
        """The response at the harmonics of fundamental from an .ac table; each harmonic must be a point."""
        f = np.asarray(frequencies, dtype=float)
        re = np.asarray(real, dtype=float)
        im = np.asarray(imaginary, dtype=float)
        if not (f.shape == re.shape == im.shape) or f.ndim != 1 or f.size == 0:
            raise ModelError("the .ac table needs equal columns of frequency, real and imaginary part")
        if not (np.all(np.isfinite(f)) and np.all(np.isfinite(re)) and np.all(np.isfinite(im))):
            raise ModelError("the .ac table holds a value that is not finite")
        response = []
        for k in range(1, HARMONICS + 1):
            hit = np.flatnonzero(np.isclose(f, k * fundamental, rtol=1e-9, atol=0))
            if hit.size != 1:
                if k <= 5:
                    raise ModelError(f"the .ac table has no single point at {k}f = {k * fundamental:g} Hz")
                break
            response.append(complex(re[hit[0]], im[hit[0]]))
        return cls(tuple(response), fundamental)

    def aout(self, stimulus, t):
        """AOUT less its operating point at the instants t, with the fade held at each instant."""
        if not math.isclose(stimulus.frequency, self.frequency, rel_tol=1e-12):
            raise ModelError("front-end response is for another modulation frequency")
        t = np.asarray(t, dtype=float)
        harmonics = len(self.response)
        coefficients = log_harmonics(stimulus, stimulus.fade(t.ravel()), harmonics)
        k = np.arange(1, harmonics + 1)
        rotation = np.exp(2j * np.pi * stimulus.frequency * np.outer(t.ravel() - stimulus.modulation_zero, k))
        values = stimulus.iph * np.real(coefficients * np.asarray(self.response)[None, :] * rotation).sum(axis=1)
        return values.reshape(t.shape)


# ------------------------------------------------------------------------------------------------
# Demodulator bank
# ------------------------------------------------------------------------------------------------

def integrator_step(sampling, integrating, coupling=0.0, array=0.0):
    """a of one share: the sampling capacitor with the trim coupling unit in series with its array,
    against the integrating capacitor."""
    sampling = _positive("sampling capacitance", sampling)
    integrating = _positive("integrating capacitance", integrating)
    coupling = _finite("coupling capacitance", coupling)
    array = _finite("array capacitance", array)
    if coupling < 0 or array < 0:
        raise ModelError("coupling capacitances can't be negative")
    series = coupling * array / (coupling + array) if coupling > 0 and array > 0 else 0.0
    return (sampling + series) / (sampling + series + integrating)


def integrator_step_from_runs(start_a, end_a, start_b, end_b, shares, apart=0.0):
    """a of one share from two runs of an integrator over the same shares from two start values:
    each share is V' = (1 - a) V + a x, so the difference of the runs shrinks by (1 - a)^shares.
    The starts must lie at least apart (V) from each other: close starts leave the simulator's
    charge error in a."""
    values = [_finite("integrator reading", value) for value in (start_a, end_a, start_b, end_b)]
    if not isinstance(shares, (int, np.integer)) or isinstance(shares, bool) or shares < 1:
        raise ModelError(f"shares = {shares!r} is not a whole number of at least 1")
    if values[0] == values[2]:
        raise ModelError("two runs from one start give no slope")
    if abs(values[0] - values[2]) < _finite("apart", apart):
        raise ModelError(f"the runs started {values[0]:.6g} and {values[2]:.6g} V, less than {apart:.6g} V apart")
    ratio = (values[1] - values[3]) / (values[0] - values[2])
    if not 0 < ratio < 1:
        raise ModelError(f"the runs' difference went from {values[0] - values[2]:.6g} to {values[1] - values[3]:.6g} V: "
                         "no settling integrator")
    return 1 - ratio ** (1 / shares)


def trim_step_from_capacitors(sampling, coupling, unit, units, swing):
    """Shift of a pair's difference a code step: two units of the array toggle by the trim swing VT,
    through the coupling unit in series with the array, onto the sampling node."""
    sampling, coupling, unit, swing = (_positive(name, value) for name, value in
                                       (("sampling", sampling), ("coupling", coupling), ("unit", unit), ("swing", swing)))
    if int(units) != units or units < 1:
        raise ModelError(f"units = {units!r} is not a whole positive number")
    array = units * unit
    series = coupling * array / (coupling + array)
    return 2 * coupling * unit * swing / ((coupling + array) * (sampling + series))


@dataclasses.dataclass(frozen=True)
class Bank:
    """Four demodulators (0, 90, 180, 270 deg) and the trims of the I and Q pairs."""

    steps: tuple                         # a of each demodulator
    trim_step: float = 0.0               # V of pair difference a code
    code_i: int = ZERO_CODE
    code_q: int = ZERO_CODE
    half: bool = False

    def __post_init__(self):
        steps = tuple(_finite("integrator step", value) for value in self.steps)
        if len(steps) != 4:
            raise ModelError(f"four integrator steps are needed, got {len(steps)}")
        if not all(0 < value < 1 for value in steps):
            raise ModelError(f"integrator steps {steps} are not all between 0 and 1")
        object.__setattr__(self, "steps", steps)
        _finite("trim_step", self.trim_step)
        for name in ("code_i", "code_q"):
            code = getattr(self, name)
            if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < 2 ** BITS:
                raise ModelError(f"{name} = {code!r} is not a {BITS}-bit code")

    def shifts(self):
        """Steady-state shift of each integrator; each pair's difference is (code - 32 - half/2) steps."""
        pair = [(code - ZERO_CODE - 0.5 * bool(self.half)) * self.trim_step for code in (self.code_i, self.code_q)]
        return (pair[0] / 2, pair[1] / 2, -pair[0] / 2, -pair[1] / 2)


@dataclasses.dataclass(frozen=True)
class Comparator:
    offset: float = 0.0
    noise: float = 0.0                   # V rms at the input

    def __post_init__(self):
        _finite("offset", self.offset)
        if _finite("noise", self.noise) < 0:
            raise ModelError("comparator noise can't be negative")

    def decide(self, plus, minus, rng=None):
        """True when plus - minus, with the offset and a noise sample, is above zero."""
        drawn = 0.0
        if self.noise > 0:
            if rng is None:
                raise ModelError("a noisy comparator needs a seeded generator")
            drawn = self.noise * rng.standard_normal()
        return bool(plus - minus + self.offset + drawn > 0)


# ------------------------------------------------------------------------------------------------
# Clocking
# ------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Timing:
    """Slot 0 starts as the preset slot ends; demodulator k tracks in slot k, samples as P1E_k falls
    (sampling[k], in period 0) and shares in slot k + 2 modulo 4. Demodulators 180 and 270 first share
    in period 0 what their Cs kept from the preset."""

    slot0: float
    frequency: float
    periods: int
    sampling: tuple

    def __post_init__(self):
        _finite("slot0", self.slot0)
        _positive("frequency", self.frequency)
        if not isinstance(self.periods, (int, np.integer)) or isinstance(self.periods, bool) or self.periods < 1:
            raise ModelError(f"periods = {self.periods!r} is not a whole number of at least 1")
        instants = tuple(_finite("sampling instant", value) for value in self.sampling)
        if len(instants) != 4:
            raise ModelError(f"four sampling instants are needed, got {len(instants)}")
        for k, instant in enumerate(instants):
            if not self.slot0 + k * self.slot < instant < self.slot0 + (k + 1.5) * self.slot:
                raise ModelError(f"demodulator {k} samples at {instant:.9g} s, outside its slot {k} of period 0")
        object.__setattr__(self, "sampling", instants)

    @property
    def period(self):
        return 1 / self.frequency

    @property
    def slot(self):
        return self.period / 4

    @property
    def read(self):
        """Slot 3 of the last period, where every integrator has shared equally often."""
        return self.slot0 + self.periods * self.period + 3.5 * self.slot

    @classmethod
    def from_last_falls(cls, slot0, frequency, periods, falls):
        """Sampling instants of period 0 from the last P1E_k falls of a run, which come from
        different periods."""
        period = 1 / frequency
        instants = []
        for k, fall in enumerate(falls):
            fall = _finite("P1E fall", fall)
            nominal = slot0 + (k + 1) * period / 4
            whole = round((fall - nominal) / period)
            instant = fall - whole * period
            if abs(instant - nominal) > period / 8:
                raise ModelError(f"P1E_{k} falls {1e9 * (instant - nominal):.1f} ns from its slot edge")
            instants.append(instant)
        return cls(slot0, frequency, periods, tuple(instants))

    def events(self):
        """(time, kind, demodulator) in time order up to the read: 'sample' and 'share'."""
        events = []
        for k in range(4):
            for p in range(self.periods + 2):
                sample = self.sampling[k] + p * self.period
                share = self.slot0 + (k + 2) % 4 * self.slot + p * self.period
                if sample < self.read:
                    events.append((sample, 0, k))
                if share < self.read:
                    events.append((share, 1, k))
        return [(time, ("sample", "share")[kind], k) for time, kind, k in sorted(events)]


# ------------------------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Reading:
    i: float
    q: float
    integrators: tuple
    shares: tuple


def run(stimulus, front_end, bank, timing):
    """I and Q at the read instant, every integrator starting from the preset level (zero)."""
    events = timing.events()
    instants = np.array([time for time, kind, _ in events if kind == "sample"])
    aout = iter(front_end.aout(stimulus, instants)) if instants.size else iter(())
    held = [0.0] * 4                     # Cs after the preset holds the integrator's level
    integrators = [0.0] * 4
    shares = [0] * 4
    shifts = bank.shifts()
    for _, kind, k in events:
        if kind == "sample":
            held[k] = float(next(aout))
        else:
            a = bank.steps[k]
            integrators[k] = (1 - a) * integrators[k] + a * (held[k] + shifts[k])
            held[k] = integrators[k]
            shares[k] += 1
    return Reading(integrators[0] - integrators[2], integrators[1] - integrators[3], tuple(integrators), tuple(shares))


def settled_fraction(first, front_end, iph, m1):
    """The 1f vector against its steady state through an ideal sampler, 2 |H(f)| IPH m1."""
    ideal = 2 * abs(front_end.response[0]) * _positive("iph", iph) * _positive("|m1|", abs(m1))
    return math.hypot(*first) / ideal


def _vector(name, values):
    """A 1f vector (I, Q) of two finite numbers."""
    try:
        values = tuple(values)
    except TypeError:
        raise ModelError(f"{name} 1f vector {values!r} is not a pair") from None
    if len(values) != 2:
        raise ModelError(f"{name} 1f vector needs I and Q, got {len(values)} values")
    return tuple(_finite(f"{name} 1f", value) for value in values)


def error_db(model, transistors):
    """|20 log10(|model| / |transistors|)| of two 1f vectors (I, Q): their sizes alone."""
    model, transistors = _vector("model", model), _vector("transistor", transistors)
    size_model, size_transistors = math.hypot(*model), math.hypot(*transistors)
    if size_model == 0 or size_transistors == 0:
        raise ModelError("a 1f vector of zero has no error in dB")
    return abs(20 * math.log10(size_model / size_transistors))


def first_harmonic(positive, negative):
    """(A - B) / 2 on I and Q of two runs whose 1f has opposite signs and whose 2f is the same."""
    values = (*positive, *negative)
    if len(positive) != 2 or len(negative) != 2 or not all(math.isfinite(value) for value in values):
        raise ModelError("each run needs a finite I and Q")
    return ((positive[0] - negative[0]) / 2, (positive[1] - negative[1]) / 2)


def pair_spreads_pct(steps):
    """Spread of the integrator step a within the I pair (0, 180) and the Q pair (90, 270), in % of the
    pair's mean: a step mismatch turns a change of the 2f's level at the sampler into I and Q until the
    integrators settle."""
    steps = tuple(steps)
    if len(steps) != 4 or not all(math.isfinite(a) and 0 < a < 1 for a in steps):
        raise ModelError("four integrator steps between 0 and 1 are needed")
    return tuple(200 * abs(steps[k] - steps[k + 2]) / (steps[k] + steps[k + 2]) for k in (0, 1))
