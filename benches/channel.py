# ================================================================================================
# channel.py -- whole-channel runs: 1f response, 2f rejection, phase
# ================================================================================================
"""Command bench of the whole channel at the corner and mismatch sample that signoff hands it.

The Icarus run inside d_cosim can't be reset within one ngspice process, so each of the three
stimulus runs (A, B and C, aroquad/measure.py) is an ngspice process of its own; with one header and
one seed they draw the same mismatch. The .ac reference of pixel and amplifier is one more run, without the logic.
With --phase the bench also compares the 1f phase with the .ac and runs the model against its own
runs A and B: the front end from the .ac at 1f to 7f, each integrator's step from one-period maps
of the bank in the channel's analog part (two more runs).
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aroquad import frontend, measure, runs  # noqa: E402
from aroquad import model as behaviour  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Stimulus and timing
# ------------------------------------------------------------------------------------------------
FMOD = 100e3                 # modulation frequency
PERIOD = 1 / FMOD
SLOT = PERIOD / 4            # one 400 kHz clock period
IPH = 20e-9                  # mean photocurrent
M1 = 0.01                    # 1f depth
M2 = 0.10                    # 2f depth
FIRST_EDGE = 1.0e-6          # first rising clock edge
RELEASE = FIRST_EDGE + 7.5 * SLOT          # RST_N and MUTE released mid-slot
SLOT0 = FIRST_EDGE + 9 * SLOT              # the preset slot runs edge to edge after release
FADE = 3 * PERIOD            # modulation faded in from the start of slot 0
# Demodulator 0 samples at THETA0 after the modulation's phase zero, on the 2f's zero crossings at the
# amplifier output: (psi1 + psi3) / 4 modulo 45 deg from the typical .ac (theta0_ideal_deg = 17.90 at
# tt, channel bench, with the transmission-gate select and the 4 x 4 um load), kept at every corner.
THETA0_DEG = 62.9

CELLS = ("bias", "pixel", "hda", "demod", "trim_dac", "cmp_mux", "comparator", "clkbuf", "nonoverlap")
CODE = 32                    # zero trim
STEP = 100e-9                # print step, also the largest time step
# At the default 1e-3 the runs differ by ~0.5 mV of numerical error on the integrators, which reads
# as a 2f leak of 44 dB and a wandering offset; 3e-4 agrees with 1e-4 to 0.02 mV. KLU takes 30 %
# less time than the default solver and agrees with it to 0.02 mV.
RELTOL = 3e-4


def code_nodes(prefix, code):
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(5, -1, -1))


def common(env):
    return f""".include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"

* supplies and bias current
VDD     vdd 0 {{vdd}}
IBIAS   vdd ibias 1u
RBIAS   vdd ibias 100meg

* photodiode: the kit's n-well junction, 343 um2, as in the pixel
XPD     0 pd sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74

* static controls through kit cells
Vlo     lo_in 0 0
Xlo     lo_in 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
Xhi     vdd   0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
"""


# ------------------------------------------------------------------------------------------------
# .ac reference of pixel and amplifier
# ------------------------------------------------------------------------------------------------

def ac_circuit(env):
    """Pixel and amplifier with the bank loading the amplifier: demodulator 0 tracks, the rest hold."""
    return f"""{common(env)}
{runs.channel_analog_include()}
IPH     pd 0 DC {IPH} AC 1
Xana    pd ibias lo lo lo lo lo {code_nodes('i', CODE)} {code_nodes('q', CODE)}
+       hi lo lo lo hi lo lo lo lo lo lo lo v0 v90 v180 v270 cmpout vdd 0 channel_analog
Ccmp    cmpout 0 5f
* reltol 1e-5: at 1e-3 the device currents of the operating point are only good to ~0.6 nA
.options reltol=1e-5
"""


def balance_control():
    """Control lines: the currents of the amplifier's output branch at the operating point, the OTA's
    output pfet and cascode nfet, and what the pseudo-resistor, the reset switch and the deep n-well
    junction take from OUT (aroquad/frontend.py, imbalance_na). A wrong operating point shows as a
    KCL gap of tens of nA."""
    hda = "xana.xhda.x1"
    return f"""op
