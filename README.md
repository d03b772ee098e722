# aroquad

aroquad is a column lock-in channel for a modulated-light camera on SKY130 (sky130A, 1.8 V). A
logarithmic photodiode pixel feeds a capacitive-feedback amplifier and four switched-capacitor
demodulators clocked in 90 degree steps. The channel returns the in-phase (I) and quadrature (Q) parts of
a 1 % light modulation at 100 kHz riding on 20 nA of photocurrent, and rejects a 2f term ten times
larger. Trim DACs and a StrongARM comparator let the channel null its own demodulator offsets. One
channel is placed in each column of a sensor array.

The circuit follows the quad-phase camera letter "Quad-phase synchronous light detection with 64 x 64
CMOS modulated light camera" (Johnston et al.), sections "Photodiode array" and "Synchronous detection
circuitry".

Everything here is at schematic level (first-cut transistors) except one demodulator, whose first
layout is drawn, extracted and judged on its own by signoff/demod.toml (doc/layout.rst, `make
layout`); the channel benches still simulate its schematic.

## 1. Running it

The first command runs the main job, the whole channel at the typical corner, printing I and Q (as the
1f vector), the phase and the 2f rejection. The second passes every test: pytest, the logic build and
`signoff run` on each configuration in signoff/.

```
make channel
make test
```

`make test` is what `.ci/run` calls on a fresh clone; `.ci/run` first checks for the tools below.
Every ngspice run of a command bench waits for a slot (aroquad/runs.py): no more ngspice processes
at once than the machine has cores, counting the decks that signoff starts itself, and the longest
waiting run first. The
Python packages (numpy, scipy, pytest, matplotlib, pinned in requirements.txt) are installed into a venv
in the clone (`.venv`) by both targets.

Tools the project needs, none of which it builds: ngspice with XSPICE and its Icarus co-simulation
library (ivlng.so), Icarus Verilog (iverilog, vvp), python3, make, the sky130A kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with yosys, openroad and klayout (the logic's flow), Magic
and klayout's Python module (the demodulator's layout, `make layout`), and
**signoff**, the sign-off command that runs the benches at every corner and holds each figure to the
specification's limits (signoff/aroquad.limits.toml, locked). Only a run that ends in `SIGNOFF PASS` is
signed off. Today the run ends in `SIGNOFF OPEN`: every figure not yet met, and every part of the
specification not built yet, stands in signoff/pending with its reason, and CI prints that list.

`make trim` runs the trim search at one corner without mismatch (CORNER=tt by default; CI runs it
on ten mismatch samples). Longer runs are make targets outside CI whose results are recorded:
`make trim-reach` (the trim's step and span alone), `make cmp-offset` (the comparator's offset over ten mismatch samples), `make curves`
(the datasheet's curves) and `make crossings`. The last runs each block's
short bench once at each crossing that the specification's ranges allow (slow and hot, slow and cold
at high supply, fast and cold, fast and hot at low supply, and passives against transistors) and
writes what signoff printed into doc/crossings.rst. signoff's `--at` sets only supply and temperature,
so the two passive crossings are corners named in signoff/slow/aroquad_crossings.toml and
signoff/slow/demod_crossings.toml, which CI does not run.

## 2. Block diagram

```
            VDD                                   P1_k P1E_k P2_k (k = 0..3, 90 deg apart)
             |                                          |
  light -> [PD]--[pixel]--col--[hda]--AOUT--+--[demod 0  ]--V0   --+
             log, feedback   0.4 pF  gain 32 |--[demod 90 ]--V90  --+--[cmp_mux]--[comparator]--CMPOUT
             buffered                 MUTE   |--[demod 180]--V180 --+    SELQ
                                             |--[demod 270]--V270 --+    CMPEN
                                             |        ^  ^
                                  [trim_dac I]-------+  |     T[5:0], HALF
                                  [trim_dac Q]----------+
  CLK_IN 400 kHz -> [clkbuf] -> [phase counter, SystemVerilog in d_cosim] -> kit buffers -> [nonoverlap]
  IBIAS 1 uA -> [bias] -> VBN, VBP, VREF ~0.49 V, VT = VDD / 2
```

Blocks, one file each in spice/, and the logic in rtl/, are given in the following table.

