# ================================================================================================
# calib.py -- power-up calibration across the trim range, through the model
# ================================================================================================
"""Command bench of the calibration row at the corner that signoff hands it.

Block simulations at the corner give the model's parameters:
  - comparator, through cmp_mux on 2.1 pF integrators, the circuit of benches/comparator.sp
    (benches/comparator_ramp.sp): trip points on a rising and a falling ramp (offset, hysteresis;
    aroquad/calib.py, Comparator.from_ramp),
    and the integration window of one decision, from the reset's release until the first latch
    output has risen to 10 % of VDD;
  - comparator noise, an estimate: ngspice devices are silent in transient, so the input stage is
    taken from a .noise of the StrongARM with CLK high and both input-pair drains held at 0.25 V
    (a point of their rise from ground before the cross-coupled pfets conduct) through sensing
    sources, at the input common mode of the window's start. The input-referred noise is
    integrated from 1 / (calibration length) to 1 / (2 window), the noise bandwidth of an
    integration over the window. The latch's own noise, divided by the pair's gain, is left out;
  - bank, in the channel's analog part with MUTE closed: one-period maps of all four
    integrators at the ends of the segments between the major carries, codes 0, 15, 16, 31, 32,
    47, 48 and 63, both pairs at the code. Each member's steady level is taken as linear within
    a segment (aroquad/calib.py, Trim.from_carries), so the steps at the carries 15/16, 31/32 and
    47/48 are the mapped ones; HALF is taken as drawn, half the mean step within the segments.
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
# Each half of the ramp runs on its own (a process each): 80 us from the ramp's start at 0.8 us,
# 203 strobes, the last at 81.8 us, past the ramp's far end.
RAMP_STROBES = 203
RAMP_STOP = 82e-6
DRAIN = 0.25                 # input pair's drains in the .noise
CIRCUIT = ROOT / "benches/comparator_ramp.sp"   # shared with benches/comparator.sp


def comparator_deck(env, falling):
    """The comparator bench's circuit and ramp at 0.25 ns, one half a run: the window of one decision
    and the rising half (-3 to +3 mV), or the falling half (+3 to -3 mV) from a high decision. The
    halves see the strobes at the same differences as the bench's whole ramp."""
    if falling:
        window, ramp, trip = "", "alterparam d0=3m\nalterparam d1=-3m\nalterparam ic_q=1", "fall"
        names = "vd"
    else:
        window = """* window: +1 mV on floating integrators, the second strobe (CLK rises at 1.4 us)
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
"""
        ramp, trip = "alterparam d0=-3m\nalterparam d1=3m\nalterparam ic_q=0", "rise"
        names = "vd window_ns cm_window"
    restore = "" if falling else "let window_ns = $window\nlet cm_window = $cmw\n"
    return f"""aroquad calibration: comparator, {'falling' if falling else 'window and rising'} half of the ramp
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
.include "{CIRCUIT}"

.control
set num_threads=1
save v0 v180 clk out sp_src sn_src vdd v(xcmp.rst) v(xcmp.lp) v(xcmp.ln)

{window}
* half ramp through 1 kOhm over {RAMP_STROBES} strobes, maximum step 0.25 ns
{ramp}
alterparam rsrc=1k
alterparam np={RAMP_STROBES}
reset
tran 1n {RAMP_STOP:g} 0 0.25n
let half = v(vdd)[0] / 2
let vds  = v(sp_src) - v(sn_src)
let tper = 400e-9
meas tran t_trip when v(out)=$&half {trip}=1 td=1u
let t_clk = 1e-6 + floor((t_trip - 1e-6) / tper) * tper
meas tran vd find vds at=$&t_clk
{restore}print {names}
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
# Each integrator is read before its share and after it (the channel bench's map instants). A steady
# state takes a reading's error 1 / (1 - s) ~ 37 times over, so the runs are at reltol 1e-5: in the
# channel's analog part at tt (maps at 0, 32, 63 and 32 with HALF, two starts each) reltol 1e-4 left
# the pair differences up to 8 mV from those at 1e-6 and a wrong sign on Q's HALF shift, while 1e-5
# kept them within 28 uV (0.025 LSB) at 37 s a run against 14 s and 72 s. At 1e-5 and 1e-6 the
# slopes of all four integrators were 0.02678 to 0.02680 (1 - s) at codes 0, 32 and 63 alike.
#
# Runs, one ngspice process, both pairs at the same code:
#   code 32 from 0.49 V and 0.59 V: each integrator's slope (the same at every code: the array's
#     units load Cs alike whether they toggle or not);
#   codes 0, 15, 16, 31, 47, 48 and 63 from 0.49 V: the levels at the ends of the four segments
#     between the major carries, through the slope at 32; the level at 32 comes from its 0.49 V run.
#     A slope error of 1e-5 moves a level by ~8 uV from 20 mV away. One start for every level keeps
#     the numerical error of the runs alike: single-start levels from 0.45 and from 0.55 V differed
#     by up to 30 uV in a pair difference at 1e-5 (4 uV at 1e-6), so a carry's step is resolved to
#     about 0.03 LSB. At tt the I pair's 31/32 step read 0.973 LSB here and 0.999 LSB in a one-off
#     run of the same deck at 1e-6 (codes 15, 16, 31, 32, 47 and 48, 9 min), where every carry of
#     both pairs lay within 0.003 LSB of the mean step.
# The model interpolates each member linearly within each segment (aroquad/calib.py,
# Trim.from_carries), so the carries' steps are mapped and the steps within a segment are its mean.
# The VT line carries 64 toggling units of each pair at every code (65 with HALF), so the other
# pair's code does not load it differently: in a one-off run at tt with the Q pair at 48, the I
# pair's readings at 15 and 16 were those with both pairs at the code to the printed 0.1 uV.
# HALF is taken as drawn, half the mean step within the segments: its unit is a bit-0 unit, and at
# 1e-5 its mapped shift was within 30 uV of that.
READS = ((2.65e-6, 8.95e-6), (5.15e-6, 11.45e-6), (7.65e-6, 13.95e-6), (10.15e-6, 16.45e-6))
RUN = 16.55e-6
LEVEL_START = 0.49           # every code's level run, within ~20 mV of its levels
SLOPE_START = 0.59           # the second run at code 32, for the slopes
RUNS = ((calib.ZERO_CODE, LEVEL_START), (calib.ZERO_CODE, SLOPE_START)) + tuple(
    (code, LEVEL_START) for code in calib.MAPPED if code != calib.ZERO_CODE)
STEP = 100e-9                # print step, also the largest time step
RELTOL = 1e-5
BANK_DECKS = 3               # processes that share the nine runs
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
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0 half=0 vic={LEVEL_START}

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
.options gmin=1e-15 abstol=1e-15 vntol=1e-7 reltol={RELTOL:g}
"""