let bal_i8  = @m.{hda}.x2.xm8.msky130_fd_pr__pfet_01v8[id]
let bal_i9  = @m.{hda}.x2.xm9.msky130_fd_pr__nfet_01v8[id]
let bal_ipr = @m.{hda}.xpr2.msky130_fd_pr__pfet_01v8[id]
let bal_irs = @m.{hda}.xrs.msky130_fd_pr__nfet_01v8[id]
let bal_idn = @d.{hda}.xdnw.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
* twelve digits: the gap is ~1e-5 of the branch's current
set numdgt=12
print bal_i8 bal_i9 bal_ipr bal_irs bal_idn"""


BALANCE_NAMES = ["bal_i8", "bal_i9", "bal_ipr", "bal_irs", "bal_idn"]


def imbalance_na(values):
    return frontend.imbalance_na(*(values[name] for name in BALANCE_NAMES))


def ac_deck(env):
    """The .ac reference: phase and gain of AOUT per unit photocurrent at 1f to 3f, and its real and
    imaginary parts at 1f to 7f for the model."""
    harmonics = behaviour.HARMONICS
    parts = "\n".join(f"meas ac hr{k} find hre at={k * FMOD}\nmeas ac hi{k} find him at={k * FMOD}"
                      for k in range(1, harmonics + 1))
    return f"""aroquad channel .ac reference
{ac_circuit(env)}
.control
set num_threads=1
{balance_control()}
ac lin {harmonics} {FMOD} {harmonics * FMOD}
let phase = 180 / pi * cph(v(xana.aout))
let gain = mag(v(xana.aout))
let hre = real(v(xana.aout))
let him = imag(v(xana.aout))
meas ac ph1 find phase at={FMOD}
meas ac ph2 find phase at={2 * FMOD}
meas ac ph3 find phase at={3 * FMOD}
meas ac mag1 find gain at={FMOD}
{parts}
.endc
.end
"""


AC_NAMES = ["ph1", "ph2", "ph3", "mag1", *BALANCE_NAMES] + [f"h{part}{k}" for k in range(1, behaviour.HARMONICS + 1)
                                                                 for part in "ri"]


# ------------------------------------------------------------------------------------------------
# One-period maps of the bank in the channel's analog part, for the model
# ------------------------------------------------------------------------------------------------
# Each integrator is read before its first share and after two more: a = 1 - s from two runs whose
# starts lie 0.3 V apart. MUTE is closed, as in calibration, so that AOUT sits at VREF; the maps
# have not been taken with MUTE open. At a 100 ns largest step and reltol 1e-4 the four steps read
# 0.02666 to 0.02677 at tt, against 0.026797 to 0.026799 at reltol 1e-6 (steps bench): ~0.4 % of
# numerical spread in a, ~0.015 dB in the model's 60-period 1f. They run at 1e-5, where the trim and
# calibration benches' one-share readings came within 1 uV and 28 uV of 1e-6.
MAP_READS = ((2.65e-6, 8.95e-6), (5.15e-6, 11.45e-6), (7.65e-6, 13.95e-6), (10.15e-6, 16.45e-6))
MAP_SHARES = 2
MAP_STARTS = (0.35, 0.65)
MAP_APART = 0.2


def map_instants(k):
    first, second = MAP_READS[k]
    return first, second + (MAP_SHARES - 1) * PERIOD


def maps_deck(env, run, start, reltol=1e-5):
    reads = "\n".join(f"meas tran r{run}_{k}_{n} find v(v{angle}) at={at:.9g}"
                      for k, angle in enumerate((0, 90, 180, 270)) for n, at in enumerate(map_instants(k)))
    stop = map_instants(3)[1] + 0.1e-6
    return f"""aroquad channel: one-period maps of the bank, run {run}
{common(env)}
{runs.channel_analog_include()}
.include "{ROOT / 'benches/bank_fixture.sp'}"

