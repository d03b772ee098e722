# ================================================================================================
# model.py -- behavioural model against the whole channel on transistors
# ================================================================================================
"""Command bench: the model's 1f magnitude against the whole channel's, at the corner signoff hands it.

Block simulations at the corner give the model's parameters: the .ac of pixel and amplifier at 1f
to 7f, in the channel bench's reference set-up (bank loading AOUT, demodulator 0 tracking), and the
map V' = s V + b of each integrator's share at code 32, from two runs of the bank bench's circuit
over two shares (a = 1 - s, which holds the trim coupling and the switch junctions). The whole
channel on transistors runs twice with the channel bench's deck, A (+1f +2f) and B (-1f +2f), and
its last P1E_k falls time the model's samplers. The model gets the same two runs. For both, the
1f is (A - B) / 2 on I and Q: offsets and the 2f leak cancel, the log's 1f x 2f product stays.
"""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from aroquad import measure, runs  # noqa: E402
from aroquad import model as behaviour  # noqa: E402

RUNS = ("A", "B")
PROCESSES = 2
# Bank runs: each integrator is read before its first counted share and after two more shares.
# Starts 0.3 V apart: with 60 mV, ngspice's charge error (~0.1 mV a share at reltol 1e-4) moved a
# by up to 5 % from one demodulator to the next. Each start is a deck of its own, with the start in
# the .param line: 'alterparam vic' between two runs of one deck left the .ic where it was, and the
# two runs began 15 mV apart, which gave taus of 30 to 40 periods at ss_cold. The .ic itself is
# replaced by a bench hold, as even in a deck of its own 0.65 V did not take at ss_cold.
BANK_SHARES = 2
BANK_RUN = 16.55e-6 + (BANK_SHARES - 1) * channel.PERIOD
BANK_READS = tuple((first, last + (BANK_SHARES - 1) * channel.PERIOD)
                   for first, last in ((2.65e-6, 8.95e-6), (5.15e-6, 11.45e-6), (7.65e-6, 13.95e-6), (10.15e-6, 16.45e-6)))
BANK_STARTS = (0.35, 0.65)      # integrator start values of the two runs, AOUT at 0.5 V
BANK_APART = 0.2                # least difference of the first readings of the two runs
MAP_STARTS = (0.2, 0.8)         # starts of the maps-only runs


# ------------------------------------------------------------------------------------------------
# Block simulations
# ------------------------------------------------------------------------------------------------

def ac_deck(env):
    """The channel bench's .ac reference, read at 1f to 7f as real and imaginary parts."""
    harmonics = behaviour.HARMONICS
    measures = "\n".join(f"meas ac hr{k} find hre at={k * channel.FMOD}\nmeas ac hi{k} find him at={k * channel.FMOD}"
                         for k in range(1, harmonics + 1))
    return f"""aroquad model: front end at 1f to {harmonics}f
{channel.ac_circuit(env)}
.control
set num_threads=1
ac lin {harmonics} {channel.FMOD} {harmonics * channel.FMOD}
let hre = real(v(xana.aout))
let him = imag(v(xana.aout))
{measures}
.endc
.end
"""


