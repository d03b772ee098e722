# ================================================================================================
# noise.py -- folded noise and sampled kT/C of a demodulator pair
# ================================================================================================
"""Noise of I = V0 - V180, an estimate from a .noise spectrum (ngspice has no periodic noise analysis).

Demodulator 0 samples AOUT at t0 + nT, demodulator 180 at t0 + nT + T/2 (fs = 1/T = 100 kHz); each
shares its sample into its integrator once a period, y' = (1 - a) y + a x with a = Cs / (Cs + Cint).
Both integrators see the same a, so I is the same one-pole filter on the sampled pair difference
d_n = x(t0 + nT) - x(t0 + nT + T/2). With S(f) the one-sided density of AOUT (V^2/Hz):

    var_I = integral over f > 0 of  S(f) |1 - exp(-j pi f / fs)|^2 |H(f)|^2 df
            |H(f)|^2 = a^2 / (1 - 2 (1 - a) cos(2 pi f / fs) + (1 - a)^2)

|H|^2 repeats every fs, so the integral is taken as the folded spectrum over 0 .. fs/2,
F(nu) = sum over k of W S at k fs + nu and k fs - nu (W the pair weight), times |H(nu)|^2.
The pair weight is 4 at odd multiples of fs and 0 at even ones: the 1f and its odd harmonics pass,
the 2f and the even ones cancel. S is interpolated log-log between the sweep's points, held at its
first value below the sweep and taken as zero above it.

The average's equivalent noise bandwidth is (fs/2) a/(2 - a), 617 Hz at a = 1/41: a noise of
one-sided density S near the 1f gives var_I = 8 S ENBW, the I output of a 1f amplitude A is 2A.

Sampled kT/C, per demodulator and period: kT/Cs on the sample (through a), and on sharing,
kT Cs / (Cint (Cs + Cint)) straight on the output. Through the filter a white sequence added to x
gives a/(2 - a) of its variance, one added to y gives 1/(a (2 - a)); the pair has two of each.

NEM (noise-equivalent modulation) = sigma_I / (2 x 1f amplitude at AOUT per unit modulation).
"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class NoiseError(ValueError):
    """A spectrum or a figure that can't give a noise estimate."""


# ------------------------------------------------------------------------------------------------
# Weights
# ------------------------------------------------------------------------------------------------

def pair_weight(f, fs):
    """|1 - exp(-j pi f / fs)|^2: the half-period difference V0 - V180."""
    return 2.0 - 2.0 * np.cos(np.pi * np.asarray(f, dtype=float) / fs)


def integrator_power(f, fs, a):
    """|H|^2 of y' = (1 - a) y + a x, sampled at fs."""
    b = 1.0 - a
    return a * a / (1.0 - 2.0 * b * np.cos(2.0 * np.pi * np.asarray(f, dtype=float) / fs) + b * b)


def _check_rate(fs, a):
    if not (math.isfinite(fs) and fs > 0):
        raise NoiseError(f"sampling rate {fs!r} is not a positive number")
    if not (math.isfinite(a) and 0 < a < 1):
        raise NoiseError(f"integrator step a = {a!r} is outside 0 .. 1")