| block | file | what it is |
|---|---|---|
| pixel | spice/pixel.sp | feedback-buffered logarithmic pixel: weak-inversion load, common-source gain pair on its gate, enable switch, transmission-gate select (SEL, SELB) |
| hda | spice/hda.sp | hysteretic differentiating amplifier: symmetrical OTA, Cin/Cf = 32, pseudo-resistor across Cf, MUTE reset switch |
| bias | spice/bias.sp | bias mirrors from IBIAS, VREF, and the trim swing VT = VDD / 2 (divider of two pfet diodes and a follower) |
| clkbuf | spice/clkbuf.sp | clock input buffer |
| nonoverlap | spice/nonoverlap.sp | interlocked non-overlap stage: track (P1), early bottom-plate (P1E) and share (P2) phases, each a latch set only after every phase that shares a node with it has been low for one delay cell |
| demod | spice/demod.sp | bottom-plate sampler (Cs, 53 fF) and passive integrator (Cint = 40 Cs) |
| trim_dac | spice/trim_dac.sp | balanced 6-bit capacitive trim of one demodulator pair, code 32 is zero |
| cmp_mux | spice/cmp_mux.sp | comparator input mux, open unless CMPEN, inputs precharged to VREF |
| comparator | spice/comparator.sp | pfet-input StrongARM comparator (clocked tail, input pair under the cross-coupled pair, resets on all four nodes) and SR latch |
| channel_analog | spice/channel_analog.sp | the channel without its clock path: every block above and the estimated wire load of every net longer than a cell |
| channel | spice/channel.sp | channel top: channel_analog and the clock path with the logic in co-simulation |
| phase counter | rtl/phase_counter.sv | divide-by-four phase counter with its preset slot after reset |
| calibration sequencer | rtl/cal_sequencer.sv | power-up trim search (1 ms wait, HALF, 6-bit search of I then Q with 256 periods of settling and a majority of three strobes, 31.94 ms), or given codes with load high after the same 1 ms wait |
| logic top | rtl/aroquad_logic.sv | phase counter and sequencer: the top of the flow |
| logic flow | flow/ | OpenROAD flow of aroquad_logic on sky130hd, timed at the slow and fast corners |

The three-run method of the channel bench (runs A and B with the 1f at either sign under the 2f,
run C with the 2f alone at the other sign) is in aroquad/measure.py; the trim search with its affine settling map is in aroquad/sar.py.

The behavioural model (aroquad/model.py) takes the log of the light before the front end's
dynamics, passes each harmonic of it (1f to 7f) through the .ac response of pixel and amplifier at
the corner, samples AOUT at the four measured P1E falls and shares each sample into its integrator
with the step a from the bank's one-period maps at the corner. The channel bench (benches/channel.py)
takes those block simulations at the corner (the .ac reference at 1f to 7f, and two map runs of the
channel's analog part with MUTE closed, benches/bank_fixture.sp) and compares the 1f, (A - B) / 2 on
I and Q, of the model with that of its own 60-period runs A (+1f +2f) and B (-1f +2f).

The calibration bench (benches/calib.py) runs the sequencer's search (aroquad/sar.py, the same
algorithm as rtl/cal_sequencer.sv) on a model of each pair (aroquad/calib.py). After each trial
bit the integrators settle for 256 periods through their one-period maps from the previous code's
state, and the comparator decides three times with its offset and a Gaussian noise sample on
every strobe. The parameters come from block simulations at the corner: the bank's one-share maps
at reltol 1e-5 at the ends of the segments between the major carries (codes 0, 15, 16, 31, 32, 47,
48, 63), with VT from the bias block (trim levels, each pair linear within a segment, and
settling), and the comparator's trip points on the comparator bench's ramp (offset and
hysteresis). HALF is taken as drawn, half the mean step of its segment. The comparator's
noise is an estimate, since ngspice devices are silent in transient. It is the .noise of the
StrongARM's input pair (CLK high, both drains held at 0.25 V, inputs at the common mode that the
integrators carry at the reset's release), referred to the input and integrated from 1/(32 ms) to
1/(2 T), where the window T runs from the reset's release until a latch output has risen to 10 % of
VDD in a transient strobe. The latch's own noise is left out.
The sweep sets pair offsets from -33.05 to +32.99 LSB in steps of 0.37 LSB, with 32 noise seeds
each, on both pairs (11456 searches). code_err_lsb is the largest distance from the chosen code to
the fractional code that nulls the offset seen through the comparator, held to 0 and 63.