def bank_deck(env, settings=RUNS):
    blocks = []
    for code, start in settings:
        bits = "\n".join(f"alterparam b{bit}={code >> bit & 1}" for bit in range(sar.BITS))
        reads = "\n".join(f"meas tran {name(code, start, k, n)} find v(out{k}) at={at}"
                          for k, pair in enumerate(READS) for n, at in enumerate(pair))
        blocks.append(f"{bits}\nalterparam half=0\nalterparam vic={start}\nreset\n"
                      f"tran {STEP} {RUN}\n{reads}\nmeas tran {vt_name(code, start)} find v(xana.vt) at=1u")
    return f"""aroquad calibration: bank maps at the major carries
{bank_circuit(env)}
.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3) v(xana.vt)
{chr(10).join(blocks)}
.endc
.end
"""


def name(code, start, k, n):
    return f"r{code}_{round(1e3 * start)}_{k}_{n}"


def vt_name(code, start):
    return f"vt_{code}_{round(1e3 * start)}"


def bank_names(settings=RUNS):
    return ([name(code, start, k, n) for code, start in settings for k in range(4) for n in range(2)]
            + [vt_name(code, start) for code, start in settings])


def bank_runs(values, settings=RUNS):
    """{code: [[(start, end), ...] of integrator k]}: each run's start is the integrator's first
    reading, the held value, and its end the reading after one share."""
    found = {}
    for code, start in settings:
        members = found.setdefault(code, [[] for _ in range(4)])
        for k in range(4):
            members[k].append((values[name(code, start, k, 0)], values[name(code, start, k, 1)]))
    return found


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def main():
    env = runs.environment()
    base = Path(env["SIGNOFF_DIR"])

    # Six ngspice processes, each in a slot, weighted by its simulated time:
    #   comparator, two halves of the ramp (200 strobes each), the window of one decision with the
    #     rising half;
    #   noise, seconds: the .noise of the input stage over the band that the window sets, so after it;
    #   bank, nine one-period runs at reltol 1e-5 in three decks of three: slopes and carry levels.
    groups = [RUNS[n::BANK_DECKS] for n in range(BANK_DECKS)]
    with ThreadPoolExecutor(2 + BANK_DECKS) as pool:
        rising_job = pool.submit(runs.run, comparator_deck(env, False), base / "comparator_rising",
                                 ["vd", "window_ns", "cm_window"], RAMP_STOP)
        falling_job = pool.submit(runs.run, comparator_deck(env, True), base / "comparator_falling", ["vd"], RAMP_STOP)
        bank_jobs = [pool.submit(runs.run, bank_deck(env, group), base / f"bank{n}", bank_names(group), len(group) * RUN)
                     for n, group in enumerate(groups)]
        rising = rising_job.result()
        window = rising["window_ns"] * 1e-9
        band = calib.noise_band(window, CALIBRATION)
        noise = pool.submit(runs.run, noise_deck(env, band, rising["cm_window"]), base / "noise",
                            ["noise_uv", "drain_ua"]).result()
        falling = falling_job.result()
        values = {name: value for job in bank_jobs for name, value in job.result().items()}
    trips = {"vd_up": rising["vd"], "vd_down": falling["vd"], "cm_window": rising["cm_window"]}

    comparator = calib.Comparator.from_ramp(trips["vd_up"], trips["vd_down"], RAMP_STEP, noise["noise_uv"] * 1e-6)
    trims = calib.trims_from_maps(bank_runs(values), PAIRS)
    outcomes = calib.sweep(trims, comparator, OFFSETS_LSB, SEEDS, SEED_BASE)
    found = calib.figures(outcomes, trims)
    step = calib.smallest_step(trims)

    print("model: the sequencer's search on the bank's maps at the major carries at the corner, comparator trip"
          " points from its ramp; comparator noise is a .noise estimate of its input stage")
    print(f"code_err_lsb = {found.code_error:.4f}")
    print(f"code_err_nearest_lsb = {found.nearest_error:.1f}")
    print(f"residual_lsb_max = {found.residual:.4f}")
    print(f"cmp_offset_mv = {1e3 * abs(comparator.offset):.4f}")
    print(f"cmp_hysteresis_mv = {1e3 * abs(comparator.hysteresis):.4f}")
    print(f"cmp_noise_uv = {1e6 * comparator.noise:.2f}")
    print(f"cmp_window_ns = {1e9 * window:.3f}")
    print(f"cmp_drain_ua = {abs(noise['drain_ua']):.3f}")
    print(f"cmp_cm_window_v = {trips['cm_window']:.4f}")
    print(f"noise_band_low_hz = {band[0]:.2f}")
    print(f"noise_band_high_mhz = {1e-6 * band[1]:.3f}")
    print(f"trim_step_mv = {1e3 * step:.4f}")
    for pair, trim in trims.items():
        print(f"trim_step_{pair}_mv = {1e3 * trim.step:.4f}")
        for code, size in trim.carry_steps().items():
            print(f"carry_{pair}_{code}_lsb = {size:.4f}")
    print(f"dnl_carry_max_lsb = {calib.carry_dnl(trims):.4f}")
    print(f"noise_lsb = {comparator.noise / step:.4f}")
    print(f"tau_periods = {calib.settling_periods(trims):.3f}")
    print(f"vt_v = {values[vt_name(calib.ZERO_CODE, LEVEL_START)]:.4f}")
    print(f"offset_span_lsb = {max(abs(OFFSETS_LSB)):.2f}")
    print(f"runs = {len(outcomes)}")
    for label, outcome in (("code", found.worst_code), ("residual", found.worst_residual)):
        print(f"# worst {label}: pair {outcome.pair}, offset {1e3 * outcome.offset:+.4f} mV, seed {outcome.seed}, "
              f"code {outcome.code}, null {outcome.null:.3f}, residual {1e3 * outcome.residual:+.4f} mV", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, MeasureError, sar.SearchError, calib.CalibrationError) as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
