# ================================================================================================
# noise.py -- noise-equivalent modulation of the I pair (estimate)
# ================================================================================================
"""Command bench: noise-equivalent modulation of the channel, an estimate from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is
an estimate: the .noise spectrum at AOUT (the sampler input), in the linear set-up of the channel
bench's .ac reference (pixel at 20 nA, amplifier, bias, demodulator 0 tracking, the others
holding), folded at 100 kHz through the pair difference V0 - V180 and the integrators' one-pole
average, plus sampled kT/C of Cs and of the share (aroquad/noise.py holds the equations). The same
run's .ac gives the 1f amplitude at AOUT per unit modulation, |V(aout)/Iph| x 20 nA at 100 kHz.

The capacitors of the average are read from spice/demod.sp (one Cs unit, its trim coupling unit,
40 Cint units) and each size is measured in the run at the corner. The coupling unit shares with
Cs, so a is (Cs + Cc) / (Cs + Cc + Cint), and the average's noise bandwidth is about 650 Hz against
617 Hz for a = 1/41: the figure is slightly pessimistic against the specification's 620 Hz.
The sizes come from the schematic even where signoff hands an extracted bank; the spectrum and the
gain come from the netlist that it hands.

The ideal photocurrent source is noiseless in ngspice: the photodiode's shot noise 2qI is the
thermal noise of RSHOT turned into a current by GSHOT, scaled for the corner's temperature, and
checked against 2qI in the run.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from aroquad import noise, runs  # noqa: E402
from aroquad.measure import MeasureError  # noqa: E402

FS = channel.FMOD              # sampling rate of each demodulator
IPH = channel.IPH              # mean photocurrent
RSHOT = 1e3                    # shot-noise resistor; its value cancels in GSHOT
SWEEP = "dec 40 10 100meg"     # 10 Hz to 1000 fs: the amplifier's ~0.8 MHz noise bandwidth folds in full
RAW = "noise.raw"
# Sources by block, for the parts; the rest are the bank, mux, comparator and control buffers.
GROUPS = {"shot": "onoise_rshot", "pixel": ".xana.xpixel.", "hda": ".xana.xhda.", "bias": ".xana.xbias."}


def corner_temperature(env):
    """SIGNOFF_TEMP, checked against the temperature that signoff's header sets (.temp)."""
    given = os.environ.get("SIGNOFF_TEMP")
    if given is None:
        raise runs.RunError("SIGNOFF_TEMP is unset")
    try:
        temp = float(given)
    except ValueError:
        raise runs.RunError(f"SIGNOFF_TEMP = {given!r} is not a number") from None
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", header, re.M | re.I)
    found += re.findall(r"^\s*\.options?\b.*?\btemp\s*=\s*([-+0-9.eE]+)", header, re.M | re.I)
    if len(found) != 1 or abs(float(found[0]) - temp) > 1e-9:
        raise runs.RunError(f"SIGNOFF_TEMP = {given}, header {env['SIGNOFF_HEADER']} sets {found}")
    return temp


def capacitor_units():
    """Distinct MIM sizes of the demodulator and the demodulator's sizes by role."""
    sizes = noise.demod_capacitors((ROOT / "spice/demod.sp").read_text())
    units = sorted({size for role in sizes.values() for size in role})
    return units, sizes


def deck(env, temp, units):
    """The channel's .ac set-up with a shot-noise source, the demodulator's MIM sizes to measure,
    .ac and .noise."""
    circuit = channel.ac_circuit(env)
    # RSHOT alone on its node: 4kTR at the corner's temperature, times GSHOT^2, is 2qI.
    gshot = noise.shot_conductance(IPH, temp, RSHOT)
    probes = "\n".join(f"VU{k}     u{k} 0 DC 0.5 AC 1\nXU{k}     u{k} 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"
                       for k, (w, l) in enumerate(units))
    measures = "\n".join(f"let c{k} = mag(i(vu{k})) / (2 * pi * frequency)\nmeas ac cu{k} find c{k} at={FS}"
                         for k in range(len(units)))
    return f"""aroquad noise at AOUT, demodulator 0 tracking
{circuit}
* photodiode shot noise: 2qI at {temp:g} C
RSHOT   shot 0 {RSHOT:g}
GSHOT   pd 0 shot 0 {gshot:.9e}

* the demodulator's MIM sizes at the corner, at AOUT's common mode
{probes}

.control
set num_threads=1
{channel.balance_control()}
ac lin 3 {FS} {3 * FS}
let gain = mag(v(xana.aout))
meas ac mag1 find gain at={FS}
{measures}
noise v(xana.aout) IPH {SWEEP} 1
setplot noise1
set filetype=binary
write {RAW}
.endc
.end
"""