The trim bench (benches/trim.py, rows offset and offset_before) runs the sequencer's search on
transistors: I with Q at 32 and HALF high, then Q with I at its chosen code, on the muted channel's
analog part with the bench's slots driving the non-overlap stage and every control through kit
buffers, so that all runs of a sample draw one mismatch. One run maps I at codes 32 (two held
starts: slope and offset), 0 and 63, one share each at reltol 1e-5; a bit is decided from the
straight line between them only where the predicted pair difference after the 256-period wait
clears 4 mV (five sigma of the comparator's offset and the prediction's error); otherwise a run
holds the pair there and the transistor comparator strobes it three times. Q is mapped again with
I at its code. A last run maps all four integrators muted at the chosen codes, opens MUTE at a clock
edge and maps them released at the chosen codes (offset) and at 32 (offset_before), HALF low.

## 3. Results

The following table holds every row of the specification and the project's own rows with the
figures of the CI run of commit 082127b (`.ci/run` on a clean clone, `make test`: SIGNOFF PASS for
signoff/aroquad.toml, 33 of 33 rows met, and for signoff/demod.toml; the parts not built yet stand in
signoff/pending). The rows function_tt, function, phase, model, rej2f and rej2f_stretch are taken
with the light IPH (1 + m1 sin w(t - t0) - m2 cos 2w(t - t0)) (run B of benches/channel.py reverses
m1, run C has the 2f alone with m2 reversed; the phase and model rows take runs A and B), the 2f in cosine phase against
the 1f as a sinusoidal modulation through a reflectance curve gives it, and with the CLK_IN rise
that ends demodulator 0's slot 62.9 deg of the 1f after t0 (THETA0_DEG in benches/channel.py). The
phase row is met under these conditions. With the 2f in sine phase against the 1f at this
alignment it fails, because the logarithm's 1f x 2f product then lies in quadrature with the 1f:
5.331 deg at tt, with function_tt still met at 57.88 dB (schematic; the channel bench, then of four
stimulus runs, run by `signoff sim signoff/aroquad.toml channel --corner tt` with the light's 2f
term written as +m2 sin 2w(t - t0), a change not kept). No bench runs the 2f in sine phase or another alignment.
Every figure is from the schematic (first-cut transistors, estimated wire loads) at the corner
named, except the calibration row, whose figure comes from the model with its parameters simulated
at the corner. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ff_hot
(ff, 1.98 V, 70 C). The ten mismatch samples are at tt.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| function_tt, function: 2f rejection, no mismatch | >= 40 dB | 79.47 dB | 74.94 dB | 80.72 dB | channel, 60 periods |
| phase: 1f phase against .ac | <= 3 deg | 0.155 deg | 0.008 deg | 0.054 deg | channel |
| model: 1f of the model against the transistors | <= 0.5 dB | 0.107 dB | 0.143 dB | 0.133 dB | channel, runs A and B |
| rej2f, rej2f_stretch: 10 mismatch samples | >= 40 dB (46 dB) | 56.77 to 69.35 dB | | | rejection, 10 periods |
| offset, offset_before: 10 mismatch samples | <= 3 mV (reported) | 0.013 to 1.475 mV, 0.013 to 0.372 mV (1) | | | trim, the sequencer's search |
| amp_gain | 27 to 34 dB | 29.50 dB | 29.53 dB | 29.39 dB | amp_ac |
| amp_pm | >= 55 deg | 90.8 deg | 91.8 deg | 90.1 deg | amp_loop |
| amp_pm_mute | >= 55 deg | 74.3 deg | 74.4 deg | 73.5 deg | amp_loop |
| pixel_pm | >= 55 deg | 80.1 deg | 83.4 deg | 77.9 deg | pixel_loop |
| vt_pm | >= 55 deg | 86.9 deg | 85.7 deg | 87.8 deg | vt_loop |
| noise, noise_stretch (.noise estimate) | <= 0.12 % (0.08 %) | 0.0525 % | 0.0511 % | 0.0528 % | noise |
| calibration: chosen code from the nulling code | <= 1 LSB | 0.612 LSB | 0.576 LSB | 0.655 LSB | calib (2) |
| power | <= 60 uW (tt) | 23.07 uW | | | power |
| startup | <= 1000 us | 1.79 us | 3.92 us | 0.28 us | startup |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic (Icarus) |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | 6.37 ns, 0.23 ns, 0 | | | flow (slow and fast Liberty, 5 % derate) |
| cmp_delay | <= 200 ns | 54.1 ns | 119.4 ns | 36.4 ns | comparator |
| cmp_kickback | <= 0.3 mV | 0.004 mV | 0.007 mV | 0.023 mV | comparator |
| cmp_idle | <= 1 nA | 0.05 nA | 0.04 nA | 0.27 nA | comparator |
| phase_gap | >= 10 ns | 34.95 ns | 65.14 ns | 21.33 ns | phases |
| frontend_bw: -3 dB at 20 nA | 400 to 600 kHz | 466.7 kHz | 425.9 kHz | 485.9 kHz | frontend |
| select_ron | <= 20 kOhm | 2.71 kOhm | 11.17 kOhm | 1.02 kOhm | frontend |
| kick_left | <= 0.1 % | 0.024 % | 0.058 % | 0.005 % | frontend |
| amp_ac, amp_loop, pixel_loop, frontend, channel, noise balance | <= 1 nA | 0.0058 nA at most | | | each deck's operating point |

