# ================================================================================================
# trim.py -- power-up trim search on the muted channel
# ================================================================================================
"""Command bench of the calibration search at the corner and mismatch sample that signoff hands it.

The search runs on the muted channel (AOUT held at VREF), as the sequencer runs it; the light is
20 nA unmodulated, and the phase counter runs in co-simulation. For each SAR step the one-period map V' = s V + b of every integrator comes from two
one-period runs from two held starting states; the state after the 256-period wait is predicted from
it, one more period from the prediction checks it, and three strobes of the transistor comparator
decide the bit. The I and Q searches run side by side: the two pairs share only the comparator, and
each strobes in a slot of its own. Codes, HALF and the comparator's controls come from the bench
through kit buffers, as the sequencer would drive them.

The offsets that the bench reports come from the released channel: once the codes are chosen, one
run opens MUTE at the end of the preset slot, lets the amplifier settle for a period with the light
unmodulated, and takes the same two one-period maps at the chosen codes and at code 32. Muted, Cf is
shorted and a clock-synchronous error at the summing node, COL or VREF does not reach AOUT; released,
it does with the amplifier's gain of ~32, and the search can't null it. Both figures are printed.

The Icarus run inside d_cosim can't be reset, so every run is an ngspice process of its own; with
one header and one seed they all draw the same mismatch. The search runs one process at a time;
code 32 and the codes that give the trim's step and span run beside it.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aroquad import runs, sar  # noqa: E402
from aroquad.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------------------------
PERIOD = 10e-6               # modulation period, four slots
SLOT = PERIOD / 4            # one 400 kHz clock period
FIRST_EDGE = 1.0e-6          # first rising clock edge
RELEASE = FIRST_EDGE + 1.5 * SLOT          # RST_N released mid-slot; MUTE stays high
SLOT0 = FIRST_EDGE + 3 * SLOT              # slot 0 of period 0 follows the preset slot
EDGE = 2e-9                  # bench control edges
STEP = 100e-9                # print step, also the largest time step

# Integrator k tracks in slot k and shares in slot k + 2. Its state is the voltage it holds before
# its share; the bench forces it through a closed switch until the middle of its track slot.
# Released in period 0, integrator 90 read 0.15 mV away from the same map a few periods later, as
# AOUT still settles from the preset slot: every run holds all four through period 0.
FIRST = 1
NODES = ("v0", "v90", "v180", "v270")
PAIRS = {"i": (0, 2), "q": (1, 3)}
SIGN = (+1, +1, -1, -1)      # a larger code raises A (0, 90) and lowers B (180, 270)

# Strobes: three in one slot, I in slot 1 and Q in slot 2, where neither member of the pair shares.
STROBE_SLOT = {"i": 1, "q": 2}
STROBE_START = 0.15e-6       # first strobe after the slot edge
STROBE_EVERY = 0.75e-6
CONNECT_TO_CLOCK = 0.15e-6   # CMPEN high to CMPCLK high: the pair settles onto the comparator inputs
CLOCK_LENGTH = 0.5e-6        # CMPCLK high
DECIDED = 0.6e-6             # CMPEN high to reading CMPOUT, just before CMPCLK falls
CONNECT_LENGTH = 0.7e-6      # CMPEN high; CMPCLK falls first, so the pair leaves a decided latch
FINE = 1e-9                  # largest step through each decision
FINE_SPAN = 0.45e-6
# A comparator still undecided when CMPCLK falls leaves OUT as it was, and that stale level reads
# as a decision. At ss_cold with 0.25 us of CMPCLK, OUT kept its start level through three I strobes
# at -18 mV and crossed 229 ns after the clock rose on a Q strobe, so the clock stays high 0.5 us.

# Search
CODE_ZERO = 32               # zero trim
SPREAD = 20e-3               # the two held starts lie this far either side of the expected state
STEP_GUESS = 1e-3            # pair shift a code, only to centre the held starts
VREF_GUESS = 0.5


def own_slot(k, period):
    """Mid-point of integrator k's track slot in a period: it is released there."""
    return SLOT0 + period * PERIOD + (k + 0.5) * SLOT


