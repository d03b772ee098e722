# ================================================================================================
# calib.py -- power-up calibration across the trim range, through the model
# ================================================================================================
"""Command bench of the calibration row at the corner that signoff hands it.

Block simulations at the corner give the model's parameters:
  - comparator, through cmp_mux on 2.1 pF integrators, the circuit of benches/comparator.sp
    (benches/comparator_ramp.sp): trip points on a rising and a falling ramp (offset, hysteresis),
    and the integration window of one decision, from the reset's release until the first latch
    output has risen to 10 % of VDD;
  - comparator noise, an estimate: ngspice devices are silent in transient, so the input stage is
    taken from a .noise of the StrongARM with CLK high and both input-pair drains held at 0.25 V
    (a point of their rise from ground before the cross-coupled pfets conduct) through sensing
    sources, at the input common mode of the window's start. The input-referred noise is
    integrated from 1 / (calibration length) to 1 / (2 window), the noise bandwidth of an
    integration over the window. The latch's own noise, divided by the pair's gain, is left out;
  - bank, in the channel's analog part with MUTE closed: one-period maps of all four
    integrators at codes 0, 32 and 63 and at 32 with HALF. Codes 0 and 63 give the mean trim step;
    the trim is then taken as drawn (aroquad/calib.py, Trim.linear): its units are equal copies, so
    without mismatch a code moves each member by half a step and HALF moves B by half a step. The
    maps at 32 with HALF give the slopes that set the settling.
The sequencer's search (aroquad/sar.py, the algorithm of rtl/cal_sequencer.sv) then runs on the model
(aroquad/calib.py) for pair offsets across the whole trim range and a little beyond, with seeded
Gaussian noise on every strobe.

code_err_lsb is the largest |code - c*| over the sweep, where c* is the code, as a fraction between
whole codes, that nulls the offset seen through the comparator (the pair's offset plus the
comparator's), held to 0 .. 63.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from aroquad import calib, runs, sar  # noqa: E402
from aroquad.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------------------------
# Pair offsets in LSB of each pair's own step: -33.05 to +32.99 in steps of 0.37, so that no two
# offsets are mirror images and the fractions of a code are spread over the range.
OFFSETS_LSB = np.round(np.arange(-33.05, 33.0, 0.37), 4)
SEEDS = 32                   # noise seeds per offset and pair
SEED_BASE = 20261222
CALIBRATION = 32e-3          # the sequencer's whole calibration: the lower end of the noise band

# ------------------------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------------------------
RAMP_STEP = 6e-3 / 200       # the comparator bench's ramp, V a strobe
DRAIN = 0.25                 # input pair's drains in the .noise
CIRCUIT = ROOT / "benches/comparator_ramp.sp"   # shared with benches/comparator.sp


def comparator_deck(env):
    """The comparator bench's circuit: one strobe for the window, then its ramp at 0.25 ns."""
    return f"""aroquad calibration: comparator trip points and integration window
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{CIRCUIT}"

.control
set num_threads=1
save v0 v180 clk out sp_src sn_src vdd v(xcmp.rst) v(xcmp.lp) v(xcmp.ln)

* window: +1 mV on floating integrators, the second strobe (CLK rises at 1.4 us)
tran 0.1n 1.8u 0 0.25n
let half  = v(vdd)[0] / 2
let risen = 0.1 * v(vdd)[0]
let upper = (v(xcmp.lp) + v(xcmp.ln)) / 2 + abs(v(xcmp.lp) - v(xcmp.ln)) / 2
let vcm   = (v(v0) + v(v180)) / 2
meas tran t_release when v(xcmp.rst)=$&half fall=1 td=1.35u
meas tran t_latch when upper=$&risen rise=1 td=1.35u
meas tran cm_window find vcm at=$&t_release
let window_ns = (t_latch - t_release) * 1e9
set window = $&window_ns
set cmw = $&cm_window

* ramp through 1 kOhm, -3 .. +3 .. -3 mV over 400 strobes, maximum step 0.25 ns
alterparam d0=-3m
alterparam d1=3m
alterparam rsrc=1k
alterparam ic_q=0
alterparam np=405
reset
tran 1n 163u 0 0.25n
let half = v(vdd)[0] / 2
let vds  = v(sp_src) - v(sn_src)
let tper = 400e-9
meas tran t_up   when v(out)=$&half rise=1 td=1u
meas tran t_down when v(out)=$&half fall=1 td=81u
let t_clk_up   = 1e-6 + floor((t_up - 1e-6) / tper) * tper
let t_clk_down = 1e-6 + floor((t_down - 1e-6) / tper) * tper
meas tran vd_up   find vds at=$&t_clk_up
meas tran vd_down find vds at=$&t_clk_down
let rstep     = {RAMP_STEP}
let trip_up   = vd_up - rstep / 2
let trip_down = vd_down + rstep / 2
let window_ns = $window
let cm_window = $cmw
print trip_up trip_down window_ns cm_window
.endc
.end
"""


