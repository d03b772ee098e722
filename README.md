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

Longer runs are make targets outside CI whose results are recorded: `make trim` (the trim search at
one corner), `make cmp-offset` (the comparator's offset over ten mismatch samples), `make curves`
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

The four-run method of the channel bench (runs A to D with the 1f and 2f in each sign pair) is in
aroquad/measure.py; the trim search with its affine settling map is in aroquad/sar.py.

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
every strobe. The parameters come from block simulations at the corner: the bank's maps at codes
0, 32 and 63 and at 32 with HALF, with VT from the bias block (trim step and settling), and the
comparator's trip points on the comparator bench's ramp (offset and hysteresis). The trim is taken
as drawn, with equal units, because one-period maps can't resolve a single unit. The comparator's
noise is an estimate, since ngspice devices are silent in transient. It is the .noise of the
StrongARM's input pair (CLK high, both drains held at 0.25 V, inputs at the common mode that the
integrators carry at the reset's release), referred to the input and integrated from 1/(32 ms) to
1/(2 T), where the window T runs from the reset's release until a latch output has risen to 10 % of
VDD in a transient strobe. The latch's own noise is left out.
The sweep sets pair offsets from -33.05 to +32.99 LSB in steps of 0.37 LSB, with 32 noise seeds
each, on both pairs (11456 searches). code_err_lsb is the largest distance from the chosen code to
the fractional code that nulls the offset seen through the comparator, held to 0 and 63.

## 3. Results

Not yet brought up to date: the table below gives the figures of the channel before the repairs of
the review of the channel as built (interlocked non-overlap stage, transmission-gate select, wire
loads, StrongARM). The figures of the repaired channel are in doc/design_review.rst (section
"Review of the first channel as built", each with its run) and doc/crossings.rst. The CI run of
commit d6af357 (`.ci/run` on a clean clone, 2 h 26 min of wall time, 47261 CPU-s) did not pass: the
channel bench had not finished after its 110 minutes at any corner, with 32 ngspice processes on the
8 cores (doc/failures.rst). In it every other row of signoff/aroquad.toml was met or pending, among
them rej2f 64.31 to 78.53 dB over the 10 samples, and signoff/demod.toml passed.

The following table holds every row of the specification with the figure measured so far, and the
figures that the design review asks for. Every figure is from the schematic (first-cut transistors,
estimated wire loads), at the corner named, made by `signoff sim signoff/aroquad.toml BENCH --corner C`.
The channel, rejection and model figures come from the CI run of `make test` on a clean clone of
commit 1d99dfe (VT = VDD / 2), except where a footnote names another run. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ff_hot (ff, 1.98 V, 70 C).

| row | limit | tt | ss_cold | ff_hot | bench, run |
|---|---|---|---|---|---|
| function_tt, function: 2f rejection, no mismatch | >= 40 dB | 70.59 dB | 60.89 dB | 89.05 dB | channel, 60 periods |
| phase: 1f phase against .ac | <= 3 deg | 0.62 deg | 0.07 deg | 0.82 deg | channel, 60 periods |
| (review R3) I, Q offset at code 32, no mismatch | | 0.041, 0.071 mV | 0.36, 0.09 mV | 0.30, 0.47 mV | channel |
| (review R4) settled fraction of the 1f vector | | 80.3 % | 77.8 % | 78.9 % | channel |
| (review R2) track switch on-resistance, AOUT 0.3 to 0.7 V | <= 20 kOhm | 0.51 kOhm | 2.34 kOhm | 0.30 kOhm | channel |
| (review R10) off-leakage into an integrating node | <= 1 pA | 0.008 pA | 0.004 pA | 0.54 pA | channel |
| rej2f: 2f rejection, 10 mismatch samples | >= 40 dB | 56.81 to 66.80 dB (2) | | | rejection, 20 periods, tt samples |
| rej2f_stretch | >= 46 dB | met, 56.81 dB worst (2) | | | rejection |
| amp_gain | 27 to 34 dB | 29.36 dB | 29.36 dB | 29.28 dB | amp_ac |
| amp_pm | >= 55 deg | 122.8 deg | 104 deg | 113 deg | amp_loop |
| amp_pm_mute | >= 55 deg | 78.1 deg | 77.7 deg | 77.6 deg | amp_loop |
| pixel_pm | >= 55 deg | 83.8 deg | 105 deg | 82.3 deg | pixel_loop |
| startup | <= 1000 us | 1.77 us (6) | 4.39 us (6) | 0.38 us (6) | startup, 10 us ramp, uic |
| power | <= 60 uW (tt) | 23.44 uW (6) | | | power, transient |
| noise, noise_stretch | <= 0.12 % (0.08 %) | 0.0477 % | 0.0418 % | 0.0482 % | noise (.noise estimate) |
| offset, offset_before: after and before the search, released, no mismatch | <= 3 mV | 0.108, 0.069 mV (3) | | | trim (`make trim`, outside CI) |
| (muted, as the search sees it) offset after and before the search, no mismatch | | 0.140, 0.055 mV (6) | 0.352, 0.438 mV (6) | 0.086, 0.132 mV (6) | trim (`make trim`, before the released run) |
| offset: two mismatch samples, released | <= 3 mV | 1.01, 1.35 mV (3) | | | trim (`--samples 2`, VT from the diode) |
| (review R9) trim step and span | <= 1.3 mV, >= 30 mV | 1.2145 mV, 37.56 mV (6) | 1.2229 mV, 37.03 mV (6) | 1.1679 mV, 35.98 mV (6) | trim_reach (`make trim-reach`, outside CI) |
| calibration: chosen code from the nulling code (model) | <= 1 LSB | 0.672 LSB | 0.651 LSB | 0.760 LSB | calib (5) |
| (calibration) comparator noise, .noise estimate | <= 0.2 mV (budget) | 114 uV | 86 uV | 142 uV | calib (5) |
| model: 1f of the model against the transistors | <= 0.5 dB | 0.038 dB | 0.290 dB | 0.225 dB | model, 60 periods, runs A and B (4) |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown | | | logic (Icarus: counter, sequencer against a behavioural pair, reset test) |
| flow_setup, flow_hold, flow_route | >= 0 ns, >= 0 ns, 0 | 6.37 ns, 0.23 ns, 0 violations | | | flow (OpenROAD on aroquad_logic, slow and fast Liberty, 5 % derate) |

(2) The CI run of commit 1d99dfe, sample 3 the worst; with VT from a diode (commit bd41131) the
samples gave 53.98 to 68.83 dB, and the earlier 40.96 dB came from the bench's numerical error at
reltol 1e-3.
(3) `make trim` at tt (signoff sim of signoff/slow/trim.toml, no mismatch) after VT became VDD / 2
(commit 9449f2a's circuit): codes 32 and 32, 0.108 mV released (I 0.108, Q 0.010 mV), 0.140 mV
muted. The two mismatch samples (`signoff sim signoff/slow/trim.toml trim --corner tt --samples 2`)
ran before the VT change, with VT from a diode. The offsets are read with MUTE open after the muted
search; muted, the two samples gave 0.70 to 1.24 mV after the search, where the comparator's own
offset (about 0.8 mV in sample 2) is what the search nulls. About 25 CPU-min a sample; the offset
row's ten mismatch samples are not run in CI, as they would take about 250 CPU-min. A scratch run of the bench with the KLU solver (VT from the diode) gave 0.134 mV released (I 0.134, Q 0.014
against 0.139 and 0.147 mV with the default solver) and 0.090 mV muted, in 28 CPU-min: figures of about 0.1 mV without
mismatch are at the bench's numerical floor.
(4) The CI run of commit 1d99dfe (60 periods). Before the VT change, `signoff sim signoff/aroquad.toml model
--corner C` with the bench of commit f87a1d5 gave 0.045, 0.293 and 0.224 dB. The
CI run of bd41131 had missed at ss_cold (0.622 dB): the bank runs that give the model its
integrator steps began 15 mV apart there instead of 0.4 V, and the time constants read 30 to 40
periods (doc/failures.rst). With each start held by a bench switch they read 36.7 to 37.2 periods
at every corner. The model still reads the 1f 3 % high at ss_cold and ff_hot (13.69 against
13.24 mV, and 18.70 against 18.22 mV), mostly on Q. Scratch runs of the bench at ss_cold over 20
periods gave 0.28 dB with the 2f and 0.43 dB without it, so the front end's 1f x 2f terms are not the
cause. Not yet separated; one candidate is AOUT's recovery from each sampling capacitor's charge at
ss_cold's 178 kHz bandwidth, which the model leaves out.
(5) `signoff sim signoff/aroquad.toml calib --corner tt,ss_cold,ff_hot` after VT became VDD / 2
(commit 8869fc8), 11456 searches a corner (both pairs, 179 offsets, 32 noise seeds), 4 to 6 CPU-min.
The figures come from the model, with the trim step, the settling and the comparator's trip points
simulated on the schematic at the corner; the comparator's noise is a .noise estimate. Trim step
1.213, 1.186 and 1.167 mV, noise 0.094, 0.073 and 0.121 LSB rms, comparator offset 0, 0.015 and 0 mV
(no mismatch; the ramp resolves 0.03 mV) at tt, ss_cold and ff_hot. Each figure is the largest of the
corner's searches, so more seeds can only raise it. With VT from the diode (commit 4e9eca0) the same
bench gave 0.740, 0.641 and 0.902 LSB.
(6) `signoff sim` of startup and power, `make trim-reach CORNER=...` (signoff sim of
signoff/slow/trim.toml, bench trim_reach: the trim bench's maps at codes 32, 0 and 63, no search, no
mismatch) and `make trim` at each corner (codes 32, 32; the same step and span as trim_reach), schematic,
after VT became VDD / 2. Before it (VT from a diode) the trim read 1.025 mV and 31.5 mV at tt,
0.842 mV and 25.9 mV at ff_hot (3).

At the crossing corners (`make crossings`, doc/crossings.rst) every row of the short benches was
met except start-up, which stalled unfinished at ss, 0 C, 1.98 V and was not judged at ff, 0 C,
1.98 V (0.55 us, taken by signoff as lacking its unit); both are in doc/failures.rst.
Open rows and parts stand in signoff/pending. The plan's review and what covers each finding are in
doc/design_review.rst, and each design failure met so far is noted in doc/failures.rst.

The front end's response per % of modulation at 20 nA is drawn below from the curves bench (`make
curves`, schematic, .ac of pixel and amplifier with the bank loading AOUT). Its upper -3 dB frequency is
355 kHz at tt, 178 kHz at ss_cold and 398 kHz at ff_hot, below the plan's 400 to 600 kHz; the channel's
phase and rejection rows are met with it, and the tracking window's settling at ss_cold is not yet
shown on its own.

![front-end response](doc/img/front_end_ac.png)

## 4. Run time

One whole-channel run of 60 periods at tt (`make channel`: four stimulus runs in parallel, the .ac
reference and the switch deck) took 2357 s of CPU and 12.8 min of wall time on this machine's 8 cores,
with other work sharing them (`/usr/bin/time signoff sim signoff/aroquad.toml channel --corner tt`). The
whole CI run (`.ci/run`, then `make test`) took 64 min of wall time on a clean clone of commit
1d99dfe, with nothing else running; the spec group of signoff/aroquad.toml alone took 3788 s.

`make crossings` took 71.1 CPU-min and about 64 min of wall time (two simulations at once), 30 min
of it the start-up run at slow_cold_high that signoff stopped unfinished (doc/failures.rst).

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
| doc/ | design review table, design failure notes, the sequencer's interface (doc/sequencer.rst), the demodulator layout (doc/layout.rst), the crossings record (doc/crossings.rst, `make crossings`) |
