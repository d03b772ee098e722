# ================================================================================================
# trim.py -- power-up trim search on the channel's analog part
# ================================================================================================
"""Command bench of the calibration search at the corner and mismatch sample that signoff hands it.

The search runs as the sequencer runs it: the I pair with Q at code 32 and HALF high, then the Q pair
with I at its chosen code, six bits each, three strobes a bit, on the muted channel (AOUT held at
VREF) with 20 nA of unmodulated light. Every run is the channel's analog part with the bench's slots
driving the non-overlap stage (benches/bank_fixture.sp), and the codes, HALF, MUTE and the
comparator's controls driven through kit buffers; every run has the same devices in the same order,
so that with one header and one seed all draw one mismatch.

Over one period an integrator obeys V' = s V + b. The first run holds every integrator at two
starts at code 32 (s and b), then maps the I pair at codes 0 and 63 from one start each (the trim
moves charge, not capacitance, so s holds at every code). The steady pair difference at a trial code
is taken straight between the mapped codes. A bit is decided from the maps where that difference
clears MARGIN; otherwise one run holds the pair where the 256-period wait would leave it, lets it go
in its strobe slot and strobes the transistor comparator three times. The Q pair is mapped at 32, 0
and 63 with I at its chosen code, and searched likewise.

The offsets that the rows take come from the released channel: one run maps every integrator muted at
the chosen codes, opens MUTE at a clock edge with the light unmodulated, and maps them released at the
chosen codes and at code 32, HALF low. Muted, Cf is shorted and a clock-synchronous error at the
summing node, COL or VREF does not reach AOUT; released it does, with the amplifier's gain of ~32,
and the search can't null it. Both are printed.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aroquad import runs, sar  # noqa: E402
from aroquad.measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------------------------
# Timing (benches/bank_fixture.sp: slot k of period p from 0.2 + 10 p + 2.5 k us)
# ------------------------------------------------------------------------------------------------
PERIOD = 10e-6               # modulation period, four slots
SLOT = PERIOD / 4
SLOT0 = 0.2e-6               # slot 0 of period 0
EDGE = 2e-9                  # bench control edges
STEP = 100e-9                # print step, also the largest time step

# Integrator k tracks in slot k and shares in slot k + 2. Its state is the voltage it holds before
# its share; the bench forces it through a closed switch until the middle of its track slot.
NODES = ("v0", "v90", "v180", "v270")
PAIRS = {"i": (0, 2), "q": (1, 3)}
# A pair's code changes in a slot where neither member shares (I shares in slots 2 and 0, Q in 3 and
# 1), half a slot before the first share of the block that it serves.
CODE_SLOT = {"i": 1.5, "q": 2.5}
# The first period is held: its share would follow a track of AOUT from the operating point.
FIRST = 1

# Strobes: three in one slot, I in slot 1 and Q in slot 2, where neither member of the pair shares,
# in period 0: a strobe run shares nothing, and the held pair is let go LET_GO into the slot.
STROBE_SLOT = {"i": 1, "q": 2}
STROBE_PERIOD = 0
LET_GO = 0.05e-6
STROBE_START = 0.15e-6       # first strobe after the slot edge
STROBE_EVERY = 0.75e-6
CONNECT_TO_CLOCK = 0.15e-6   # CMPEN high to CMPCLK high: the pair settles onto the comparator inputs
CLOCK_LENGTH = 0.5e-6        # CMPCLK high
DECIDED = 0.6e-6             # CMPEN high to reading CMPOUT, just before CMPCLK falls
CONNECT_LENGTH = 0.7e-6      # CMPEN high; CMPCLK falls first, so the pair leaves a decided latch
FINE = 1e-9                  # largest step through each decision
FINE_SPAN = 0.25e-6          # from CMPCLK high: the latch decides within 120 ns at ss_cold (row cmp_delay)
# A comparator still undecided when CMPCLK falls leaves OUT as it was, and that stale level reads
# as a decision. At ss_cold with 0.25 us of CMPCLK, OUT kept its start level through three I strobes
# at -18 mV and crossed 229 ns after the clock rose on a Q strobe, so the clock stays high 0.5 us.

# Search
CODE_ZERO = 32               # zero trim
TOP = (1 << sar.BITS) - 1
MAPPED = (0, CODE_ZERO, TOP)  # codes mapped for each pair before its search
SPREAD = 20e-3               # the two held starts of the first block lie this far either side
VREF_GUESS = 0.5             # where the integrators are held before anything is known
STEP_GUESS = 1.1e-3          # pair shift a code, only to centre the held starts
# A bit is decided from the maps only where the predicted V_A - V_B clears the comparator's offset
# by five sigma (sigma 0.696 mV over ten samples, row cmp_offset: 3.5 mV), its noise (an estimate in
# the calibration bench, tens of uV) and the error of the prediction: a steady state from one-share
# maps at reltol 1e-5 (~1 uV a share, times 1 / (1 - s) ~ 37) and the straight line between mapped
# codes (a step's mismatch, ~0.1 mV).
MARGIN = 4e-3

# Tolerance. A steady state takes a share's numerical error 1 / (1 - s) ~ 37 times over. At reltol
# 1e-4 the first run's four slopes read 0.97150 to 0.97469 at tt without mismatch, ~50 uV of error a
# share (0.5 V times reltol), mV in a steady state; at 1e-5 they read 0.973178 to 0.973208 and every
# reading agreed with 1e-6 within 1 uV (scratch runs of the first run's deck, tt: 41, 88 and 191 CPU-s).
# Maps and released offsets run at 1e-5. A strobe run shares nothing: its figures are the comparator's
# decisions on a state that the bench sets, so it runs at 1e-4.
MAP_RELTOL = 1e-5
STROBE_RELTOL = 1e-4


END = 1e-3                   # a hold that lasts past any run's stop


def own_slot(k, period):
    """Middle of integrator k's track slot in a period: it is released there."""
    return SLOT0 + period * PERIOD + (k + 0.5) * SLOT