def noise_deck(env, band, common):
    """The StrongARM's input stage at the start of its integration, .noise of its drain currents.

    CLK is held high, so the tail is closed and the resets are open. Both pair drains are held at
    0.25 V through sensing sources: a point of their rise from ground after the reset's release,
    before the cross-coupled pfets conduct, so the pair alone sets the integrated currents. The
    inputs sit at the common mode that the integrators carry at the release (the tail's kick
    raises it), and the H sources turn the drain currents into volts."""
    low, high = band
    return f"""aroquad calibration: comparator input-stage noise
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"

VDD     vdd 0 {{vdd}}
VCLK    clk 0 {{vdd}}
VCM     cm 0 {common:.6g}
VINP    inp cm DC 0 AC 1
VINN    inn cm DC 0
Xcmp    inp inn clk out vdd 0 comparator
Cout    out 0 20f

* drains held through sensing sources
VSP     xcmp.dp dfix 0
VSN     xcmp.dn dfix 0
VDRAIN  dfix 0 {DRAIN}
HP      op 0 VSP 1k
HN      on 0 VSN 1k

.control
set num_threads=1
op
let drain_ua = i(vsp) * 1e6
set drain = $&drain_ua
noise v(op,on) VINP dec 20 {low:.6g} {high:.6g}
setplot noise2
let noise_uv = inoise_total * 1e6
let drain_ua = $drain
print noise_uv drain_ua
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------------------------
# Each integrator is read before its share and after it (the channel bench's map instants), from two
# held start values. A steady state takes a reading's error 1 / (1 - s) ~ 37 times over. On the
# earlier bank deck (no amplifier) runs with a 1 ns step left up to 0.1 mV between identical
# integrators after one share at tt and took a minute each; with a 100 ns largest step (as
# benches/trim.py) they agreed within 12 uV at tt and took 10 s. At ss_cold identical integrators
# still differed by up to 0.1 mV after one share, so the I and Q steps differed by 7 % there;
# reltol 1e-5 and 1e-6 gave the same readings as each other. In the channel's analog part the
# I and Q steps read 1.159 and 1.298 mV at tt (12 %), not yet separated from that error. Single-bit and HALF runs scattered the steady state by up to 5 mV, so one
# unit (0.5 mV) can't be resolved by one-share maps: the bits and HALF are taken as drawn.
READS = ((2.65e-6, 8.95e-6), (5.15e-6, 11.45e-6), (7.65e-6, 13.95e-6), (10.15e-6, 16.45e-6))
RUN = 16.55e-6
STARTS = (0.45, 0.55)
SETTINGS = ((0, False), (32, False), (63, False), (32, True))
STEP = 100e-9                # print step, also the largest time step
PAIRS = {"i": (0, 2), "q": (1, 3)}


def bank_circuit(env):
    """The channel's analog part with MUTE closed (AOUT held at VREF, as in calibration), the phases
    from bench slots through the non-overlap stage and each integrator held at {vic} until 0.65 us
    before its first reading (benches/bank_fixture.sp); both pairs at the code of b5..b0 and half,
    driven through kit buffers."""
    bits = "\n".join(f"VB{bit}      b{bit}s    0      {{vdd*b{bit}}}\n"
                      f"RB{bit}      b{bit}s    b{bit}a    1k\n"
                      f"XBB{bit}     b{bit}a    0      0      vdd    vdd    t{bit}     sky130_fd_sc_hd__buf_2"
                      for bit in range(sar.BITS - 1, -1, -1))
    code = " ".join(f"t{bit}" for bit in range(sar.BITS - 1, -1, -1))
    return f"""{channel.common(env)}
{runs.channel_analog_include()}
.include "{ROOT / 'benches/bank_fixture.sp'}"
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 half=0 vic={STARTS[0]}

* trim code of both pairs and HALF: source, 1 kOhm, kit buffer
{bits}
VHALF    halfs  0      {{vdd*half}}
RHALF    halfs  halfa  1k
XBHALF   halfa  0      0      vdd    vdd    half   sky130_fd_sc_hd__buf_2

* light at its mean, MUTE closed
IPH      pd     0      DC {channel.IPH}
Xslots   p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 vdd 0 bank_slots
Xstarts  out0 out1 out2 out3 0 bank_starts vic={{vic}}
Xana     pd ibias hi lo lo lo half {code} {code}
+        p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 out0 out1 out2 out3 cmpout vdd 0 channel_analog
Ccmp     cmpout 0      5f