The channel bench also printed these figures, which no row holds, in the same run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1f vector, (A - B) / 2 | 16.84 mV | 15.61 mV | 18.61 mV |
| settled fraction of the 1f vector after 60 periods | 78.5 % | 78.3 % | 78.1 % |
| I, Q offset at code 32, no mismatch | 0.64, 0.30 mV | 0.35, 0.18 mV | 0.73, 0.23 mV |
| track switch on-resistance, AOUT 0.3 to 0.7 V | 0.51 kOhm | 2.34 kOhm | 0.30 kOhm |
| off-leakage into an integrating node | 0.008 pA | 0.004 pA | 0.54 pA |
| integrator step a (demodulator 0), maps at reltol 1e-5 | 0.026800 | 0.026935 | 0.026650 |
| step spread within the I and Q pairs | 0.0096, 0.0026 % | 0.0114, 0.0089 % | 0.0013, 0.0032 % |

(1) Codes 31 to 33 and 6 to 8 of the 12 bits strobed on the transistor comparator, the others
decided from the maps; 108 CPU-min for the ten samples in CI. Without mismatch the search keeps codes 32 and 32 and leaves 0.011 mV (`make trim`). With
mismatch the residual is the comparator's offset rounded to a step: the bank's own offsets are
smaller (sigma 0.10 mV before the search, 0.56 mV after), so the search raises the offset of a
sample whose comparator offset exceeds its bank's.
(2) The bank maps of the model are taken in the channel's analog part (MUTE closed) at the major
carries, codes 0, 15, 16, 31, 32, 47, 48 and 63, at reltol 1e-5. `signoff sim
signoff/aroquad.toml calib --corner tt` printed trim steps of 1.136 (I) and 1.174 mV (Q) and carry
steps within 0.03 LSB of the mean step (0.003 LSB at reltol 1e-6).

The comparator's offset over ten mismatch samples (sigma 0.696 mV against its 0.5 mV budget), the
crossing corners and the other open items stand in signoff/pending. The plan's review and what
covers each finding are in doc/design_review.rst, and each design failure met so far is noted in
doc/failures.rst. doc/crossings.rst holds the crossings run of commit c857b5b.