def bank_deck(env, run, start, reltol=None):
    """The bank bench's circuit at code 32 from one integrator start value, run to two shares past
    each integrator's first reading."""
    text = (ROOT / "benches/bank.sp").read_text()
    if text.count("\n.control") != 1:
        raise runs.RunError("benches/bank.sp has no single .control block")
    lines = text.split("\n.control")[0].splitlines()
    # the blocks come from signoff's netlist; the channel top has no readout wire on the integrators
    kept = [line for line in lines[1:] if not line.lower().startswith(".include")]
    includes = len(lines) - 1 - len(kept)
    wires = [line for line in kept if line.split()[:1] and line.split()[0].upper() in ("CW0", "CW1", "CW2", "CW3")]
    if includes != 4 or len(wires) != 4:
        raise runs.RunError("benches/bank.sp no longer has its four block includes and four integrator wires")
    kept = [line for line in kept if line not in wires]
    starts = [n for n, line in enumerate(kept) if line.startswith(".param") and re.search(r"\bvic=[0-9.e+-]+", line)]
    if len(starts) != 1:
        raise runs.RunError("benches/bank.sp has no single .param line with vic")
    kept[starts[0]] = re.sub(r"\bvic=[0-9.e+-]+", f"vic={start}", kept[starts[0]])
    # The start is held by a bench switch until 0.15 us, before the first slot: under the kit's
    # 'ngbehavior=hsa' an .ic of 0.65 V began at 0.427 V at ss_cold.
    ics = [n for n, line in enumerate(kept) if line.lower().startswith(".ic") and "v(out0)" in line.lower()]
    if len(ics) != 1:
        raise runs.RunError("benches/bank.sp has no single .ic line for the integrators")
    kept[ics[0]] = "\n".join(["* integrator starts: a bench hold, open from 0.15 us",
                              ".model bank_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15",
                              f"VSTART   vstart 0      {start}",
                              "VHOLD    hold   0      PWL(0 1 0.15u 1 0.152u 0)"] +
                             [f"SSTART{k}  vstart out{k}  hold   0      bank_hold" for k in range(4)])
    reads = "\n".join(f"meas tran r{run}_{k}_{n} find v(out{k}) at={at}"
                      for k, pair in enumerate(BANK_READS) for n, at in enumerate(pair))
    body = "\n".join(kept)
    tolerance = f".options reltol={reltol:g}" if reltol else ""
    return f"""{lines[0]}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
{body}
{tolerance}

.control
set num_threads=1
save v(out0) v(out1) v(out2) v(out3)
tran 1n {BANK_RUN}
{reads}
.endc
.end
"""


def bank_names(run):
    return [f"r{run}_{k}_{n}" for k in range(4) for n in range(2)]


def integrator_steps(values):
    """a of each integrator from the two runs' readings, which must start BANK_APART apart."""
    return tuple(behaviour.integrator_step_from_runs(*(values[f"r{run}_{k}_{n}"] for run in range(2) for n in range(2)),
                                                     BANK_SHARES, BANK_APART) for k in range(4))


# ------------------------------------------------------------------------------------------------
# Whole channel on transistors
# ------------------------------------------------------------------------------------------------

def transistor_run(env, folder, name, periods):
    folder.mkdir(parents=True, exist_ok=True)
    runs.link_logic(folder)
    text, modulation_zero = channel.tran_deck(env, name, periods)
    values = runs.run(text, folder, ["v0", "v90", "v180", "v270", "ts0", "ts1", "ts2", "ts3"])
    return values, modulation_zero


def stimulus(name, modulation_zero):
    sign1, sign2 = measure.SIGNS[name]
    return behaviour.Stimulus(channel.IPH, sign1 * channel.M1, sign2 * channel.M2, channel.FMOD, modulation_zero,
                              channel.SLOT0, channel.FADE)