* light at its mean, MUTE closed
IPH     pd 0 DC {IPH}
Xslots  p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 vdd 0 bank_slots
Xstarts v0 v90 v180 v270 0 bank_starts vic={start}
Xana    pd ibias hi lo lo lo lo {code_nodes('i', CODE)} {code_nodes('q', CODE)}
+       p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3 v0 v90 v180 v270 cmpout vdd 0 channel_analog
Ccmp    cmpout 0 5f

.options reltol={reltol:g} klu

.control
set num_threads=1
save v(v0) v(v90) v(v180) v(v270)
tran {STEP} {stop:.9g}
{reads}
.endc
.end
"""


def map_names(run):
    return [f"r{run}_{k}_{n}" for k in range(4) for n in range(2)]


def integrator_steps(values):
    """a of each integrator from the two map runs."""
    return tuple(behaviour.integrator_step_from_runs(*(values[f"r{run}_{k}_{n}"] for run in range(2) for n in range(2)),
                                                     MAP_SHARES, MAP_APART) for k in range(4))


def model_figures(ac, steps, done, periods):
    """The model's 1f against the transistors' from runs A and B: same stimulus, run length and
    sampling instants (the runs' last P1E_k falls)."""
    front_end = behaviour.FrontEnd(tuple(complex(ac[f"hr{k}"], ac[f"hi{k}"]) for k in range(1, behaviour.HARMONICS + 1)),
                                   FMOD)
    bank = behaviour.Bank(steps)
    transistors, modelled = {}, {}
    for name in ("A", "B"):
        values, modulation_zero = done[name]
        sign1, sign2 = measure.SIGNS[name]
        stimulus = behaviour.Stimulus(IPH, sign1 * M1, sign2 * M2, FMOD, modulation_zero, SLOT0, FADE)
        timing = behaviour.Timing.from_last_falls(SLOT0, FMOD, periods, [values[f"ts{k}"] for k in range(4)])
        reading = behaviour.run(stimulus, front_end, bank, timing)
        transistors[name] = measure.pair_outputs(values)
        modelled[name] = (reading.i, reading.q)
    first_model = behaviour.first_harmonic(modelled["A"], modelled["B"])
    first_tran = behaviour.first_harmonic(transistors["A"], transistors["B"])
    print("model: log pixel, front end from the .ac at the corner, integrators from the bank's one-period maps")
    print(f"model_f1_err_db = {behaviour.error_db(first_model, first_tran):.4f}")
    print(f"model_f1_mv = {1e3 * math.hypot(*first_model):.4f}")
    print(f"model_tran_f1_mv = {1e3 * math.hypot(*first_tran):.4f}")
    print(f"model_settled_pct = {100 * behaviour.settled_fraction(first_model, front_end, IPH, M1):.3f}")
    print_steps(steps)


def print_steps(steps):
    """Each integrator's step a and time constant, and the step's spread within each pair."""
    for k, a in enumerate(steps):
        print(f"tau{k}_periods = {1 / a:.4f}")
        print(f"step{k} = {a:.6f}")
    spread_i, spread_q = behaviour.pair_spreads_pct(steps)
    print(f"step_spread_i_pct = {spread_i:.4f}")
    print(f"step_spread_q_pct = {spread_q:.4f}")


# ------------------------------------------------------------------------------------------------
# Transient runs A, B and C
# ------------------------------------------------------------------------------------------------

def tran_deck(env, name, periods):
    sign1, sign2 = measure.SIGNS[name]
    half = float(env["SIGNOFF_VDD"]) / 2
    modulation_zero = SLOT0 + SLOT - THETA0_DEG / 360 * PERIOD
    # Read in slot 3, where every integrator has shared equally often since the preset slot
    read_at = SLOT0 + periods * PERIOD + 3.5 * SLOT
    stop = read_at + 0.2e-6
    fade = f"(time < {SLOT0}) ? 0 : ((time < {SLOT0 + FADE}) ? 0.5 * (1 - cos(pi * (time - {SLOT0}) / {FADE})) : 1)"
    light = (f"{IPH} * (1 + ({fade}) * ({sign1 * M1} * sin(2 * pi * {FMOD} * (time - {modulation_zero}))"
             f" - {sign2 * M2} * cos(4 * pi * {FMOD} * (time - {modulation_zero}))))")
    probes = " ".join(f"v(xch.v{angle})" for angle in (0, 90, 180, 270))
    edges = " ".join(f"v(xch.p1e_{k})" for k in range(4))
    return f"""aroquad channel run {name}
{common(env)}
{runs.channel_text()}

* light: 1f and 2f faded in over three periods
BPH     pd 0 I = {light}

* bench clock through 1 kOhm with 2 ns edges
VCLK    clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE} 2n 2n {SLOT / 2 - 2e-9} {SLOT})
RCLK    clk_src clk_in 1k

* reset and mute released together, mid-slot
VRST    rst_src  0 PWL(0 0 {RELEASE} 0 {RELEASE + 2e-9} {{vdd}})
XRST    rst_src  0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
VMUTE   mute_src 0 PWL(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 2e-9} 0)
XMUTE   mute_src 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2

Xch     pd clk_in rst_n ibias mute lo lo lo lo {code_nodes('i', CODE)} {code_nodes('q', CODE)} cmpout vdd 0 channel
Ccmp    cmpout 0 5f

.options reltol={RELTOL} klu

.control
set num_threads=1
save {probes} {edges}
tran {STEP} {stop}
meas tran v0   find v(xch.v0)   at={read_at}
meas tran v90  find v(xch.v90)  at={read_at}
meas tran v180 find v(xch.v180) at={read_at}
meas tran v270 find v(xch.v270) at={read_at}
meas tran ts0 when v(xch.p1e_0)={half} fall=last
meas tran ts1 when v(xch.p1e_1)={half} fall=last
meas tran ts2 when v(xch.p1e_2)={half} fall=last
meas tran ts3 when v(xch.p1e_3)={half} fall=last
.endc
.end
""", modulation_zero


# ------------------------------------------------------------------------------------------------
# Switches of one demodulator: track on-resistance and off-leakage into the integrator
# ------------------------------------------------------------------------------------------------
SWING = (0.3, 0.7)           # AOUT's range around VREF, with the 2f at full depth and some margin
TRACK = "@m.xd.xm1.msky130_fd_pr__nfet_01v8[gds]"


def switch_deck(env):
    """One demodulator and the comparator mux at DC, the share switch and the mux open: the track switch
    over AOUT's swing, then the integrating node held at either end of the swing against the sampling
    node at either end."""
    low, high = SWING
    return f"""aroquad demodulator switches
{common(env)}
VIN     in  0 {low}
VOUT    out 0 {low}
VP1     p1  0 {{vdd}}
VREF    vref 0 0.5
Xd      in out p1 p1 0 tx 0 demod
Xmux    lo lo out out out out vref inp inn vdd 0 cmp_mux
* the default gmin alone would put ~0.5 pA across each junction
.options gmin=1e-15 abstol=1e-16

.control
set num_threads=1
save {TRACK} vout#branch
dc vin {low} {high} 0.02
let ron = 1 / {TRACK}
meas dc ron_max max ron
op
let leak_ll = vout#branch
print leak_ll
alter vin dc={high}
op
let leak_hl = vout#branch
print leak_hl
alter vout dc={high}
op
let leak_hh = vout#branch
print leak_hh
alter vin dc={low}
op
let leak_lh = vout#branch
print leak_lh
.endc
.end
"""


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--periods", type=int, default=60)
    parser.add_argument("--phase", action="store_true", help="also the .ac reference, the phase figures and the model")
    parser.add_argument("--maps-only", action="store_true", help="only the bank's one-period maps and their pair spreads")
    arguments = parser.parse_args()
    env = runs.environment()
    base = Path(env["SIGNOFF_DIR"])

    if arguments.maps_only:
        # reltol 1e-6: ngspice's charge error of ~0.1 mV a share at 1e-4 is ~1 % of a on 0.3 V of
        # start difference, as large as the spread to be resolved
        with ThreadPoolExecutor(len(MAP_STARTS)) as pool:
            jobs = [pool.submit(runs.run, maps_deck(env, run, start, 1e-6), base / f"maps{run}", map_names(run))
                    for run, start in enumerate(MAP_STARTS)]
            maps = {name: value for job in jobs for name, value in job.result().items()}
        print_steps(integrator_steps(maps))
        return

    # Weight in the queue of slots: the stimulus runs' simulated time, so that the longest runs take
    # the first free cores. The bench's short runs carry it too: at weight 0 they waited behind every
    # rejection run, and the channel bench with them.
    weight = SLOT0 + (arguments.periods + 1) * PERIOD

    def one(name):
        folder = base / f"run_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        runs.link_logic(folder)
        text, modulation_zero = tran_deck(env, name, arguments.periods)
        return runs.run(text, folder, ["v0", "v90", "v180", "v270", "ts0", "ts1", "ts2", "ts3"], weight), modulation_zero

    # Independent processes of one thread each; runs.run holds each in a slot of the machine's cores.
    with ThreadPoolExecutor(len(measure.RUNS) + 4) as pool:
        jobs = {name: pool.submit(one, name) for name in measure.RUNS}
        if arguments.phase:
            ac_job = pool.submit(runs.run, ac_deck(env), base / "ac", AC_NAMES, weight)
            map_jobs = [pool.submit(runs.run, maps_deck(env, run, start), base / f"maps{run}", map_names(run), weight)
                        for run, start in enumerate(MAP_STARTS)]
            switch_job = pool.submit(runs.run, switch_deck(env), base / "switches",
                                     ["ron_max", "leak_ll", "leak_hl", "leak_hh", "leak_lh"], weight)
        done = {name: job.result() for name, job in jobs.items()}
    results, sampling = {}, {}
    for name, (values, modulation_zero) in done.items():
        results[name] = measure.pair_outputs(values)
        sampling[name] = measure.sampling_instants([values[f"ts{k}"] for k in range(4)], modulation_zero)

    first, leak, offset = measure.combine(results)
    print(f"rej2f_db = {measure.rejection_db(first, leak, M1, M2):.3f}")
    print(f"f1_mv = {1e3 * math.hypot(*first):.4f}")
    print(f"leak_i_uv = {1e6 * abs(leak[0]):.3f}")
    print(f"leak_q_uv = {1e6 * abs(leak[1]):.3f}")
    print(f"offset_i_mv = {1e3 * abs(offset[0]):.4f}")
    print(f"offset_q_mv = {1e3 * abs(offset[1]):.4f}")
    times = sampling["A"]
    print(f"spacing_err_ns = {1e9 * measure.spacing_error_s(times, FMOD):.3f}")

    if arguments.phase:
        ac = ac_job.result()
        print(f"out_imbalance_na = {imbalance_na(ac):.5f}")
        t0 = times[0]
        measured = measure.phase_ab_deg(results, t0, FMOD)
        predicted = measure.wrap_deg(ac["ph1"])
        print(f"phase_deg = {measured:.3f}")
        print(f"phase_ac_deg = {predicted:.3f}")
        print(f"phase_err_deg = {measure.phase_error_deg(measured, predicted):.3f}")
        print(f"theta0_deg = {measure.theta0_deg(t0, FMOD):.3f}")
        print(f"theta0_ideal_deg = {measure.ideal_theta0_deg(ac['ph1'], ac['ph3']):.3f}")
        print(f"ac_gain_mv_per_pct = {frontend.response_mv_per_pct(ac['mag1'], IPH):.4f}")
        print(f"settled_pct = {100 * measure.settled_fraction(first, ac['mag1'], IPH, M1):.3f}")

        leaks = ("leak_ll", "leak_hl", "leak_hh", "leak_lh")
        switches = switch_job.result()
        print(f"ron_kohm = {switches['ron_max'] / 1e3:.4f}")
        print(f"leak_pa = {1e12 * measure.largest_magnitude(switches[name] for name in leaks):.4f}")

        maps = {name: value for job in map_jobs for name, value in job.result().items()}
        model_figures(ac, integrator_steps(maps), done, arguments.periods)


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, measure.MeasureError, behaviour.ModelError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