The front end's response per % of modulation at 20 nA below was drawn by `make curves` at commit
7acc373 (schematic, the curves bench's .ac at 20 points a decade). The datasheet, doc/datasheet.rst,
gives the pins, operating conditions, main characteristics and timing of the channel.

![front-end response](doc/img/front_end_ac.png)

## 4. Run time

The CI run of commit 082127b (`.ci/run` on a clean clone, empty HOME, nothing else running), on a
machine of 8 cores of AMD EPYC family 25 at 2.45 GHz (one 32 MiB L3, KVM), took 74 min of wall time
(4414 s): the spec group of signoff/aroquad.toml 4001 s and its planted faults 368 s, SIGNOFF PASS
for both configurations. That is over the 50 min that the project set itself and the
specification's 30 min aim, both missed. Its ngspice processes took about 535 CPU-min, with at most
8.4 GB in use on the machine. Eight ngspice processes ran until 65 min; from there the comparator
bench's single runs and then the fault's calibration runs kept about four cores busy. The CI run
of commit ec1d410, whose changes against 082127b are text only, passed in 76 min (4531 s, about
549 CPU-min) with every figure equal to that run's. The CPU of the run of 082127b by bench, read
from /proc every 5 s (a run of under 5 s is missed):

| bench | runs seen | CPU | largest run |
|---|---|---|---|
| channel (3 corners, three 60-period runs, .ac, maps, switches) | 15 | 201 CPU-min | 23.6 CPU-min |
| rejection (10 samples, three 10-period runs each) | 30 | 110 CPU-min | 4.3 CPU-min |
| trim (10 samples) | 96 | 108 CPU-min | 2.9 CPU-min |
| calib (3 corners, six processes each) | 15 | 40 CPU-min | 3.1 CPU-min |
| planted fault demod_cs_small (calib at 3 corners) | 15 | 35 CPU-min | 3.0 CPU-min |
| comparator (3 corners) | 3 | 26 CPU-min | 8.7 CPU-min |
| phases | 3 | 7.7 CPU-min | 3.0 CPU-min |
| vt_loop, power, frontend, demod_step and the rest | 12 seen | under 3 CPU-min each | |

signoff held eight bench jobs (a corner or a sample each) at once and started them in the order of
the rows that use them: channel and rejection first, then trim, the front-end decks, noise and
calib, and the benches of the project's own rows, the comparator's among them, last (seen in the
process list, not read in signoff). Within them the slot queue of aroquad/runs.py gives each free
core to the heaviest waiting run.

The machine's speed varies. A 60-period channel run took 20.0 to 23.6 CPU-min in this run, 17.3 to
19.2 in the CI run of commit 4a7617e (a try that did not land, with the circuits and benches of
commit d0ba250: 95 min, about 650 CPU-min with four stimulus runs and 20-period rejection runs), and 32.6 CPU-min at tt in `signoff sim signoff/aroquad.toml channel
--corner tt` two hours before this run, with the rejection bench beside it. At that slowest speed
the whole run would take about 110 min (an estimate from the ratio of the channel runs).
A 4-period copy of channel run A (scratch, tt, 74.7 s of CPU) spent 73 % of its analysis time in
device evaluation, over 12835 time points of which 3464 were rejected; earlier scratch copies took
42 s without the two trim DACs and 30 s with kit buffers in place of the interlocked non-overlap
stage. A trim DAC with static code switches took 58.7 s but lost 3 to 7 % of a step at its carries
(doc/failures.rst) and is not used.

`make crossings` took 192.1 CPU-min and 31 min of wall time at commit c857b5b (seven crossings side
by side).

## 5. Repository

| path | holds |
|---|---|
| spice/ | one block a file, hand-written SPICE on the kit's devices |
| rtl/ | SystemVerilog of the logic and its co-simulation top |
| benches/ | ngspice decks and the command benches (Python) that signoff runs |
| aroquad/ | measurement code of the command benches and the behavioural model |
| tests/ | pytest tests, Icarus benches (tests/logic), planted faults (tests/faults) |
| flow/ | the logic's flow script, its configuration and timing constraints |
| layout/ | the demodulator's layout: its klayout.db script, the Magic step and the committed layout/demod.mag |
| signoff/ | the locked limits, the configurations (aroquad.toml; demod.toml for the drawn demodulator) and the pending list; signoff/slow holds configurations of runs outside CI (trim, the comparator's offset samples, crossings) |
| doc/ | the datasheet (doc/datasheet.rst), design review table, design failure notes, the sequencer's interface (doc/sequencer.rst), the demodulator layout (doc/layout.rst), the crossings record (doc/crossings.rst, `make crossings`) |