def after_share(k, period):
    """0.1 us after the first share of integrator k that follows its release in period: it holds
    from there to its next share."""
    share = (k + 2) % 4
    return SLOT0 + (period if share > k else period + 1) * PERIOD + (share + 1) * SLOT + 0.1e-6


# ------------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------------

def pwl(points):
    """PWL text of a stepped waveform: points = [(time, level), ...] in time order."""
    text, level = [f"0 {points[0][1]:.6g}"], points[0][1]
    for time, new in points[1:]:
        if new != level:
            text.append(f"{time:.9g} {level:.6g} {time + EDGE:.9g} {new:.6g}")
            level = new
    return "PWL(" + " ".join(text) + ")"


class Plan:
    """What one run does: the code program, the held states of the integrators, the strobes and the
    values read. Every run has the same devices in the same order, so that all draw one mismatch."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.codes = []          # (time, ti, tq, half)
        self.holds = [[] for _ in NODES]   # per node: (on, off, value)
        self.strobes = []        # (time, pair)
        self.reads = []          # (name, expression, time)
        self.averages = []       # (name, expression, start, stop)
        self.stop = 0.0
        self.mute_fall = None    # MUTE opens here; None keeps it closed throughout

    def code(self, time, ti, tq, half):
        for value in (ti, tq):
            if not 0 <= value < 1 << sar.BITS:
                raise sar.SearchError(f"code {value} out of range")
        self.codes.append((time, ti, tq, bool(half)))

    def hold(self, k, on, off, value):
        self.holds[k].append((on, off, value))

    def read(self, name, k, time):
        self.reads.append((name, f"v(xch.{NODES[k]})", time))
        self.stop = max(self.stop, time + 0.1e-6)

    def average(self, name, expression, start, stop):
        self.averages.append((name, expression, start, stop))
        self.stop = max(self.stop, stop + 0.1e-6)

    def strobe(self, time, pair):
        """Three strobes from time on, on pair 'i' or 'q'; decisions read as PAIR_N."""
        for n in range(sar.VOTES):
            start = time + n * STROBE_EVERY
            self.strobes.append((start, pair))
            self.reads.append((f"{pair}_{n}", "v(cmpout)", start + DECIDED))
        self.stop = max(self.stop, time + sar.VOTES * STROBE_EVERY)

    # control waveforms
    def _bit(self, pick):
        return pwl([(time, self.vdd if pick(ti, tq, half) else 0.0) for time, ti, tq, half in self.codes])

    def _strobe_wave(self, rise, length, pair=None, fine=False):
        text = ["0 0"]
        for start, which in self.strobes:
            if pair is not None and which != pair:
                continue
            up, down = start + rise, start + rise + length
            text.append(f"{up:.9g} 0 {up + EDGE:.9g} {self.vdd:.6g}")
            if fine:
                # Collinear points are breakpoints: they hold the step to FINE through the decision.
                count = int(FINE_SPAN / FINE)
                text.extend(f"{up + EDGE + n * FINE:.9g} {self.vdd:.6g}" for n in range(1, count))
            text.append(f"{down:.9g} {self.vdd:.6g} {down + EDGE:.9g} 0")
        return "PWL(" + " ".join(text) + ")"

    def _selq(self):
        points = [(0.0, 0.0)]
        for start, pair in self.strobes:
            level = self.vdd if pair == "q" else 0.0
            points.append((start - 0.1e-6, level))
        return pwl(points)

    def _hold_waves(self, k):
        """Value and switch control of integrator k's hold: the value moves only while the switch is open."""
        spans = self.holds[k]
        values, switch = [(0.0, spans[0][2])], [(0.0, 1.0)] if spans and spans[0][0] <= 0 else [(0.0, 0.0)]
        for on, off, value in spans:
            if on > 0:
                values.append((on - 0.1e-6, value))
                switch.append((on, 1.0))
            switch.append((off, 0.0))
        return pwl(values), pwl(switch)

    def deck(self, env, title):
        vdd = self.vdd
        bits = []
        for bit in range(sar.BITS - 1, -1, -1):
            bits.append((f"ti{bit}", self._bit(lambda ti, tq, half, b=bit: ti >> b & 1)))
        for bit in range(sar.BITS - 1, -1, -1):
            bits.append((f"tq{bit}", self._bit(lambda ti, tq, half, b=bit: tq >> b & 1)))
        bits.append(("half", self._bit(lambda ti, tq, half: half)))
        bits.append(("selq", self._selq()))
        bits.append(("cmpen", self._strobe_wave(0.0, CONNECT_LENGTH)))
        bits.append(("cmpclk", self._strobe_wave(CONNECT_TO_CLOCK, CLOCK_LENGTH, fine=True)))
        controls = "\n".join(f"V{name:<7}{name}_s 0 {wave}\nR{name:<7}{name}_s {name}_a 1k\n"
                             f"X{name:<7}{name}_a 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name, wave in bits)
        holds = []
        for k, node in enumerate(NODES):
            value, switch = self._hold_waves(k)
            holds.append(f"VH{k}     hv{k} 0 {value}\nVS{k}     hs{k} 0 {switch}\n"
                         f"SH{k}     hv{k} xch.{node} hs{k} 0 trim_hold")
        reads = "\n".join([f"meas tran {name} find {expression} at={time:.9g}" for name, expression, time in self.reads] +
                          # an average prints its span after the value, so it is printed again alone
                          [f"meas tran {name}_span avg {expression} from={start:.9g} to={stop:.9g}\n"
                           f"let {name} = {name}_span\nprint {name}"
                           for name, expression, start, stop in self.averages])
        if self.mute_fall is None:
            mute = "XMUTE   vdd 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2"
        else:
            mute = (f"VMUTE   mute_s 0 PWL(0 {vdd:.6g} {self.mute_fall:.9g} {vdd:.6g} {self.mute_fall + EDGE:.9g} 0)\n"
                    f"RMUTE   mute_s mute_a 1k\nXMUTE   mute_a 0 0 vdd vdd mute sky130_fd_sc_hd__buf_2")
        code_ports = " ".join(f"ti{b}" for b in range(sar.BITS - 1, -1, -1)) + " " + \
            " ".join(f"tq{b}" for b in range(sar.BITS - 1, -1, -1))
        probes = " ".join(f"v(xch.{node})" for node in NODES)
        return f"""aroquad trim run {title}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
{runs.channel_text()}

* supplies and bias current
VDD     vdd 0 {{vdd}}
IBIAS   vdd ibias 1u
RBIAS   vdd ibias 100meg

* photodiode and unmodulated light
XPD     0 pd sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
IPH     pd 0 DC 20n

* bench clock through 1 kOhm with 2 ns edges
VCLK    clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE} 2n 2n {SLOT / 2 - 2e-9} {SLOT})
RCLK    clk_src clk_in 1k

* reset released mid-slot; MUTE high, or opened once through 1 kOhm and a kit buffer
VRST    rst_src 0 PWL(0 0 {RELEASE} 0 {RELEASE + 2e-9} {{vdd}})
XRST    rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
{mute}

* codes, HALF and the comparator controls: source, 1 kOhm, kit buffer
{controls}

Xch     pd clk_in rst_n ibias mute selq cmpen cmpclk half {code_ports} cmpout vdd 0 channel
Ccmp    cmpout 0 5f

* Integrator holds: the bench's start values, as .ic would give them were it not for the preset
* slot, which ties every integrator to AOUT. Open, a hold leaves 1e15 Ohm on its node.
.model trim_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
{chr(10).join(holds)}

.control
set num_threads=1
* Default reltol (1e-3) left 0.3 mV of error in a one-period step, and the steady state takes it
* 1 / (1 - s) ~ 37 times over; at 1e-4 two identical integrators agree within 5 uV.
option reltol=1e-4 vntol=1e-8
save {probes} v(cmpout) v(xch.p1e_0) v(xch.xana.vref) v(xch.xana.aout)
tran {STEP} {self.stop:.9g}
meas tran vref find v(xch.xana.vref) at={FIRST_EDGE}
meas tran sampled when v(xch.p1e_0)={vdd / 2} fall=last
{reads}
.endc
.end
"""

    def names(self):
        return ["vref", "sampled"] + [name for name, _, _ in self.reads] + [name for name, _, _, _ in self.averages]


def run(env, plan, name):
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    runs.link_logic(folder)
    values = runs.run(plan.deck(env, name), folder, plan.names())
    # The schedule assumes demodulator 0 samples at the end of slot 0.
    late = (values["sampled"] - SLOT0 - SLOT) % PERIOD
    if min(late, PERIOD - late) > 0.2e-6:
        raise runs.RunError(f"{name}: demodulator 0 samples {1e6 * late:.2f} us away from the end of slot 0")
    return values


# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

def map_plan(vdd, blocks, released=False):
    """Two one-period runs for each (ti, tq, half, centre): every integrator held at centre - SPREAD
    and released for one period, then held at centre + SPREAD and released for one more. Block j
    releases in periods 3j + 1 and 3j + 2; its code is set in slot 2 of the held period before.
    released: MUTE opens at the clock edge that ends slot 0 of period 0, as the sequencer opens it
    at a clock edge, and AOUT's average over each period is read (aout_N).
    MUTE opened at the end of the preset slot instead, while the bench's holds still reached AOUT
    through the track and share switches, released the summing node 17 mV below its free level,
    and AOUT stepped by 33 times that, to 0.98 V (tt, scratch run)."""
    plan = Plan(vdd)
    if released:
        plan.mute_fall = SLOT0 + SLOT
        for period in range(3 * len(blocks)):
            start = SLOT0 + period * PERIOD
            plan.average(f"aout_{period}", "v(xch.xana.aout)", start, start + PERIOD)
    last_read = [None] * len(NODES)
    for j, (ti, tq, half, centre) in enumerate(blocks):
        plan.code(0.0 if j == 0 else SLOT0 + 3 * j * PERIOD + 2.75 * SLOT, ti, tq, half)
        for m, sign in enumerate((-1, +1)):
            first = FIRST + 3 * j + m
            for k in range(len(NODES)):
                on = 0.0 if last_read[k] is None else last_read[k] + 0.1e-6
                plan.hold(k, on, own_slot(k, first), centre[k] + sign * SPREAD)
                last_read[k] = after_share(k, first)
                plan.read(f"m{2 * j + m}_{k}", k, last_read[k])
    return plan


def read_maps(values, blocks):
    """Maps of the four integrators for each block of map_plan."""
    found = []
    for j, (_, _, _, centre) in enumerate(blocks):
        maps = []
        for k in range(len(NODES)):
            low, high = centre[k] - SPREAD, centre[k] + SPREAD
            maps.append(sar.Map.from_runs(low, values[f"m{2 * j}_{k}"], high, values[f"m{2 * j + 1}_{k}"]))
        found.append(maps)
    return found


def maps_run(env, blocks, name, released=False):
    return read_maps(run(env, map_plan(float(env["SIGNOFF_VDD"]), blocks, released), name), blocks)


def released_run(env, blocks, name):
    """Maps with MUTE open, and AOUT's largest move between the averages of consecutive periods
    after the first (the amplifier settling from its release)."""
    plan = map_plan(float(env["SIGNOFF_VDD"]), blocks, released=True)
    values = run(env, plan, name)
    levels = [values[f"aout_{period}"] for period in range(3 * len(blocks))]
    drift = max(abs(b - a) for a, b in zip(levels[1:], levels[2:]))
    return read_maps(values, blocks), levels, drift


def strobe_plan(vdd, ti, tq, half, held):
    """Integrators held at the predicted state one period before the strobes; one free period (the
    check), three strobes on each pair, and the state after them."""
    plan = Plan(vdd)
    plan.code(0.0, ti, tq, half)
    for k in range(len(NODES)):
        plan.hold(k, 0.0, own_slot(k, FIRST), held[k])
    for k in range(len(NODES)):
        plan.read(f"c_{k}", k, after_share(k, FIRST))
    for pair, slot in STROBE_SLOT.items():
        start = SLOT0 + (FIRST + 1) * PERIOD + slot * SLOT
        plan.strobe(start + STROBE_START, pair)
        for k in PAIRS[pair]:
            plan.read(f"p_{k}", k, start + SLOT - 0.05e-6)
    return plan


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def trim_reach(before, reach, reach_codes):
    """Step and span of each pair from its maps at code 32 (before) and at the reach codes."""
    pairs = list(PAIRS.values())
    differences = {CODE_ZERO: sar.pair_offsets(before, pairs)}
    differences.update({code: sar.pair_offsets(m, pairs) for code, m in zip(reach_codes, reach)})
    return zip(*(sar.reach({code: d[n] for code, d in differences.items()}) for n in range(len(pairs))))


def print_reach(before, reach, reach_codes):
    """The trim's figures alone (--reach-only): the larger step and the smaller span of the pairs."""
    steps, spans = trim_reach(before, reach, reach_codes)
    print(f"trim_step_mv = {1e3 * max(steps):.4f}")
    print(f"trim_span_mv = {1e3 * min(spans):.3f}")
    for pair, step, span in zip(PAIRS, steps, spans):
        print(f"# {pair}: step {1e3 * step:.4f} mV, span {1e3 * span:.3f} mV", file=sys.stderr)


def centre_after(steady, from_codes, to_codes):
    """Expected steady states after a code change, to centre the held starts."""
    shift = {0: to_codes[0] - from_codes[0], 1: to_codes[1] - from_codes[1]}
    return [steady[k] + SIGN[k] * shift[k % 2] * STEP_GUESS / 2 for k in range(len(NODES))]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time, at least 2")
    parser.add_argument("--reach-only", action="store_true",
                        help="only the maps at codes 32, 0 and 63: print the trim's step and span, no search")
    arguments = parser.parse_args()
    env = runs.environment()
    vdd = float(env["SIGNOFF_VDD"])
    guess = [VREF_GUESS] * len(NODES)
    top = (1 << sar.BITS) - 1

    # The search runs in this thread, one process at a time; code 32 without HALF and the codes
    # that show the trim's step and span run beside it.
    zero = [(CODE_ZERO, CODE_ZERO, False, guess)]
    reach_codes = (0, top)
    reach_blocks = [(code, code, False, centre_after(guess, (CODE_ZERO, CODE_ZERO), (code, code))) for code in reach_codes]
    if arguments.reach_only:
        with ThreadPoolExecutor(max(1, arguments.jobs - 1)) as pool:
            reach_job = pool.submit(maps_run, env, reach_blocks, "reach")
            (before,) = maps_run(env, zero, "before")
            reach = reach_job.result()
        print_reach(before, reach, reach_codes)
        return
    with ThreadPoolExecutor(max(1, arguments.jobs - 1)) as pool:
        before_job = pool.submit(maps_run, env, zero, "before")
        reach_job = pool.submit(maps_run, env, reach_blocks, "reach")
        (maps,) = maps_run(env, [(CODE_ZERO, CODE_ZERO, True, guess)], "map0")
        (before,) = before_job.result()

        searches = {pair: sar.Search() for pair in PAIRS}
        state = [m.steady for m in before]
        trial_before, checks, strobes = (CODE_ZERO, CODE_ZERO), [], {pair: [] for pair in PAIRS}
        for step in range(sar.BITS):
            trial = (searches["i"].trial, searches["q"].trial)
            if step > 0:
                blocks = [(trial[0], trial[1], True, centre_after([m.steady for m in maps], trial_before, trial))]
                (maps,) = maps_run(env, blocks, f"map{step}")
            held = [m.after(state[k], sar.WAIT - 1) for k, m in enumerate(maps)]
            values = run(env, strobe_plan(vdd, trial[0], trial[1], True, held), f"strobe{step}")
            for k, m in enumerate(maps):
                checks.append(values[f"c_{k}"] - m.after(state[k], sar.WAIT))
            for pair, search in searches.items():
                votes = [sar.decision(values[f"{pair}_{n}"], vdd) for n in range(sar.VOTES)]
                strobes[pair].append("".join("1" if vote else "0" for vote in votes))
                a, b = PAIRS[pair]
                search.decide(votes, values[f"c_{a}"], values[f"c_{b}"])
            state = [values[f"p_{k}"] for k in range(len(NODES))]
            trial_before = trial

        chosen = (searches["i"].code, searches["q"].code)
        blocks = [(chosen[0], chosen[1], False, centre_after([m.steady for m in maps], trial_before, chosen))]
        # Released: MUTE open, the chosen codes, then code 32; AOUT moves its common level, which
        # the held starts need not follow, as the map is affine.
        released_blocks = blocks + [(CODE_ZERO, CODE_ZERO, False, [m.steady for m in before])]
        released_job = pool.submit(released_run, env, released_blocks, "released")
        (after,) = maps_run(env, blocks, "after")
        reach = reach_job.result()
        (released, released_zero), aout_levels, aout_drift = released_job.result()

    # figures
    pairs = list(PAIRS.values())
    raw, residual = sar.pair_offsets(released_zero, pairs), sar.pair_offsets(released, pairs)
    raw_muted, residual_muted = sar.pair_offsets(before, pairs), sar.pair_offsets(after, pairs)
    steps, spans = trim_reach(before, reach, reach_codes)

    # released channel (the output in use): the row's figures
    print(f"offset_mv = {1e3 * sar.worst(residual):.4f}")
    print(f"offset_raw_mv = {1e3 * sar.worst(raw):.4f}")
    print(f"offset_i_mv = {1e3 * abs(residual[0]):.4f}")
    print(f"offset_q_mv = {1e3 * abs(residual[1]):.4f}")
    # muted channel, as the search sees it
    print(f"offset_muted_mv = {1e3 * sar.worst(residual_muted):.4f}")
    print(f"offset_raw_muted_mv = {1e3 * sar.worst(raw_muted):.4f}")
    print(f"offset_i_muted_mv = {1e3 * abs(residual_muted[0]):.4f}")
    print(f"offset_q_muted_mv = {1e3 * abs(residual_muted[1]):.4f}")
    # what MUTE's release moves: the pair differences, and AOUT's level after its first period
    print(f"release_shift_mv = {1e3 * sar.worst([r - m for r, m in zip(residual, residual_muted)]):.4f}")
    print(f"aout_released_v = {aout_levels[1]:.4f}")
    print(f"aout_drift_mv = {1e3 * aout_drift:.4f}")
    print(f"code_i = {chosen[0]}")
    print(f"code_q = {chosen[1]}")
    print(f"trim_step_mv = {1e3 * max(steps):.4f}")
    print(f"trim_span_mv = {1e3 * min(spans):.3f}")
    print(f"check_err_mv = {1e3 * sar.worst(checks):.4f}")
    print(f"tau_periods = {1 / (1 - before[0].slope):.3f}")
    for pair, search in searches.items():
        for (trial, v_a, v_b, kept), votes in zip(search.trace, strobes[pair]):
            print(f"# {pair} trial {trial:2d}: A - B = {1e3 * (v_a - v_b):+8.3f} mV, strobes {votes}, "
                  f"{'kept' if kept else 'cleared'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, MeasureError, sar.SearchError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