def _sweep(f, s, points, from_dc=False):
    """Frequencies and a density as float arrays: equal 1-D arrays of >= points finite values, the
    frequencies rising and positive (from 0 Hz with from_dc). The density's sign is the caller's to
    judge."""
    try:
        f = np.asarray(f, dtype=float)
        s = np.asarray(s, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("spectrum is not numeric") from None
    if f.ndim != 1 or s.shape != f.shape or f.size < points:
        raise NoiseError(f"spectrum needs two equal 1-D arrays of >= {points} points, got {f.shape} and {s.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError("spectrum holds a value that is not finite")
    if f[0] < 0 or (f[0] == 0 and not from_dc) or np.any(np.diff(f) <= 0):
        raise NoiseError("sweep frequencies must be positive and rising")
    return f, s


def check_spectrum(f, s, fs):
    """Frequencies (Hz) and one-sided density as float arrays; raises unless the sweep is usable."""
    f, s = _sweep(f, s, 10)
    if np.any(s <= 0):
        raise NoiseError("noise density must be positive at every point")
    if f[0] > fs / 100:
        raise NoiseError(f"sweep starts at {f[0]:g} Hz, above fs/100 = {fs / 100:g} Hz")
    if f[-1] < 10 * fs:
        raise NoiseError(f"sweep stops at {f[-1]:g} Hz, below 10 fs = {10 * fs:g} Hz: nothing to fold")
    return f, s


# ------------------------------------------------------------------------------------------------
# Folding
# ------------------------------------------------------------------------------------------------

def folded_variance(f, s, fs, a, top=None, points=1500):
    """var_I (V^2) from the one-sided density s (V^2/Hz) at f (Hz), folded up to top (the sweep's end)."""
    _check_rate(fs, a)
    f, s = check_spectrum(f, s, fs)
    top = f[-1] if top is None else float(top)
    if not (fs < top <= f[-1]):
        raise NoiseError(f"fold limit {top:g} Hz outside fs .. the sweep's end")
    # Offsets from a multiple of fs: dense near 0, where the integrator's peak sits.
    nu = np.concatenate(([0.0], np.geomspace(fs * 1e-7, fs / 2, points)))
    images = int(math.ceil(top / fs)) + 1
    k = np.arange(images)[:, None] * fs
    log_f, log_s = np.log(f), np.log(s)

    def density(x):
        inside = (x > 0) & (x <= top)
        held = np.exp(np.interp(np.log(np.where(x > 0, x, f[0])), log_f, log_s))
        return np.where(inside, held, 0.0)

    upper = k + nu                       # k fs + nu, k >= 0
    lower = k[1:] - nu                   # k fs - nu, k >= 1
    folded = (density(upper) * pair_weight(upper, fs)).sum(axis=0) + (density(lower) * pair_weight(lower, fs)).sum(axis=0)
    # nu = 0 and the k = 0 image at 0 Hz carry no weight (pair weight 0).
    return float(np.trapezoid(folded * integrator_power(nu, fs, a), nu))


def density_at(f, density, frequency):
    """A density (V/rtHz or V^2/Hz) at a frequency inside the sweep, interpolated log-log."""
    f, density = _sweep(f, density, 2)
    if np.any(density <= 0):
        raise NoiseError("noise density must be positive at every point")
    if not (math.isfinite(frequency) and f[0] <= frequency <= f[-1]):
        raise NoiseError(f"{frequency!r} Hz lies outside the sweep {f[0]:g} .. {f[-1]:g} Hz")
    return float(math.exp(np.interp(math.log(frequency), np.log(f), np.log(density))))


def rms_over_sweep(f, density):
    """sqrt of the integral of density^2 over the sweep (V rms from V/rtHz), trapezoids in f."""
    f, density = _sweep(f, density, 2, from_dc=True)
    if np.any(density < 0):
        raise NoiseError("noise density must not be negative")
    return float(math.sqrt(np.trapezoid(density ** 2, f)))


def converged_variance(f, s, fs, a, tolerance=0.01):
    """folded_variance, raising when the sweep's top octave adds more than tolerance of it."""
    whole = folded_variance(f, s, fs, a)
    f = np.asarray(f, dtype=float)
    half = folded_variance(f, s, fs, a, top=f[-1] / 2)
    share = (whole - half) / whole
    if not share <= tolerance:
        raise NoiseError(f"fold not converged: the top octave to {f[-1]:g} Hz adds {100 * share:.2f} % of the variance")
    return whole, share


# ------------------------------------------------------------------------------------------------
# ngspice's noise spectra
# ------------------------------------------------------------------------------------------------

def read_raw(data):
    """{name: array} from the bytes of a binary, real ngspice raw file of one plot."""
    marker = b"Binary:\n"
    at = data.find(marker)
    if at < 0:
        raise NoiseError("raw file has no binary section")
    lines = data[:at].decode("ascii", "replace").split("\n")
    head = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in lines if ":" in line}
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise NoiseError("raw file header is garbled") from None
    if head.get("Flags", "").split() != ["real"]:
        raise NoiseError(f"raw file is not real: flags {head.get('Flags')!r}")
    body = data[at + len(marker):]
    if count < 1 or points < 1 or len(body) != 8 * count * points or len(set(names)) != count:
        raise NoiseError(f"raw file holds {len(body)} bytes for {count} vectors of {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): table[:, k].copy() for k, name in enumerate(names)}


def device_totals(vectors):
    """Each noise source's own output density: onoise vectors that no other one's name extends."""
    names = sorted(name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum")
    totals = {}
    for name in names:
        if not any(name.startswith(other) and name[len(other)] in "._" for other in totals):
            totals[name] = vectors[name]
    return totals


def group_densities(vectors, groups):
    """One-sided output density (V^2/Hz) of each group of sources; groups: {label: name fragment}.
    A source joins the first group whose fragment its name holds, or 'rest'; the groups' sum must
    be the whole onoise_spectrum."""
    if "onoise_spectrum" not in vectors or "frequency" not in vectors:
        raise NoiseError("no onoise_spectrum or frequency in the noise plot")
    sums = {label: np.zeros_like(vectors["frequency"]) for label in [*groups, "rest"]}
    members = dict.fromkeys(sums, 0)
    for name, density in device_totals(vectors).items():
        label = next((label for label, fragment in groups.items() if fragment in name), "rest")
        sums[label] += density ** 2
        members[label] += 1
    empty = [label for label, count in members.items() if count == 0]
    if empty:
        raise NoiseError(f"no noise source in {', '.join(empty)}")
    whole = vectors["onoise_spectrum"] ** 2
    if not np.allclose(sum(sums.values()), whole, rtol=1e-3, atol=0):
        raise NoiseError("the sources' densities do not add up to onoise_spectrum")
    return sums


# ------------------------------------------------------------------------------------------------
# Demodulator capacitors
# ------------------------------------------------------------------------------------------------

MIM = "sky130_fd_pr__cap_mim_m3_1"
ROLES = {("S", "B"): "sampling", ("S", "TX"): "coupling", ("OUT", "VSS"): "integrating"}


def demod_capacitors(text, cell="demod"):
    """MIM sizes (w, l) in um of the demodulator's subcircuit by role, from its SPICE text:
    sampling (S to B), coupling (S to TX) and integrating (OUT to VSS)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            body.append(line)
    else:
        raise NoiseError(f"no complete subcircuit {cell}")
    sizes = {role: [] for role in ROLES.values()}
    for line in body:
        if line.lstrip().startswith("*"):
            continue
        words = re.split(r"\s[$;]", line, maxsplit=1)[0].split()
        if MIM not in words:
            continue
        at = words.index(MIM)
        nodes = tuple(node.upper() for node in words[1:at])
        options = {}
        for word in words[at + 1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise NoiseError(f"unreadable capacitor line: {line.strip()}")
            options[key.lower()] = value
        if nodes not in ROLES or set(options) != {"w", "l"}:
            raise NoiseError(f"capacitor of no known role or with other options than w and l: {line.strip()}")
        try:
            size = (float(options["w"]), float(options["l"]))
        except ValueError:
            raise NoiseError(f"unreadable capacitor size: {line.strip()}") from None
        if not all(math.isfinite(value) and value > 0 for value in size):
            raise NoiseError(f"capacitor size is not positive: {line.strip()}")
        sizes[ROLES[nodes]].append(size)
    if len(sizes["sampling"]) != 1 or len(sizes["coupling"]) > 1 or not sizes["integrating"]:
        raise NoiseError("demodulator needs one sampling capacitor, at most one coupling unit and an integrating one")
    return sizes


def pair_capacitances(sizes, measured):
    """(Cs, Cint) of the one-pole average from the demodulator's sizes by role and each size's
    capacitance measured at the corner: Cs with the trim coupling unit (its far end is an AC
    ground through the array), Cint as the integrating units together."""
    missing = sorted({size for role in ("sampling", "coupling", "integrating") for size in sizes.get(role, ())}
                     - set(measured))
    if missing:
        raise NoiseError(f"no measured capacitance of size {', '.join(map(str, missing))}")
    values = {size: measured[size] for role in sizes.values() for size in role}
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values.values()):
        raise NoiseError("a measured capacitance is not a positive number")
    if len(sizes.get("sampling", ())) != 1 or not sizes.get("integrating"):
        raise NoiseError("one sampling capacitor and at least one integrating one are needed")
    cs = sum(measured[size] for size in (*sizes["sampling"], *sizes.get("coupling", ())))
    cint = sum(measured[size] for size in sizes["integrating"])
    return cs, cint


def integrator_step(cs, cint):
    """a = Cs / (Cs + Cint) of the one-pole average."""
    if not (math.isfinite(cs) and math.isfinite(cint) and cs > 0 and cint > 0):
        raise NoiseError(f"capacitances Cs = {cs!r}, Cint = {cint!r} are not positive")
    return cs / (cs + cint)


def noise_bandwidth(fs, a):
    """Equivalent noise bandwidth (Hz) of the one-pole average at fs: (fs / 2) a / (2 - a)."""
    _check_rate(fs, a)
    return fs / 2 * a / (2 - a)


# ------------------------------------------------------------------------------------------------
# Sampled kT/C
# ------------------------------------------------------------------------------------------------

def ktc_variance(temp_c, cs, cint):
    """var_I (V^2) of sampling and sharing kT/C on both demodulators of a pair: (sampled, shared)."""
    for name, value in (("temperature", temp_c), ("Cs", cs), ("Cint", cint)):
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    kelvin = temp_c + KELVIN
    if kelvin <= 0 or cs <= 0 or cint <= 0:
        raise NoiseError("temperature, Cs and Cint must be positive")
    a = cs / (cs + cint)
    sampled = BOLTZMANN * kelvin / cs * a / (2 - a)
    shared = BOLTZMANN * kelvin * cs / (cint * (cs + cint)) / (a * (2 - a))
    return 2 * sampled, 2 * shared


# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

def shot_density(current):
    """2 q I (A^2/Hz)."""
    if not (math.isfinite(current) and current > 0):
        raise NoiseError(f"photocurrent {current!r} is not positive")
    return 2 * CHARGE * current


def shot_conductance(current, temp_c, resistance):
    """Transconductance that turns the thermal noise of a resistor at temp_c into 2 q I:
    sqrt(2 q I / (4 k T R))."""
    for name, value in (("temperature", temp_c), ("resistance", resistance)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise NoiseError(f"{name} {value!r} is not a number")
    kelvin = temp_c + KELVIN
    if kelvin <= 0 or resistance <= 0:
        raise NoiseError("temperature and resistance must be positive")
    return math.sqrt(shot_density(current) / (4 * BOLTZMANN * kelvin * resistance))


def check_shot(output_density, transfer, current, tolerance=0.01):
    """The shot source's density at the output (V/rtHz) referred to the photocurrent through the
    transfer |V / Iph| (V/A), which must be 2 q I within tolerance; returns it in A^2/Hz."""
    for name, value in (("output density", output_density), ("transfer", transfer)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"{name} {value!r} is not positive")
    referred = (output_density / transfer) ** 2
    expected = shot_density(current)
    if not abs(referred / expected - 1) <= tolerance:
        raise NoiseError(f"shot source gives {referred:.4e} A^2/Hz, not 2qI = {expected:.4e}")
    return referred


def gain_per_unit_m(transfer, current):
    """The 1f amplitude at AOUT per unit modulation (V): the light's 1f is current x m, through the
    transfer |V(AOUT) / Iph| at the 1f (V/A)."""
    if not (isinstance(transfer, (int, float)) and math.isfinite(transfer) and transfer > 0):
        raise NoiseError(f"transfer {transfer!r} V/A is not positive")
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current > 0):
        raise NoiseError(f"photocurrent {current!r} is not positive")
    return transfer * current


def total_variance(parts):
    """Sum of independent variances; every part must be a finite number >= 0."""
    parts = list(parts)
    if not parts:
        raise NoiseError("no noise parts to add")
    for value in parts:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NoiseError(f"noise part {value!r} is not a variance")
    return float(sum(parts))


def nem_pct(variance, gain_per_unit_m):
    """Noise-equivalent modulation in %: sigma_I / (2 x 1f amplitude at AOUT per unit m)."""
    if not (math.isfinite(variance) and variance >= 0):
        raise NoiseError(f"variance {variance!r} is not a variance")
    if not (math.isfinite(gain_per_unit_m) and gain_per_unit_m > 0):
        raise NoiseError(f"1f amplitude per unit modulation {gain_per_unit_m!r} is not positive")
    return 100 * math.sqrt(variance) / (2 * gain_per_unit_m)