* gmin would add ~0.5 pA per junction at 0.5 V
.options gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol=1e-4
"""


def bank_deck(env, settings):
    blocks = []
    for code, half in settings:
        bits = "\n".join(f"alterparam b{bit}={code >> bit & 1}" for bit in range(sar.BITS))
        for run, start in enumerate(STARTS):
            reads = "\n".join(f"meas tran {name(code, half, run, k, n)} find v(out{k}) at={at}"
                              for k, pair in enumerate(READS) for n, at in enumerate(pair))
            blocks.append(f"{bits}\nalterparam half={int(half)}\nalterparam vic={start}\nreset\n"
                          f"tran {STEP} {RUN}\n{reads}\nmeas tran vt_{code}_{int(half)}_{run} find v(xana.vt) at=1u")
    return f"""aroquad calibration: bank maps against the code
{bank_circuit(env)}
.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(xana.vt)
{chr(10).join(blocks)}
.endc
.end
"""


def name(code, half, run, k, n):
    return f"r{code}_{int(half)}_{run}_{k}_{n}"


def bank_names(settings):
    return [name(code, half, run, k, n) for code, half in settings for run in range(len(STARTS))
            for k in range(4) for n in range(2)] + [f"vt_{code}_{int(half)}_{run}" for code, half in settings
                                                      for run in range(len(STARTS))]


def bank_maps(values, settings):
    """{(code, half): [Map of integrator k]}."""
    maps = {}
    for code, half in settings:
        maps[(code, half)] = [sar.Map.from_runs(*(values[name(code, half, run, k, n)] for run in range(2) for n in range(2)))
                              for k in range(4)]
    return maps


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def main():
    env = runs.environment()
    base = Path(env["SIGNOFF_DIR"])

    # two ngspice processes at a time: the comparator then its noise, beside the bank
    with ThreadPoolExecutor(2) as pool:
        comparator_job = pool.submit(runs.run, comparator_deck(env), base / "comparator",
                                     ["trip_up", "trip_down", "window_ns", "cm_window"])
        bank_job = pool.submit(runs.run, bank_deck(env, SETTINGS), base / "bank", bank_names(SETTINGS))
        trips = comparator_job.result()
        window = trips["window_ns"] * 1e-9
        band = calib.noise_band(window, CALIBRATION)
        noise = pool.submit(runs.run, noise_deck(env, band, trips["cm_window"]), base / "noise",
                            ["noise_uv", "drain_ua"]).result()
        values = bank_job.result()

    comparator = calib.Comparator(trips["trip_up"], trips["trip_down"], noise["noise_uv"] * 1e-6)
    maps = bank_maps(values, SETTINGS)
    trims = {}
    for pair, members in PAIRS.items():
        levels = {setting: tuple(maps[setting][k].steady for k in members) for setting in SETTINGS}
        difference = {setting: level_a - level_b for setting, (level_a, level_b) in levels.items()}
        step = (difference[(63, False)] - difference[(0, False)]) / calib.TOP
        slopes = tuple(maps[(32, True)][k].slope for k in members)
        trims[pair] = calib.Trim.linear(slopes, levels[(32, False)], step)

    outcomes = calib.sweep(trims, comparator, OFFSETS_LSB, SEEDS, SEED_BASE)
    worst_code = calib.worst(outcomes, lambda outcome: outcome.error)
    worst_nearest = calib.worst(outcomes, lambda outcome: abs(outcome.code - round(outcome.null)))
    inside = [outcome for outcome in outcomes if calib.in_range(outcome)]
    worst_residual = calib.worst(inside, lambda outcome: abs(outcome.residual) / trims[outcome.pair].step)
    step = min(trim.step for trim in trims.values())
    vt = [value for key, value in values.items() if key.startswith("vt_")]

    print("model: the sequencer's search on the bank's maps at the corner, comparator trip points from its ramp;"
          " comparator noise is a .noise estimate of its input stage")
    print(f"code_err_lsb = {worst_code.error:.4f}")
    print(f"code_err_nearest_lsb = {abs(worst_nearest.code - round(worst_nearest.null)):.1f}")
    print(f"residual_lsb_max = {abs(worst_residual.residual) / trims[worst_residual.pair].step:.4f}")
    print(f"cmp_offset_mv = {1e3 * abs(comparator.offset):.4f}")
    print(f"cmp_hysteresis_mv = {1e3 * abs(comparator.hysteresis):.4f}")
    print(f"cmp_noise_uv = {1e6 * comparator.noise:.2f}")
    print(f"cmp_window_ns = {1e9 * window:.3f}")
    print(f"cmp_drain_ua = {abs(noise['drain_ua']):.3f}")
    print(f"cmp_cm_window_v = {trips['cm_window']:.4f}")
    print(f"noise_band_low_hz = {band[0]:.2f}")
    print(f"noise_band_high_mhz = {1e-6 * band[1]:.3f}")
    print(f"trim_step_mv = {1e3 * step:.4f}")
    print(f"trim_step_i_mv = {1e3 * trims['i'].step:.4f}")
    print(f"trim_step_q_mv = {1e3 * trims['q'].step:.4f}")
    print(f"noise_lsb = {comparator.noise / step:.4f}")
    print(f"tau_periods = {max(1 / (1 - slope) for trim in trims.values() for slope in trim.slopes):.3f}")
    print(f"vt_v = {np.mean(vt):.4f}")
    print(f"offset_span_lsb = {max(abs(OFFSETS_LSB)):.2f}")
    print(f"runs = {len(outcomes)}")
    for label, outcome in (("code", worst_code), ("residual", worst_residual)):
        print(f"# worst {label}: pair {outcome.pair}, offset {1e3 * outcome.offset:+.4f} mV, seed {outcome.seed}, "
              f"code {outcome.code}, null {outcome.null:.3f}, residual {1e3 * outcome.residual:+.4f} mV", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, MeasureError, sar.SearchError, calib.CalibrationError) as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