def after_share(k, period):
    """0.1 us after the first share of integrator k that follows its release in period."""
    share = (k + 2) % 4
    return SLOT0 + (period if share > k else period + 1) * PERIOD + (share + 1) * SLOT + 0.1e-6


def code_time(pair, period):
    return SLOT0 + period * PERIOD + CODE_SLOT[pair] * SLOT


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
    """What one run does: the codes, HALF and MUTE, the held states of the integrators, the strobes and
    the values read. Every run has the same devices in the same order, so that all draw one mismatch."""

    def __init__(self, vdd, codes, half, reltol=MAP_RELTOL):
        self.vdd, self.reltol = vdd, reltol
        self.codes = {pair: [(0.0, codes[n])] for n, pair in enumerate(PAIRS)}
        self.halves = [(0.0, bool(half))]
        self.mutes = [(0.0, True)]
        self.holds = [[] for _ in NODES]   # per node: (on, off, value)
        self.strobes = []        # (time, pair)
        self.reads = []          # (name, expression, time)
        self.averages = []       # (name, expression, start, stop)
        self.stop = 0.0
        for value in codes:
            self._check(value)

    @staticmethod
    def _check(value):
        if not 0 <= value <= TOP:
            raise sar.SearchError(f"code {value} out of range")

    def code(self, pair, period, value):
        """Pair's code from half a slot before the block of shares that starts in period."""
        self._check(value)
        self.codes[pair].append((code_time(pair, period), value))

    def half(self, time, level):
        self.halves.append((time, bool(level)))

    def release(self, time):
        """MUTE opens at time."""
        self.mutes.append((time, False))

    def hold(self, k, on, off, value):
        self.holds[k].append((on, off, value))

    def read(self, name, k, time):
        self.reads.append((name, f"v({NODES[k]})", time))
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
    def _level(self, changes, on=True):
        return pwl([(time, self.vdd if bool(value) == on else 0.0) for time, value in changes])

    def _bit(self, pair, bit):
        return pwl([(time, self.vdd if value >> bit & 1 else 0.0) for time, value in self.codes[pair]])

    def _strobe_wave(self, rise, length, fine=False):
        text = ["0 0"]
        for start, _ in self.strobes:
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
            points.append((start - 0.1e-6, self.vdd if pair == "q" else 0.0))
        return pwl(points)

    def _hold_waves(self, k):
        """Value and switch control of integrator k's hold: the value moves only while the switch is open."""
        spans = sorted(self.holds[k])
        if not spans:
            raise sar.SearchError(f"integrator {k} is never held")
        values = [(0.0, spans[0][2])]
        switch = [(0.0, 1.0 if spans[0][0] <= 0 else 0.0)]
        for on, off, value in spans:
            if on > 0:
                values.append((on - 0.1e-6, value))
                switch.append((on, 1.0))
            switch.append((off, 0.0))
        return pwl(values), pwl(switch)

    def deck(self, env, title):
        vdd = self.vdd
        bits = [(f"ti{bit}", self._bit("i", bit)) for bit in range(sar.BITS - 1, -1, -1)]
        bits += [(f"tq{bit}", self._bit("q", bit)) for bit in range(sar.BITS - 1, -1, -1)]
        bits.append(("half", self._level(self.halves)))
        bits.append(("mute", self._level(self.mutes)))
        bits.append(("selq", self._selq()))
        bits.append(("cmpen", self._strobe_wave(0.0, CONNECT_LENGTH)))
        bits.append(("cmpclk", self._strobe_wave(CONNECT_TO_CLOCK, CLOCK_LENGTH, fine=True)))
        controls = "\n".join(f"V{name:<7}{name}_s 0 {wave}\nR{name:<7}{name}_s {name}_a 1k\n"
                             f"X{name:<7}{name}_a 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name, wave in bits)
        holds = []
        for k, node in enumerate(NODES):
            value, switch = self._hold_waves(k)
            holds.append(f"VH{k}     hv{k} 0 {value}\nVS{k}     hs{k} 0 {switch}\n"
                         f"SH{k}     hv{k} {node} hs{k} 0 trim_hold")
        reads = "\n".join([f"meas tran {name} find {expression} at={time:.9g}" for name, expression, time in self.reads] +
                          # an average prints its span after the value, so it is printed again alone
                          [f"meas tran {name}_span avg {expression} from={start:.9g} to={stop:.9g}\n"
                           f"let {name} = {name}_span\nprint {name}"
                           for name, expression, start, stop in self.averages])
        code_ports = " ".join(f"ti{b}" for b in range(sar.BITS - 1, -1, -1)) + " " + \
            " ".join(f"tq{b}" for b in range(sar.BITS - 1, -1, -1))
        phases = ("p1_0 p1_1 p1_2 p1_3 p1e_0 p1e_1 p1e_2 p1e_3 p2_0 p2_1 p2_2 p2_3")
        return f"""aroquad trim run {title}
.include "{env['SIGNOFF_HEADER']}"
.include "{env['SIGNOFF_NETLIST']}"
{runs.channel_analog_include()}
.include "{ROOT / 'benches/bank_fixture.sp'}"

* supplies and bias current
VDD     vdd 0 {{vdd}}
IBIAS   vdd ibias 1u
RBIAS   vdd ibias 100meg

* photodiode and unmodulated light
XPD     0 pd sky130_fd_pr__model__parasitic__diode_pd2nw area=343 perim=74
IPH     pd 0 DC 20n

* slots into the non-overlap stage, as the phase counter gives them
Xslots  {phases} vdd 0 bank_slots

* codes, HALF, MUTE and the comparator controls: source, 1 kOhm, kit buffer
{controls}

Xana    pd ibias mute selq cmpen cmpclk half {code_ports}
+       {phases} v0 v90 v180 v270 cmpout vdd 0 channel_analog
Ccmp    cmpout 0 5f

* Integrator holds: the bench's start values. Open, a hold leaves 1e15 Ohm on its node.
.model trim_hold sw vt=0.5 vh=0.2 ron=1 roff=1e15
{chr(10).join(holds)}

* reltol: see MAP_RELTOL in benches/trim.py
.options reltol={self.reltol:g} vntol=1e-8 klu

.control
set num_threads=1
save {" ".join(f"v({node})" for node in NODES)} v(cmpout) v(p1e_0) v(mute) v(xana.vref) v(xana.aout)
tran {STEP} {self.stop:.9g}
meas tran sampled when v(p1e_0)={vdd / 2} fall=last
{reads}
.endc
.end
"""

    def names(self):
        return ["sampled"] + [name for name, _, _ in self.reads] + [name for name, _, _, _ in self.averages]


def run(env, plan, name, weight):
    values = runs.run(plan.deck(env, name), Path(env["SIGNOFF_DIR"]) / name, plan.names(), weight)
    # The schedule assumes that demodulator 0 samples at the end of slot 0.
    late = (values["sampled"] - SLOT0 - SLOT) % PERIOD
    if min(late, PERIOD - late) > 0.2e-6:
        raise runs.RunError(f"{name}: demodulator 0 samples {1e6 * late:.2f} us away from the end of slot 0")
    return values


# ------------------------------------------------------------------------------------------------
# Maps
# ------------------------------------------------------------------------------------------------

class Shares:
    """Shares of integrators from held starts in one run: each (name, k, period, start) is held at
    start until the middle of its track slot in period and read after its share."""

    def __init__(self, plan):
        self.plan, self.last = plan, [None] * len(NODES)

    def add(self, name, k, period, start):
        on = 0.0 if self.last[k] is None else self.last[k] + 0.1e-6
        self.plan.hold(k, on, own_slot(k, period), start)
        self.last[k] = after_share(k, period)
        self.plan.read(name, k, self.last[k])

    def hold_to_end(self, k, value):
        """Integrator k held from its last reading to the run's end."""
        self.plan.hold(k, self.last[k] + 0.1e-6, END, value)


def centres(differences, common=VREF_GUESS):
    """Held starts for the four integrators from each pair's expected V_A - V_B."""
    centre = [common] * len(NODES)
    for pair, (a, b) in PAIRS.items():
        centre[a] = common + differences[pair] / 2
        centre[b] = common - differences[pair] / 2
    return centre


def guess_difference(code, half=True):
    return STEP_GUESS * (code - CODE_ZERO - (0.5 if half else 0))


def first_plan(vdd, pair_codes):
    """Code 32 on both pairs, HALF high, two held starts for every integrator (periods FIRST and
    FIRST + 1); then pair_codes = {pair: [codes]} one start each, a period a code. A pair without
    codes stays at 32."""
    plan = Plan(vdd, (CODE_ZERO, CODE_ZERO), True)
    shares = Shares(plan)
    start = centres({pair: guess_difference(CODE_ZERO) for pair in PAIRS})
    for m, sign in enumerate((-1, +1)):
        for k in range(len(NODES)):
            shares.add(f"s{m}_{k}", k, FIRST + m, start[k] + sign * SPREAD)
    count = max(len(codes) for codes in pair_codes.values())
    for n in range(count):
        period = FIRST + 2 + n
        for pair, codes in pair_codes.items():
            if n < len(codes):
                plan.code(pair, period, codes[n])
                centre = centres({p: guess_difference(codes[n]) for p in PAIRS})
                for k in PAIRS[pair]:
                    shares.add(f"c{n}_{k}", k, period, centre[k])
    for k in range(len(NODES)):
        shares.hold_to_end(k, start[k])
    return plan


def first_maps(values, pair_codes):
    """Slope of every integrator and its map at every code run: {k: {code: Map}}, and the slopes."""
    start = centres({pair: guess_difference(CODE_ZERO) for pair in PAIRS})
    maps, slopes = {}, []
    for k in range(len(NODES)):
        found = sar.Map.from_runs(start[k] - SPREAD, values[f"s0_{k}"], start[k] + SPREAD, values[f"s1_{k}"])
        slopes.append(found.slope)
        maps[k] = {CODE_ZERO: found}
    for pair, codes in pair_codes.items():
        for n, code in enumerate(codes):
            centre = centres({p: guess_difference(code) for p in PAIRS})
            for k in PAIRS[pair]:
                maps[k][code] = sar.Map.from_slope(slopes[k], centre[k], values[f"c{n}_{k}"])
    return maps, slopes


def pair_plan(vdd, pair, codes, fixed):
    """The other pair at its code (fixed) and held, HALF high; pair mapped at each of codes from one
    start, one period a code."""
    other = "q" if pair == "i" else "i"
    initial = {pair: codes[0], other: fixed}
    plan = Plan(vdd, (initial["i"], initial["q"]), True)
    shares = Shares(plan)
    for n, code in enumerate(codes):
        period = FIRST + n
        if n:
            plan.code(pair, period, code)
        centre = centres({pair: guess_difference(code), other: guess_difference(fixed)})
        for k in PAIRS[pair]:
            shares.add(f"c{n}_{k}", k, period, centre[k])
    centre = centres({pair: guess_difference(codes[-1]), other: guess_difference(fixed)})
    for k in PAIRS[pair]:
        shares.hold_to_end(k, centre[k])
    for k in PAIRS[other]:
        plan.hold(k, 0.0, END, centre[k])
    return plan


def pair_maps(values, pair, codes, fixed, slopes):
    other = "q" if pair == "i" else "i"
    maps = {k: {} for k in PAIRS[pair]}
    for n, code in enumerate(codes):
        centre = centres({pair: guess_difference(code), other: guess_difference(fixed)})
        for k in PAIRS[pair]:
            maps[k][code] = sar.Map.from_slope(slopes[k], centre[k], values[f"c{n}_{k}"])
    return maps


def predicted_map(maps, k, code):
    """Integrator k's map at code, its offset taken straight between the mapped codes."""
    slope = next(iter(maps[k].values())).slope
    return sar.Map(slope, sar.interpolate({c: m.offset for c, m in maps[k].items()}, code))


# ------------------------------------------------------------------------------------------------
# Strobes
# ------------------------------------------------------------------------------------------------

def strobe_plan(vdd, pair, codes, held):
    """The pair held where the wait would leave it and let go just before three strobes in its strobe
    slot of period STROBE_PERIOD; the other pair held throughout. Between its shares an integrating
    node only holds its charge, so the held state is the one that the strobes meet after the wait."""
    plan = Plan(vdd, codes, True, STROBE_RELTOL)
    start = SLOT0 + STROBE_PERIOD * PERIOD + STROBE_SLOT[pair] * SLOT
    for k in range(len(NODES)):
        if k in PAIRS[pair]:
            plan.hold(k, 0.0, start + LET_GO, held[k])
            plan.read(f"c_{k}", k, start + STROBE_START - 0.02e-6)
            plan.read(f"p_{k}", k, start + SLOT - 0.05e-6)
        else:
            plan.hold(k, 0.0, END, held[k])
    plan.strobe(start + STROBE_START, pair)
    return plan


def search_pair(env, pair, codes, maps, state, weight, trace):
    """The pair's six bits from its maps and, where they can't tell, the transistor comparator.
    codes: the other pair's code in codes[other]; state: the four integrators' voltages before the
    search. Returns the chosen code and the state after the search."""
    vdd = float(env["SIGNOFF_VDD"])
    search, (a, b) = sar.Search(), PAIRS[pair]
    while not search.done:
        trial = search.trial
        codes = dict(codes, **{pair: trial})
        waited = {k: predicted_map(maps, k, trial).after(state[k], sar.WAIT) for k in (a, b)}
        predicted = waited[a] - waited[b]
        from_maps = sar.map_decision(predicted, MARGIN)
        if from_maps is not None:
            search.decide([from_maps], waited[a], waited[b])
            trace.append((pair, trial, predicted, "maps", None))
            state = {**state, **waited}
            continue
        held = [state[k] for k in range(len(NODES))]
        for k in (a, b):
            held[k] = waited[k]
        plan = strobe_plan(vdd, pair, (codes["i"], codes["q"]), held)
        values = run(env, plan, f"strobe_{pair}{len(search.trace)}", weight)
        votes = [sar.decision(values[f"{pair}_{n}"], vdd) for n in range(sar.VOTES)]
        search.decide(votes, values[f"c_{a}"], values[f"c_{b}"])
        trace.append((pair, trial, predicted, "".join("1" if vote else "0" for vote in votes),
                      values[f"c_{a}"] - values[f"c_{b}"]))
        state = {**state, **{k: values[f"p_{k}"] for k in (a, b)}}
    return search.code, state


# ------------------------------------------------------------------------------------------------
# Released offsets
# ------------------------------------------------------------------------------------------------
RELEASE_PERIOD = FIRST + 1   # MUTE opens at the clock edge that ends slot 2 of this period
# AOUT settles within a slot of the release: its averages over the two periods that follow differed
# by 0.046 mV (tt, no mismatch), so the released maps start in the next period.
SETTLE = 1
AVERAGED = range(RELEASE_PERIOD + 1, RELEASE_PERIOD + SETTLE + 2)   # periods of AOUT's averages


def released_plan(vdd, chosen, centre_chosen, centre_zero):
    """Muted maps at the chosen codes (period FIRST), HALF low; MUTE opens; released maps at the chosen
    codes and at 32, a period each; AOUT averaged over every period after the release."""
    plan = Plan(vdd, chosen, False)
    shares = Shares(plan)
    for k in range(len(NODES)):
        shares.add(f"m_{k}", k, FIRST, centre_chosen[k])
    plan.release(SLOT0 + RELEASE_PERIOD * PERIOD + 3 * SLOT)
    first = RELEASE_PERIOD + SETTLE
    for n, (codes, centre) in enumerate(((chosen, centre_chosen), ((CODE_ZERO, CODE_ZERO), centre_zero))):
        period = first + n
        for m, pair in enumerate(PAIRS):
            if n:
                plan.code(pair, period, codes[m])
        for k in range(len(NODES)):
            shares.add(f"r{n}_{k}", k, period, centre[k])
    for period in AVERAGED:
        start = SLOT0 + period * PERIOD
        plan.average(f"aout_{period}", "v(xana.aout)", start, start + PERIOD)
    return plan


# ------------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------------

def print_reach(maps, label=""):
    """Step and span of each pair from its maps at codes 0, 32 and 63."""
    steps, spans = [], []
    for pair, (a, b) in PAIRS.items():
        found = {code: maps[a][code].steady - maps[b][code].steady for code in MAPPED
                 if code in maps[a] and code in maps[b]}
        step, span = sar.reach(found)
        steps.append(step)
        spans.append(span)
        print(f"# {pair}: step {1e3 * step:.4f} mV, span {1e3 * span:.3f} mV{label}", file=sys.stderr)
    print(f"trim_step_mv = {1e3 * max(steps):.4f}")
    print(f"trim_span_mv = {1e3 * min(spans):.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--reach-only", action="store_true",
                        help="only the maps at codes 32, 0 and 63 of both pairs: print the trim's step and span, no search")
    arguments = parser.parse_args()
    env = runs.environment()
    vdd = float(env["SIGNOFF_VDD"])
    # Weight in the queue of slots: a sample's simulated time, ~35 periods
    weight = 35 * PERIOD

    if arguments.reach_only:
        both = {pair: [0, TOP] for pair in PAIRS}
        maps, _ = first_maps(run(env, first_plan(vdd, both), "reach", weight), both)
        print_reach(maps)
        return

    # I: maps at 32, 0 and 63 with Q at 32, HALF high; the search
    first = {"i": [0, TOP]}
    maps, slopes = first_maps(run(env, first_plan(vdd, first), "maps_i", weight), first)
    state = {k: maps[k][CODE_ZERO].steady for k in range(len(NODES))}
    trace = []
    code_i, state = search_pair(env, "i", {"i": CODE_ZERO, "q": CODE_ZERO}, maps, state, weight, trace)

    # Q: maps at 32, 0 and 63 with I at its chosen code, HALF high; the search
    codes_q = [CODE_ZERO, 0, TOP]
    q_maps = pair_maps(run(env, pair_plan(vdd, "q", codes_q, code_i), "maps_q", weight), "q", codes_q, code_i, slopes)
    maps.update(q_maps)
    code_q, state = search_pair(env, "q", {"i": code_i, "q": CODE_ZERO}, maps, state, weight, trace)
    chosen = (code_i, code_q)

    # Released at the chosen codes and at 32, HALF low, after a muted map at the chosen codes
    centre_chosen = centres({pair: guess_difference(code, half=False) for pair, code in zip(PAIRS, chosen)})
    centre_zero = centres({pair: 0.0 for pair in PAIRS})
    values = run(env, released_plan(vdd, chosen, centre_chosen, centre_zero), "released", weight)
    muted = [sar.Map.from_slope(slopes[k], centre_chosen[k], values[f"m_{k}"]) for k in range(len(NODES))]
    released = [sar.Map.from_slope(slopes[k], centre_chosen[k], values[f"r0_{k}"]) for k in range(len(NODES))]
    released_zero = [sar.Map.from_slope(slopes[k], centre_zero[k], values[f"r1_{k}"]) for k in range(len(NODES))]
    levels = [values[f"aout_{period}"] for period in AVERAGED]

    pairs = list(PAIRS.values())
    residual, raw = sar.pair_offsets(released, pairs), sar.pair_offsets(released_zero, pairs)
    residual_muted = sar.pair_offsets(muted, pairs)
    shift = sar.release_shift(residual, residual_muted)

    # released channel (the output in use): the rows' figures
    print(f"offset_mv = {1e3 * sar.worst(residual):.4f}")
    print(f"offset_raw_mv = {1e3 * sar.worst(raw):.4f}")
    print(f"offset_i_mv = {1e3 * residual[0]:+.4f}")
    print(f"offset_q_mv = {1e3 * residual[1]:+.4f}")
    print(f"offset_raw_i_mv = {1e3 * raw[0]:+.4f}")
    print(f"offset_raw_q_mv = {1e3 * raw[1]:+.4f}")
    # muted channel at the chosen codes, HALF low, as the search saw it
    print(f"offset_muted_mv = {1e3 * sar.worst(residual_muted):.4f}")
    print(f"release_shift_mv = {1e3 * sar.worst(shift):.4f}")
    print(f"aout_released_v = {levels[0]:.4f}")
    print(f"aout_drift_mv = {1e3 * max(abs(b - a) for a, b in zip(levels, levels[1:])):.4f}")
    print(f"code_i = {chosen[0]}")
    print(f"code_q = {chosen[1]}")
    print(f"strobed_bits = {sum(entry[4] is not None for entry in trace)}")
    print_reach(maps, " (Q with I at its chosen code)")
    print(f"tau_periods = {1 / (1 - slopes[0]):.3f}")
    for pair, trial, predicted, votes, strobed_difference in trace:
        told = "from the maps" if strobed_difference is None else \
            f"strobes {votes}, A - B let go at {1e3 * strobed_difference:+8.3f} mV"
        print(f"# {pair} trial {trial:2d}: predicted A - B = {1e3 * predicted:+8.3f} mV, {told}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (runs.RunError, MeasureError, sar.SearchError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