def print_steps(steps):
    """Each integrator's step a and time constant, and the step's spread within each pair."""
    for k, a in enumerate(steps):
        print(f"tau{k}_periods = {1 / a:.4f}")
        print(f"step{k} = {a:.6f}")
    spread_i, spread_q = behaviour.pair_spreads_pct(steps)
    print(f"step_spread_i_pct = {spread_i:.4f}")
    print(f"step_spread_q_pct = {spread_q:.4f}")


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--periods", type=int, default=60)
    parser.add_argument("--maps-only", action="store_true", help="only the bank's one-period maps and their pair spreads")
    arguments = parser.parse_args()
    env = runs.environment()
    base = Path(env["SIGNOFF_DIR"])

    if arguments.maps_only:
        # Resolution of a: ngspice's charge error of ~0.1 mV a share at reltol 1e-4 on a 0.3 V start
        # difference is ~1 % of a; starts 0.6 V apart at reltol 1e-6 resolve the pair spread.
        with ThreadPoolExecutor(PROCESSES) as pool:
            bank_jobs = [pool.submit(runs.run, bank_deck(env, run, start, 1e-6), base / f"bank{run}", bank_names(run))
                         for run, start in enumerate(MAP_STARTS)]
            bank = {name: value for job in bank_jobs for name, value in job.result().items()}
        print_steps(integrator_steps(bank))
        return

    # block simulations first, as they fail fast; one thread each, two at a time
    with ThreadPoolExecutor(PROCESSES) as pool:
        ac_job = pool.submit(runs.run, ac_deck(env), base / "ac",
                             [f"h{part}{k}" for k in range(1, behaviour.HARMONICS + 1) for part in "ri"])
        bank_jobs = [pool.submit(runs.run, bank_deck(env, run, start), base / f"bank{run}", bank_names(run))
                     for run, start in enumerate(BANK_STARTS)]
        jobs = {name: pool.submit(transistor_run, env, base / f"run_{name}", name, arguments.periods) for name in RUNS}
        try:
            ac = ac_job.result()
            bank = {name: value for job in bank_jobs for name, value in job.result().items()}
        except Exception:
            for job in jobs.values():
                job.cancel()
            raise
        done = {name: job.result() for name, job in jobs.items()}

    front_end = behaviour.FrontEnd(tuple(complex(ac[f"hr{k}"], ac[f"hi{k}"]) for k in range(1, behaviour.HARMONICS + 1)),
                                   channel.FMOD)
    bank_model = behaviour.Bank(integrator_steps(bank))

    # the model gets each run's stimulus and sampling instants
    transistors, modelled, timings = {}, {}, {}
    for name, (values, modulation_zero) in done.items():
        transistors[name] = (values["v0"] - values["v180"], values["v90"] - values["v270"])
        timings[name] = behaviour.Timing.from_last_falls(channel.SLOT0, channel.FMOD, arguments.periods,
                                                         [values[f"ts{k}"] for k in range(4)])
        reading = behaviour.run(stimulus(name, modulation_zero), front_end, bank_model, timings[name])
        modelled[name] = (reading.i, reading.q)

    first_model = behaviour.first_harmonic(modelled["A"], modelled["B"])
    first_tran = behaviour.first_harmonic(transistors["A"], transistors["B"])
    t0 = timings["A"].sampling[0] - done["A"][1]
    phase_model = measure.phase_deg(*first_model, t0, channel.FMOD)
    phase_tran = measure.phase_deg(*first_tran, t0, channel.FMOD)

    print("model: log pixel, front end from the .ac at the corner, integrators from the bank's one-period maps")
    print(f"f1_err_db = {behaviour.error_db(first_model, first_tran):.4f}")
    print(f"f1_model_mv = {1e3 * math.hypot(*first_model):.4f}")
    print(f"f1_tran_mv = {1e3 * math.hypot(*first_tran):.4f}")
    print(f"i_model_mv = {1e3 * first_model[0]:.4f}")
    print(f"q_model_mv = {1e3 * first_model[1]:.4f}")
    print(f"i_tran_mv = {1e3 * first_tran[0]:.4f}")
    print(f"q_tran_mv = {1e3 * first_tran[1]:.4f}")
    print(f"phase_model_deg = {phase_model:.3f}")
    print(f"phase_tran_deg = {phase_tran:.3f}")
    print(f"phase_diff_deg = {measure.phase_error_deg(phase_model, phase_tran):.3f}")
    print(f"settled_model_pct = {100 * behaviour.settled_fraction(first_model, front_end, channel.IPH, channel.M1):.3f}")
    print(f"settled_tran_pct = {100 * behaviour.settled_fraction(first_tran, front_end, channel.IPH, channel.M1):.3f}")
    print(f"ac_gain_mv_per_pct = {1e3 * abs(front_end.response[0]) * channel.IPH * 0.01:.4f}")
    print(f"h3_over_h1 = {abs(front_end.response[2]) / abs(front_end.response[0]):.4f}")
    print_steps(bank_model.steps)
    print(f"theta0_deg = {measure.wrap_deg(360 * channel.FMOD * t0):.3f}")
    skew = max(abs(a - b) for a, b in zip(timings["A"].sampling, timings["B"].sampling))
    print(f"sampling_ab_ns = {1e9 * skew:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, measure.MeasureError, behaviour.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