def main():
    env = runs.environment()
    temp = corner_temperature(env)
    units, sizes = capacitor_units()
    folder = Path(env["SIGNOFF_DIR"]) / "noise"
    values = runs.run(deck(env, temp, units), folder, ["mag1", *channel.BALANCE_NAMES] + [f"cu{k}" for k in range(len(units))])
    try:
        vectors = noise.read_raw((folder / RAW).read_bytes())
    except OSError as error:
        raise runs.RunError(f"no noise spectra: {error}") from None
    (folder / RAW).unlink()
    groups = noise.group_densities(vectors, GROUPS)
    f, total, shot = vectors["frequency"], vectors["onoise_spectrum"], np.sqrt(groups["shot"])

    # the shot source is 2qI referred to the photocurrent
    noise.check_shot(noise.density_at(f, shot, FS), values["mag1"], IPH)

    # the pair and its integrators: Cs with the trim coupling unit (its far end is an AC ground)
    cs, cint = noise.pair_capacitances(sizes, {size: values[f"cu{k}"] for k, size in enumerate(units)})
    a = noise.integrator_step(cs, cint)
    var_aout, top_share = noise.converged_variance(f, total ** 2, FS, a)
    parts = {label: noise.folded_variance(f, density, FS, a) for label, density in groups.items()}
    sampled, shared = noise.ktc_variance(temp, cs, cint)
    var_ktc = noise.total_variance([sampled, shared])
    var_i = noise.total_variance([var_aout, var_ktc])

    # figures, then the parts by block
    gain = noise.gain_per_unit_m(values["mag1"], IPH)        # 1f amplitude at AOUT per unit modulation
    aout_1f = noise.density_at(f, total, FS)
    print("estimate: .noise at AOUT folded through the sampled pair and its average, plus kT/C; no periodic noise analysis")
    print(f"out_imbalance_na = {channel.imbalance_na(values):.5f}")
    print(f"nem_pct = {noise.nem_pct(var_i, gain):.5f}")
    print(f"nem_aout_pct = {noise.nem_pct(var_aout, gain):.5f}")
    for label in [*GROUPS, "rest"]:
        print(f"nem_{label}_pct = {noise.nem_pct(parts[label], gain):.5f}")
    print(f"nem_ktc_pct = {noise.nem_pct(var_ktc, gain):.5f}")
    print(f"sigma_i_uv = {1e6 * math.sqrt(var_i):.3f}")
    print(f"ktc_uv = {1e6 * math.sqrt(var_ktc):.3f}")
    print(f"gain_mv_per_pct = {1e3 * gain * 0.01:.4f}")
    print(f"aout_noise_uv = {1e6 * noise.rms_over_sweep(f, total):.3f}")      # over the sweep
    print(f"aout_1f_nv_rthz = {1e9 * aout_1f:.2f}")
    print(f"input_1f_fa_rthz = {1e15 * aout_1f / values['mag1']:.2f}")
    print(f"shot_fa_rthz = {1e15 * math.sqrt(noise.shot_density(IPH)):.2f}")
    print(f"enbw_hz = {noise.noise_bandwidth(FS, a):.1f}")
    print(f"fold_top_octave_pct = {100 * top_share:.4f}")
    print(f"cs_ff = {1e15 * cs:.3f}")
    print(f"cint_ff = {1e15 * cint:.1f}")
    print(f"temp_c = {temp:g}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, noise.NoiseError, MeasureError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
