.. ------------------------------------------------------------------------------------------------
.. failures.rst -- design failures and their fixes
.. ------------------------------------------------------------------------------------------------

Design failures
===============

Each note gives what was seen, its cause and its fix, with the run that showed it.

Front end
---------

AOUT sat 0.5 V above VREF at the operating point
  Seen: v(aout) = 1.007 V against VREF 0.487 V at tt (scratch .op of pixel, hda and bias).
  Cause: the reset switch's drain junction to the substrate leaked (in ngspice, its gmin) out of the
  summing node, and the pseudo-resistor, ~1e12 Ohm, needed 0.5 V across it to carry that current.
  Fix: both pseudo-resistor wells and the reset switch's p-well (deep n-well) on OUT, so every
  junction on the summing node faces OUT; v(aout) = 0.490 V (startup bench, tt).

A pw2dn diode on AOUT cut the OTA's gain by 17 dB
  Seen: OTA gain 30.5 dB with the p-well/deep n-well diode on OUT, 47.6 dB without (scratch .ac, tt);
  the output nfet carried 1.42 uA against 1.74 uA in the pfet. With the deep n-well on VDD the
  amp_ac deck of the transmission-gate pixel showed a 315 to 371 nA gap at the OTA output and a gain
  5.6 dB low at all three corners (scratch copies of amp_ac).
  Cause: not the diode's current (1.3 pA) but its series resistance. Every parasitic diode of the
  kit has rs = 900e-12 Ohm, divided by its area: 1e-10 Ohm for a 9 um2 p-well, a 1e10 S branch from
  OUT to the diode's inner node. In double precision OUT's own conductances (~1e-8 S) vanish beside
  it, the branch current is resolved only to ~0.5 uA, and the operating point passes its test with a
  KCL gap at the OTA output. gmin = 1e-15, reltol 1e-6, gminsteps = 0 and a 1 GOhm path across Cf all
  left ~346 nA; a diode with the same saturation current and rs = 0 left 1.4 pA. The earlier note
  blamed the diode itself, which was wrong.
  Fix: the reset switch's deep n-well is tied to OUT with its p-well, which shorts that junction, and
  the deep n-well to substrate junction (ps2dn, its resistance on VSS) is in hda.sp. Every .ac deck
  that holds the amplifier prints the branch balance (amp_ac, amp_loop, pixel_loop, frontend, the
  channel's .ac reference and noise), with a project row of at most 1 nA each: 0.0001 to 0.0005 nA at
  the three corners (amp_ac, amp_loop, pixel_loop).

Unity-gain loop margin 48 deg with MUTE closed
  Seen: pm_mute_deg = 48.3 at tt (amp_loop), crossover 8.3 MHz.
  Cause: long mirror devices (W/L 1.5/6 nfet, 4/4 pfet) and a 40 um input pair put the mirror poles
  near 14 MHz.
  Fix: mirrors W/L 1/2 (nfet) and 2/2 (pfet), pair 20/1; pm_mute_deg = 78.1 at tt (amp_loop).

Gain 28.1 dB after adding the output cascode
  Seen: gain_db = 28.15 at tt (amp_ac).
  Cause: the cascode bias (0.74 V) sat below the mirror's own gate voltage; the sink ran in triode
  at Vds = 85 mV.
  Fix: cascode bias diode W/L 0.42/6 (0.92 V), Vds = 0.22 V; gain_db = 29.36 at tt (amp_ac).

Fatal model check at ss for a narrow long nfet
  Seen: "Fatal: Pclm = -0.0043 is not positive" for nfet_01v8 W=0.42 L=20 at ss (scratch .op).
  Cause: the kit's binning for that size at the ss corner.
  Fix: the bias block's MOS resistors use W=0.5 L=20, which runs at tt, ss and ff.

Logic and comparator
--------------------

Bench counted slots from the wrong edge
  Seen: the counter bench reported every slot of PH2 as 15 us and its period as 20 us (first run
  of tests/logic/tb_phase_counter.sv).
  Cause: the bench kept its rise count across a reset that found PH2 already high, and printed
  times in ps against a 1 ns unit.
  Fix: counts cleared on every fall of rst_n, $timeformat in ns; failures = 0, and the same bench
  reports 6 to 84 failures for five hand-made counter faults (dropped preset, swapped order,
  wrong reset value, wrong first phase, synchronous reset).

Unknown band of the clock bridge
  Seen: none in a run; found while writing benches/cosim_counter.sp.
  Cause: an adc_bridge with in_low < in_high gives x between them, and Icarus takes both 0 -> x
  and x -> 1 as rising edges, so one clock edge could count twice.
  Fix: one threshold at vdd/2 in the bench's adc_bridge (in_low = in_high). Not yet run with a
  two-threshold bridge to show the double count.

Comparator decided at random on the offset ramp
  Seen: at -3 mV the output flipped on alternate strobes (benches/comparator.sp, run 3, tt,
  tran 2n 305u). With a 1 ns maximum step the bench printed offset_mv = 1.18 and a trip point
  down above the one up; with 0.5 ns the output never rose.
  Cause: four faults together, found one after another in scratch runs. The input pair pulled its
  drains below ground as the tail closed (next note). The cross-coupled latch, with ~20 fF on each
  output, regenerated far faster than a 1 ns step, and trapezoidal integration with a step several
  times longer than a growing mode's time constant flips that mode's sign, so the decision followed
  the step (trip points at -1.6 and +1.6 mV with a 1 ns maximum, within 0.03 mV of 0 with 0.25 ns,
  tt). Resetting the drains at the end of a strobe kicked the latch's lower nodes to -0.5 V and
  flipped the latch, and the SR latch took that as a new decision. Gating the latch outputs with CLK
  through pfet stacks left floating inner nodes whose charge followed the last decision, so at
  +0.2 mV the output toggled on every strobe (scratch runs, tt).
  Fix: a strobe sequence made inside the cell from CLK (delayed drain reset, precharge of both
  latch outputs and the nodes under them after the reset), 0.2 pF MIM on each latch output, two
  plain inverters as latch buffers, and an SR latch of AOI21 gates that accepts set and clear
  only while CLK is high; OUT comes from an inverter on one SR output and a dummy inverter loads
  the other. The pair became W/L 36/3 (same area) so that ss_cold still decides within the
  strobe. The bench runs the ramp (0.03 mV a strobe) at 1 ns and at 0.25 ns maximum step.
  Schematic, `signoff sim signoff/aroquad.toml comparator --corner C`:

  ======== ========= ============= ============= ======== =========== =======
  corner   offset_mv hysteresis_mv step_shift_mv delay_ns kickback_mv idle_na
  ======== ========= ============= ============= ======== =========== =======
  tt       0         0             0             46.8     0.20        2.1
  ss_cold  0.015     0.03          0             120.8    0.11        0.52
  ff_hot   0         0             0             31.4     0.24        175.7
  ======== ========= ============= ============= ======== =========== =======

  Trip points are resolved to one ramp step, so a hysteresis of 0 or 0.03 mV means less than
  0.03 mV. No mismatch sample has been run on this bench.

Input pair pulls its drains below ground
  Seen: dp and dn at -0.58 V for ~10 ns after CLK rises (comparator, tt).
  Cause: the 108 um2 input pfets form their channel when the tail switch closes, and the model
  takes part of that charge from the drains (about 0.9 pF x 0.5 V against ~0.2 pF on each
  drain). The start of integration then carries the input with the wrong sign.
  Fix: the drain reset is released ~30 ns after CLK rises (23 ns at ff_hot, 44 ns at ss_cold,
  scratch timing runs), by a long nfet into a 0.2 pF MIM inside the cell, so the reset devices
  supply that charge.
  The drains now dip by at most 12 mV (scratch strobe run at ff, 0.25 ns step).

SR latch of the comparator sits metastable at the operating point
  Seen: q = qb = 0.91 V and 76 uA of supply current at .op with CLK low (scratch deck, tt); a
  transient leaves it in ~100 ns.
  Cause: the two halves are equal, and ngspice's operating point from zero lands on the
  balanced solution.
  Fix: none in the cell. A bench that reads OUT before the first strobe sets the state by .ic
  (the comparator bench does); the channel benches do not yet.

The comparator was a double tail, not the StrongARM that the specification names
  Seen: the review of the channel as built (C3). The first StrongARM in its place (commit 7f1ab07,
  150 um2 pair under lvt cross-coupled pfets) gave an offset sigma of 1.13 mV over 10 samples,
  trip-point strobes that did not settle within the strobe (427 to 434 ns), hysteresis up to
  1.5 mV and 351 nA with CLK low at ff_hot (comparator bench, schematic).
  Cause: the old comparator bench had no cmp_mux and let its integrators float from the mux's
  off-leakage (they started at 0.27 V). With lvt cross pfets the pair's drains rose only ~0.45 V
  before the latch conducted, so the pair's gain over the latch was low and the first inverters,
  equal on both sides, set both outputs at ss_cold (the outputs sat together at 1.1 V). The L=0.15
  logic pfets leaked ~25 nA/um at ff_hot, the W=8 L=0.15 tail through its reset.
  Fix: the bench goes through cmp_mux with the integrators started by .ic; standard-Vt cross
  pfets (the drains integrate ~0.9 V first), cross nfets W/L 8 that hold the outputs' common
  level at ~0.6 V, first inverters skewed high (nfet L=1), hvt logic pfets, tail W=2 L=0.5, pair
  W L = 270 um2 and cross pfets W=16. ``signoff sim signoff/aroquad.toml comparator --corner
  tt,ss_cold,ff_hot`` (commit 6d08220, schematic): offset 0, 0 and 0 mV and hysteresis 0 (below
  the ramp's 0.03 mV) without mismatch, decision 54.1, 119.4 and 36.4 ns, kickback left after a
  strobe 0.004, 0.007 and 0.023 mV, 0.05, 0.04 and 0.27 nA with CLK low; rows cmp_delay,
  cmp_kickback and cmp_idle hold them.

Comparator offset sigma 0.70 mV over 10 samples against a 0.5 mV budget
  Seen: ``signoff sim signoff/aroquad.toml comparator --corner tt --samples 10`` (commit 6d08220,
  schematic): offsets 0.33, 0.39, 0.12, 1.32, -0.18, 0.51, 0.21, 0.84, -1.335 and 0 mV, sigma
  0.696 mV about a mean of 0.22 mV. The first cut (150 um2 pair) gave 1.13 mV.
  Cause: not separated. The pair alone, at the kit's pfet mismatch (~5.5 mV um a device), predicts
  ~0.47 mV at 270 um2 a device; the cross pfets (8 um2, their offset divided by ~15 at the input)
  ~0.18 mV; together ~0.50 mV. Ten samples hold sigma only to about +-25 %, so the excess may be
  partly the draw. A larger pair raises the input capacitance (~2.3 pF a side against Cint's
  2.1 pF) that already takes ~30 % of the input while CLK is high.
  Fix: open (two attempts: 150 um2, then 270 um2 with stronger cross pfets). The residual offset
  budget holds it at 3 sigma = 2.1 mV plus 0.6 LSB of the search, 2.8 mV against the offset row's
  3 mV; signoff/pending carries it.

Trim
----

HALF moved the search the wrong way
  Seen: no run with the old DAC; found while writing the trim search (aroquad/sar.py).
  Cause: HALF rested the fixed B-side unit, which raised V_A - V_B by half a step. A search that
  keeps a bit while A is not above B then ends 0.5 to 1.5 steps below the null.
  Fix: HALF toggles one more B-side unit, and the A side carries a second dummy so that both
  coupling nodes hold 65 units. The pair shift is (2c - 64) units, (2c - 65) with HALF. At tt
  without mismatch the trim bench read -0.35 mV at trial 32 and +0.64 mV at trial 33 on I with HALF.

One-period steps read 0.3 mV off at the default tolerance
  Seen: trim bench, tt, no mismatch, first run: one-period slopes of the four identical integrators
  from 0.963 to 0.983, offset_raw_mv = 10.2 and a negative Q trim step.
  Cause: reltol 1e-3 leaves about 0.3 mV on a 0.5 V node, and the steady state b / (1 - s) takes
  a reading error about 37 times over.
  Fix: reltol 1e-4 and vntol 10 nV in the trim runs. The four integrators then agree within 5 uV
  after one period; offset_raw_mv = 0.049 and check_err_mv = 0.0043 in the same bench. Steady
  states from different runs still scatter by about 0.3 mV at ss_cold (code 33 less code 32 read
  1.01 mV on I and 1.42 mV on Q), so trim_step_mv is the mean step from code 0 to code 63
  (1.18 and 1.21 mV in that run).

Strobes lift both integrators of a pair by 20 to 43 mV
  Seen: trim bench, tt, no mismatch: three strobes with 0.5 us of CMPCLK moved V0 and V180 from
  0.493 to 0.523 V and V90 and V270 by 20 mV (43 and 35 mV with 0.25 us of CMPCLK). The I pair
  difference went from -0.35 to -0.21 mV.
  Cause: not isolated. The rise is common to both nodes and upward, so it is not the precharge
  (VREF sits below the integrators); the comparator's large input pair coupling into its gates
  when the tail switch closes is the likely source.
  Fix: none yet. It decays with the integrators' time constant (37 periods) and is below 0.1 %
  after the 256-period wait, so the search is not disturbed. The trim bench carries it from one
  step to the next.

Trim span 25.9 mV at ff_hot
  Seen: trim_span_mv = 25.858 and trim_step_mv = 0.842 at ff_hot against 31.547 and 1.025 at tt
  (`make trim CORNER=ff_hot` and `make trim`, no mismatch); the review asks for +-30 mV.
  Cause: two parts. VT was the gate voltage of a diode-connected low-threshold nfet fed from the
  bias mirror: 0.755 V at tt, 0.799 V at ss_cold, 0.710 V at ff_hot (startup bench). And the step
  is VT times the coupling unit (1 x 1 um) over Cs (5 x 5 um), a ratio that moves with the MIM
  edge (sw_cap_mim_dw 0.15 +- 0.095 um): 0.874 of tt at cap low (ff_hot), 1.130 at cap high
  (ss_cold). The step per volt of VT read 1.357 mV/V at tt and 1.186 at ff_hot, that ratio. Since
  the span is ~30.8 steps, span >= 30 mV and step <= 1.3 mV allow a spread of 1.33 in the step;
  the edge alone takes 1.29 of it, so no flat VT gives more than ~30.9 mV at ff_hot.
  Fix: VT = VDD / 2 (spice/bias.sp): two equal low-threshold pfet diodes in their own wells and a
  pfet-input follower with 0.43 uA of tail. The supply moves against the edge at the three
  corners (1.62 V with cap high, 1.98 V with cap low), so the step holds within -4 % and +1 %
  of tt. `make trim-reach` (signoff sim of signoff/slow/trim.toml, bench trim_reach: the trim
  bench's maps at codes 32, 0 and 63 alone, schematic, no mismatch), VT from .op of the bias block:

  ========  =========  ============  ============
  corner    VT (V)     step (mV)     span (mV)
  ========  =========  ============  ============
  tt        0.8968     1.2145        37.564
  ss_cold   0.8083     1.2229        37.034
  ff_hot    0.9846     1.1679        35.976
  ========  =========  ============  ============

  The whole trim bench (`make trim CORNER=...`) gives the same step and span, and codes 32, 32
  with offset_mv = 0.140, 0.352 and 0.086 at tt, ss_cold and ff_hot.

  Not covered: a cap corner at the other supply, which the three corners do not pair. Cap high at
  1.98 V would give ~1.5 mV and cap low at 1.62 V ~0.96 mV (29.5 mV of span), estimates from the
  ratios above, not run. The lasting cure is a coupling whose ratio to Cs does not move with the
  edge (the demodulator's Cc against Cs), outside the bias block.

VT dips at the end of a share at ss_cold
  Seen: scratch deck of the bank (bench circuit of benches/bank.sp with the bias block in place of
  its VT source, ss_cold, code 32): VT = 0.755 V when P2_1 falls against 0.808 V at rest; at tt
  it is back at 0.8968 V when each P2 falls.
  Cause: at ss_cold P2 of the next demodulator rises ~20 ns before P2 of the sharing one falls
  (they touch different nodes, so the non-overlap stage leaves no gap), and the next toggle draws
  ~40 fC from VT's 0.81 pF while the share is still closed. The follower recovers in ~1 us, the
  old diode in ~30 ns (estimate: its gm over 0.81 pF): neither within 20 ns. A share's trim then
  sees VT less the dip that the next demodulator's code sets (the other pair's): a gain of up to
  -6.6 % near code 32 and ~-1 % at codes 0 and 63 (estimates from the toggled charge), and I's
  gain depends on Q's code. Code 32 stays zero (both members of a pair see the same dip).
  In the trim bench at ss_cold (`make trim CORNER=ss_cold`, no mismatch) the I search read
  +18.457 mV at trial 48 and -0.290 mV at trial 32 (both with HALF): 1.172 mV a step over the
  middle codes against 1.2036 mV from code 0 to 63 (at tt 1.211 and 1.2109), in line with the dip;
  steady states scatter by ~0.3 mV at ss_cold, so this reading is rough.
  Fix: not done; the step and span above include it. A gap between successive P2 phases, or a
  toggle set a little after P2 rises, would remove it.

Trim DAC with static code switches lost 3 to 7 % of a step at the carries
  Seen: a trim DAC with one toggling drive line a side (an inverter and a low-threshold pfet, W =
  2, from VT) and static code switches (low-threshold nfets, W = 1, 0.84 and 0.42, from each bit's
  units to the line; nfets to VSS for cleared bits), branch dac2, commit 28cb90f. The calibration
  bench at tt gave carry steps of 0.967, 0.941 and 0.971 LSB (I) and 0.961, 0.930 and 0.964 LSB
  (Q) at codes 16, 32 and 48, a carry DNL of 0.0705 LSB at reltol 1e-6 and 0.074 at 1e-5, against
  0.003 and 0.027 for the DAC on main; calibration 0.628, 0.697 and 0.652 LSB at tt, ss_cold and
  ff_hot (maps at 1e-5). It cost 58.7 s of CPU against 74.7 s for a 4-period copy of channel run A
  (tt, scratch); trim step and span (1.1748 mV, 35.238 mV at tt), vt_pm (85.5 to 87.7 deg), power
  (23.05 uW) and phase_gap (21.39 ns at ff_hot) moved little. Without a 2 x 2 um MIM on its toggle
  latch's QN, 8 of 24 latch sets in the 4-period copy came 3.1 to 4.3 ns before their P2 at
  reltol 3e-4, with that P2 still at 0 V; with it, none (`signoff sim` of calib, trim_reach,
  vt_loop, power, phases and startup in that branch, schematic).
  Cause: not separated. The bits that change at a carry are the largest; their switches pass VT
  with the gate at VDD and the body at VSS, near threshold, so their units may not reach VT within
  the share (an estimate, not run).
  Fix: not adopted. The DAC on main keeps a low-threshold pfet driver from VT for each bit. A code
  switch that passes VT with full overdrive (a pfet with its gate at VSS, or a transmission gate)
  is the next candidate for a cheaper DAC.

Trim DAC with transmission-gate code switches lost up to 6 % of a step at the carries
  Seen: one drive line a side and static transmission gates (nfet W = 0.84 on bit 5, 0.42 below;
  low-threshold pfet, well at VT, W = 1.68, 0.84, then 0.42) from the line to each bit's units,
  minimum nfets to VSS for a bit not selected (branch trim-tg, first cut). Calibration bench at tt:
  carry steps 0.975, 0.945 and 0.991 LSB (I), 0.981, 0.937 and 0.981 (Q) at codes 16, 32 and 48,
  carry DNL 0.063, code_err_lsb 0.619, as the nfet switches above. Every unit reached VT within
  1e-4 in 3 ns of P2 (scratch bench of one DAC).
  Cause: the charge that TX keeps from the edges that reach it while it floats (its reset's
  release at P1's fall, the share's start) depends on how each unit's bottom plate is held at
  rest: a selected unit through its gate's nfet and the line's nfet, an unselected one through its
  own pull-down, and with minimum-width switches on the small bits these R C differed from bit to
  bit, so the set of bits, not only the number of units, set TX's charge before the share. In the
  scratch bench (ideal VT and phases, TX on 2.65 fF, tt) V(TXA) - V(TXB) just after the release
  read +29.7 uV at code 31 and -33.1 uV at 32 (-0.13 uV at both for the DAC on main, whose drivers
  hold every unit through one nfet whatever the code); it stayed through the share, at reltol 1e-8
  as at 1e-6. An ideal VT in the calibration's bank deck raised the carry at 32 by ~0.03 LSB for
  both DACs and left the gap of ~0.05 (single-VIC increments, 0.1 uV resolution): not the
  follower. The nfet switches above share the topology; that they failed by this mechanism, not
  their threshold, is an inference (not rerun).
  Fix: both nfets of every bit scale with its weight, W = 0.42 um a unit (13.44 on bit 5); the line
  nfet W = 4. The difference after the release read -0.75 and -0.07 uV at codes 31 and 32. The
  calibration bench gave carry steps 0.966, 1.009, 1.015 (I) and 1.005, 1.002, 0.998 (Q), DNL
  0.034, code_err_lsb 0.600 at tt; 0.011 and 0.660 at ff_hot. The wider switches draw more from
  VT at a share: the vt_loop bench's dip rose from 29 to 109 mV and its recovery from 0.84 to
  1.66 us (vt_pm 87.5 deg). A copy with the pfets back at 1.68 / 0.84 / 0.42 still dipped 102 mV
  and its share-state loop measure found no crossover; not pursued. ss_cold not run. That DAC
  (branch trim-tg, commit 19c6f0f, 85 transistors) took 41.2 s of CPU against 43.9 s for the DAC
  on main on a one-period copy of channel run A run side by side (34.9 against 40.4 s for the first
  cut), and is not adopted: its saving is small and VT's deeper dip is not judged at ss_cold.

Whole channel
-------------

Phase 5.0 deg at tt and 15.2 deg at ss_cold
  Seen: phase_err_deg = 4.985 at tt and 15.193 at ss_cold, rej2f_db = 44.6 at tt, offset_i_mv =
  0.76 (tt) and 2.53 (ss_cold) at code 32 without mismatch (channel bench, 60 periods,
  `signoff sim` of commit 20fd62c).
  Cause: three errors of the bench, found with scratch runs of the four stimulus runs at tt that
  read the integrators every second period. At ngspice's default reltol of 1e-3 the four runs
  carry different numerical errors of ~0.5 mV on the integrators, so the 2f leak on Q grew to
  -0.44 mV in 20 periods; at reltol 1e-4 it stayed at -0.03 mV and at 3e-4 at -0.05 mV (10
  periods). The integrators were read in slot 1, where demodulators 180 and 270 had shared once
  more than 0 and 90 since the preset slot; every share carries the 32-unit trim toggle and the
  switch pedestal, so the pair difference started at 0.89 mV (I) and 0.44 mV (Q) and decayed
  with the integrators' 41-period time constant. Theta0 was 67 deg against the 65.4 deg that
  the typical .ac gives.
  Fix: reltol 3e-4 in the channel runs, the integrators read in slot 3 where each has shared
  equally often, theta0 = 65.4 deg.

Sequencer and trim DAC disagreed on the direction of HALF
  Seen: the sequencer was first written against the DAC in which HALF rested the B side's fixed
  unit, and a search on c then failed its bench 128 times (worst residual 1.5 LSB, scratch run), so
  it searched on the B side's code 63 - c. The DAC's HALF had meanwhile been turned round ("HALF
  moved the search the wrong way", above), which makes that search end one code off.
  Cause: two fixes of one fault, made on separate branches.
  Fix: rtl/cal_sequencer.sv searches on c (trial bit set, kept on a majority of cmp = 0), as
  aroquad/sar.py does, and the bench's model takes D* = offset + (c - 32) - 1/2 with HALF, as the
  DAC now gives. benches/logic.sh prints failures = 0; the same RTL against the model with the old
  direction gives failures = 128 (scratch copy).

Icarus took known vectors for unknown
  Seen: tb_cal_sequencer reported an unknown output at every clk edge with every output bit 0 or 1
  (first run).
  Cause: $isunknown of a concatenation returns 1 in Icarus 13.0 for a fully known vector (a
  three-line scratch module shows it); $isunknown of a single vector is right.
  Fix: the bench tests the reduction XOR of the outputs against 1'bx (=== 1'bx).

MUTE opened at the end of the preset slot threw AOUT to 0.98 V
  Seen: the trim bench's first released run (tt, no mismatch) read AOUT averages of 0.889, 0.856,
  0.838, 0.827, 0.817 and 0.811 V over six periods after MUTE opened; a scratch run of its deck
  showed AOUT at 0.98 V 1.5 us after the release.
  Cause: MUTE fell exactly as the preset slot ended. In the preset every track and share switch
  is closed, so the bench's integrator holds (0.48 V) pulled AOUT and, with MUTE closed, the summing
  node to 0.4723 V, 17 mV below the level that the OTA holds on its own (VREF + 3.2 mV). Released,
  the OTA pulled the summing node back up through Cf, and AOUT moved 33 times as far. Only the
  pseudo-resistor brings AOUT back, over milliseconds, and meanwhile its fall of ~1 mV/us shows up
  in I and Q as half a period's worth of slope. The same happens to any release that finds the
  summing node away from its free level, which is why the sequencer keeps MUTE closed for 1 ms
  after the preset slot on both paths (design review S3).
  Fix: the bench opens MUTE at the clock edge that ends slot 0 of period 0, as the sequencer opens
  it at a clock edge. AOUT then steps by 19 mV (the reset switch's charge) and stays at 0.509 V
  (scratch run of the same deck, 40 us).

Model
-----

Integrator step differed by 10 % from one demodulator to the next
  Seen: time constants of 38.6, 35.1, 34.9 and 38.4 periods for demodulators 0 to 3 at tt (first
  cut of the model bench: the bank bench's circuit, integrators started at 0.47 and 0.53 V, one
  share, as the bank bench reads tau_periods).
  Cause: ngspice's charge error of ~0.1 mV a share at reltol 1e-4, against the runs' difference of
  60 mV, so the slope of the one-share map is good to ~0.2 %, and a = 1 - s to only ~5 %.
  Fix: starts of 0.3 and 0.7 V and two shares: 37.2, 36.7, 37.0 and 36.6 periods (scratch run of
  the same deck at tt). The bank bench's own tau_periods still uses the 60 mV method.

Integrator starts of the model's bank runs did not take at ss_cold
  Seen: the model missed by 0.62 dB at ss_cold in the CI run of bd41131; a 20-period model run at
  ss_cold with m2 = 0 (scratch copy of the bench) missed by 1.15 dB, with integrator time
  constants of 36.4, 29.7, 40.2 and 34.1 periods and the model's Q 19 % above the transistors'.
  Cause: the two bank runs were one deck, the second start set by 'alterparam vic' and 'reset';
  at ss_cold the integrators' first readings were 0.4127 and 0.4280 V instead of 0.3 and 0.7 V, so
  the slope came from a 15 mV difference. In decks of their own (vic in the .param line), 0.3, 0.55,
  0.6 and 0.65 V take, while 0.7 V still begins at 0.456 V (scratch runs of the bank deck at
  ss_cold, 3 us).
  Fix: one deck a start, 0.35 and 0.65 V; aroquad.model.integrator_step_from_runs refuses starts
  less than 0.2 V apart, so a start that does not take fails the bench instead of skewing it.
  benches/bank.sp's own runs still use alterparam and are not run by any row.

Channel runs took two cores each
  Seen: the channel bench at tt (``signoff sim``, four 60-period runs beside four comparator runs,
  eight processes on the eight cores) took about 45 min of wall time; a 6-period copy of its run A
  alone showed two threads at ~100 % each, 186.6 s of CPU in 100 s of wall time (scratch run, tt).
  Cause: the channel's decks (benches/channel.py, and the decks of the model, curves, power,
  startup, amp_ac, amp_loop, pixel_loop and four more) did not set num_threads, so ngspice's
  OpenMP device evaluation ran two threads; with eight runs at once that is sixteen threads on
  eight cores. The co-simulation thread itself waits on a condition variable.
  Fix: ``set num_threads=1`` at the top of every .control block: the same copy took 146.0 s of CPU
  in 148.6 s of wall time, with the same 7331 accepted time points. The interlocked non-overlap
  stage (208 transistors against 104) is most of the rest of the runs' cost: the copy with the
  earlier stage took 105.5 s of CPU with two threads against 186.6 s.

CI run of d6af357 stopped by the channel bench's 110-minute limit
  Seen: `.ci/run` on a clean clone of d6af357: 2 h 26 min of wall time, 47261 CPU-s; the channel
  bench had not finished after 110 minutes at tt, ss_cold and ff_hot, so function, function_tt,
  phase and channel_balance were not measured. signoff ran the three channel corners (twelve
  60-period runs) beside five rejection samples (twenty runs): 32 ngspice processes on 8 cores,
  each at ~0.245 of a core (7.3 CPU-min in 30 min of wall time).
  Cause: more ngspice processes than cores. Measured since on a quiet machine, a copy of run A
  over 4 periods (7.2 periods of simulated time with the start) took 74.4 s of CPU alone and 91 to
  100 s each with eight copies at once (9370 accepted time points, 53743 iterations; 74 % of the
  time in device evaluation). The earlier estimate of ~25 CPU-min a 60-period run was taken on a
  loaded machine. Without the trim DACs the copy took 42.0 s, and with kit buffers in place of the
  interlocked non-overlap stage 30.0 s (half the iterations): these two blocks are most of the cost
  (scratch runs, tt, not kept). The commit after d6af357 (460dc43) also failed CI, stopped at its
  7200 s.
  Fix: every run of a command bench takes a slot (aroquad/runs.py): at most as many ngspice
  processes as cores, counting those that signoff starts itself, and the longest waiting run first
  (the channel's 60-period runs, then the rejection runs). The model row is now taken inside the
  channel bench against its own runs A and B, with two one-period map runs beside them; the model
  bench, which no row ran, went. The channel bench at tt then took 17.8 min of wall time and 71 CPU-min, four runs of
  ~16 CPU-min, model included (``signoff sim signoff/aroquad.toml channel --corner tt``).

Channel runs stopped by the bench's own clock limit in CI
  Seen: the CI run of commit bd41131 (clean clone, 57 min) gave no channel figure at any corner:
  "ngspice did not finish in 40 minutes" for run A at tt, with the load at 32 on 8 cores.
  Cause: aroquad/runs.py gave every ngspice run a 40-minute wall-clock limit; with every bench of
  the sign-off running at once, a 60-period run takes about four times its CPU time.
  Fix: no clock limit in runs.py (a run's length is its stop time, and signoff bounds each bench
  by its minutes entry: channel 110, rejection and model 90). Not yet rerun in CI.

Run time
--------

Commits named in this section that the history does not hold (e909fea, 31f00f1, 4a7617e, 6ad9763,
caed547, e89dc9d, e1f620e) belong to tries whose CI runs did not land. What they held and was kept
is in commit d0ba250, whose circuits and benches are those of 4a7617e; the shared-interlock stage
of e89dc9d and e1f620e was not kept.

CI run of 31f00f1 stopped by CI's 120-minute limit on a slower machine
  Seen: `.ci/run` on clean clones of 31f00f1 on a machine of 8 cores of AMD EPYC family 23 at
  2.0 GHz under KVM (one 8 MiB L3) stopped at 5467 s and 7059 s with no verdict. In the longer run
  the three channel corners and three rejection samples had finished after 117 min and the trim
  bench had just started. The CI run of 15f305d had taken 87 min on the earlier machine.
  Cause: the machine. A 4-period copy of channel run A (tt, 6.35 periods of simulated time) took
  140 s of CPU alone, against 74.7 s on the earlier machine: ~20 s a period. With eight runs at
  once a period took ~36 s of CPU, so eight runs do the work of 4.4 runs alone (scratch copies of
  the rejection runs of mismatch samples 2 and 4, tt, 10 periods).
  A whole run of `.ci/run` on a clean clone of e909fea with no time limit took 217 min (12998 s)
  and about 1630 CPU-min of ngspice, read from /proc every 5 s (channel 587, rejection 614, trim
  253, calib 51, comparator 30, the rest under 13 each). signoff failed the row rej2f: samples 1 and 2 waited behind the channel's
  60-period runs and had not finished at the rejection bench's 110 minutes. The other 32 rows
  were met; the figures compared (function, phase, model, offset, rej2f of samples 4 and 5) equal
  those of the CI run of 15f305d. signoff/demod.toml passed.
  How the machine scales, from N copies at once of a one-period copy of channel run A (tt, 33.5 us
  of simulated time, deck of the CI clone of e909fea), CPU seconds per copy:

  ===== ========== ==============================
  N     CPU s      work done, in copies alone
  ===== ========== ==============================
  1     38.1, 42.2 1
  2     36.0       2.2
  4     48.1       3.3
  6     55.1       4.3
  8     62.2       5.1
  ===== ========== ==============================

  So the eight cores do the work of about five alone, each of them about half as fast as a core
  of the earlier machine.
  Where a period's CPU goes: with both trim DACs stubbed by their capacitors alone, the same copy
  took 30.1 s of CPU against 47.6 s for the full deck run beside it (load time 17.5 s against
  27.6 s, iterations 13974 against 14956), as the earlier 4-period copies did (README section 4).
  Fix: none yet. The runs would need about half of their present CPU to fit. No change tried so
  far keeps the figures (the two notes below, and the trim DAC with static code switches above);
  the rows' sample counts, corners and 60-period runs are the specification's.

Looser time-step control moved the integrators by up to 5.4 mV
  Seen: ngspice sets trtol to 1 in any deck with an XSPICE device, the channel's d_cosim among
  them. With ``set xtrtol=7`` (ngspice's default trtol) copies of channel runs A and C over 10
  periods took 219 and 229 s of CPU against 374 and 375 s, but the integrators moved by up to
  5.4 mV, and (A - C) / 2, which holds the 2f leak, read 0.72 mV (I) and 1.19 mV (Q) against
  0.007 and 0.078 mV. xtrtol=3 moved run A's by up to 2.1 mV (scratch runs, tt, reltol 3e-4).
  Cause: not separated. 945 of the 1638 accepted steps in a period are shorter than 0.1 ns, all
  within 80 ns after one of the clock's eight edges, where the bank's switches move charge onto
  the integrators (scratch run, tt); that the looser control loses that charge is an inference.
  Fix: none. The decks keep the trtol of 1.

A 10-period rejection run read up to 4 dB less
  Seen: rej2f_db of mismatch samples 2 and 4 at tt was 61.992 and 69.052 at 10 periods, against
  66.016 and 69.794 at the bench's 20 (scratch copies of the rejection decks of the CI clone of
  31f00f1). At 10 periods the 1f was 3.27 mV on I and 3.30 mV on Q at sample 2 and its Q leak
  36.9 uV; at sample 4 the 1f halved from 20 periods to 10 and the leak fell only from 27.9 to
  16.5 uV (Q).
  Cause: the 2f leak holds a part that does not grow with the integrators as the 1f does; not
  separated.
  Fix: none in the circuit. The rejection bench first stayed at 20 periods; it now runs 10 (note
  "Landing CI stopped at its 7200 s"), where the rows read the lower figure.

The same CI run took 1.4 to 2 times the CPU a run two hours later on the same machine
  Seen: `.ci/run` on clean clones, the machine of 8 cores of AMD EPYC family 25 at 2.45 GHz with
  nothing else running, read from /proc every 5 s. On 4a7617e (started 12:38 UTC) the channel's
  60-period runs took 13.7 to 19.2 CPU-min each (17.3 to 19.2 for the eight that started first)
  and the rejection runs 4.4 to 7.8, and the whole run 95 min. On 6ad9763 (started 14:43 UTC, the
  same circuits and benches, text changes only) the eight channel runs of ss_cold and ff_hot took
  24.6 to 32.1 CPU-min (ss_cold A 32.1 against 18.3, ff_hot A 24.6 against 17.8) and the six
  rejection runs that finished 11.5 to 13.9, with eight ngspice processes at once in both; after
  60 min the channel's tt runs had not finished (27.6 to 32.6 CPU-min so far), and the run was
  stopped. The phases bench at tt alone then took 288 s of CPU, against 2.8 CPU-min with the
  machine full in the run of 4a7617e.
  Cause: not separated. No steal time was counted in /proc/stat and no other process ran, so the
  host's own load or clock is the likely cause (an inference).
  Fix: none. The whole CI run needs 95 min on this machine at its faster speed and would need
  about 160 min at the slower one (an estimate: 95 min times 1.7, between the ratios of the
  ss_cold and ff_hot channel runs, 1.64 for the four that started first in both runs and 1.87 for
  all eight).

Landing CI stopped at its 7200 s
  Seen: the CI run of the commits up to caed547 (the earlier try's figures and notes on top of
  5ad85cb) did not finish within CI's 7200 s; the whole run of 4a7617e had taken 95 min on this
  machine at its faster speed (the note before). The machine ran slow again on 2026-12-25: the
  channel bench's three 60-period runs at tt took 32.6 CPU-min each beside the rejection bench,
  against 17.3 to 19.2 in that CI run, and the phases bench alone took 146 s of CPU, against 116 s
  two hours earlier (`signoff sim`, tt).
  Cause: about 650 CPU-min of ngspice in the whole run, which needs the machine's faster speed to
  fit within 120 min.
  Fix: less simulated time, with every row's limit, corner, sample count and the channel's 60
  periods kept. The stimulus runs are three, A (+1f +2f), B (-1f +2f) and C (-2f alone), in place
  of four (aroquad/measure.py), and the rejection bench runs 10 periods, not 20 (note "A 10-period
  rejection run read up to 4 dB less"). The
  calibration bench runs each half of the comparator's ramp and three decks of its bank maps as
  processes of their own, so that it and the planted fault demod_cs_small take less wall time.
  The benches' minutes were raised (channel 120, trim 118, comparator 116, calib 114) in the
  expectation that signoff starts the largest first; it does not (it follows the order of the
  rows, README section 4), and the values stay as time limits with room for the slot queue. The
  channel bench at tt read function 79.47 dB against 74.71 with four runs, 1f 16.841 mV against
  17.01 (the 1f now holds the logarithm's 1f x 2f product, as runs A and B give it), and phase and
  model equal to the digit, since runs A and B are unchanged; the rejection bench read 56.774 to
  69.346 dB over the ten samples, against 64.311 to 78.533 at 20 periods with four runs (181 CPU-min
  for its thirty runs on the slow machine; `signoff sim`, tt, schematic). The leak that sets both
  figures is 0.5 to 67 uV over the samples, near the ~20 uV by which one run's integrators move
  between reltol 3e-4 and 1e-4, so either method's figure is likely good to a few dB only (an
  inference).
  `.ci/run` on a clean clone of commit 082127b, which holds these changes, then passed in 74 min
  (4414 s: the spec group 4001 s, the planted faults 368 s against 780 s) with about 535 CPU-min of
  ngspice, its 60-period channel runs at 20.0 to 23.6 CPU-min each (README section 4). At the
  speed of the 32.6 CPU-min runs above it would need about 110 min, an estimate.

A non-overlap stage with its interlock shared by family saved 16 % of one period, not of a run
  Seen: a stage whose four track latches (P1E) are set from one dead cell on the OR of the four
  P1 phases, and whose four share latches (P2) from one dead cell on the OR of the four P2 phases
  once the slot's track phase has risen (150 transistors and 6 delay cells against 208 and 12;
  branch nov-shared, commit e1f620e). phase_gap read 35.83, 65.83 and 21.54 ns at tt, ss_cold and
  ff_hot, power 22.93 uW at tt, and the sampling instants moved by under 14 ps (phases and power
  benches, `signoff sim` in that branch). A one-period copy of channel run A took 38.3 s of CPU
  against 45.3 s for the stage on main, run side by side (12547 against 14956 iterations); with
  kit buffers in place of any stage, 27.1 s. The same family interlock with the share set from its
  own family alone took 43.3 s.
  Cause: a period's cost follows the number of separate bursts of switching after each clock edge
  (the edge, the lead cell's fall ~20 ns later, the latches' sets ~57 ns later) more than the
  stage's transistor count.
  The 60-period runs did not follow the copy. In `.ci/run` on a clean clone of the stage merged
  onto 4a7617e (commit e89dc9d, not kept), on a machine of 8 cores of AMD EPYC family 25 at
  2.45 GHz, the six channel runs of the first wave (tt A, B and C, ss_cold A and B, ff_hot A) took
  106.7 CPU-min against 108.5 for the same runs in the whole CI run of 4a7617e on that machine
  (16.9 to 18.3 against 17.4 to 19.2 each, read from /proc every 5 s; eight runs at once in both,
  all of them channel runs in the run of 4a7617e, seven and one rejection run in the other). The
  run was stopped after 20 min.
  Cause: not separated. The one-period copy includes the preset slot and the integrators' start,
  where every latch sets at once; over 60 periods the bank's switching after each edge, which the
  stage does not change, is most of the cost (an inference).
  Fix: not adopted. A 2 % saving does not pay for the interlock between a demodulator's track and
  share phases, which the shared stage leaves to the one-hot sequence (a slot apart).

Layout
------

Off-leakage read 6.8 pA into OUT on the extracted demodulator
  Seen: leak_pa = 0.66 at tt with OUT held through 1 kOhm, and 6.77 at ff_hot with 1 mOhm, on the
  extracted cell, against 0.65 at ff_hot on the schematic (benches/demod_step.sp, first floorplan,
  `signoff sim signoff/demod.toml demod_step`, the hold current averaged over each slot).
  Cause: two faults. After the sampling instant M2's charge leaves B at -0.17 V, its drain
  junction pulls it back up by ~20 mV a microsecond at 70 C, and S follows through Cs; the first
  floorplan ran OUT's metal 2 over B's stub and M3's S and OUT stubs side by side for 1.7 um
  (0.25 fF S to OUT, 66 aF B to OUT), and that drift coupled 5 to 10 pA into OUT for most of
  slot 1 (capacitor currents of the extracted netlist, scratch run). A period returns that
  charge, so it is no leakage. Through 1 kOhm the hold also read ~0.6 pA of integration error,
  Cint's current at ngspice's vntol over a 1 ns step, which benches/bank.sp shares.
  Fix: M3 moved to the end of the row, so OUT leaves to the right on metal 2 without crossing B
  (0.14 fF S to OUT, 22 aF B to OUT), and the leakage is taken at the operating point with P2 low
  and OUT held through 1 MOhm: leak_pa = 0.0717 at ff_hot on both netlists (`signoff run
  signoff/demod.toml`).

CC drawn 1.17 um from Cs's bottom-plate tab
  Seen: Magic's capm.11 (MiM cap spacing to unrelated metal3 < 1.34 um) twice at CC's left edge
  after the switches were reordered (`signoff run signoff/demod.toml --only drc`); the kit's
  KLayout deck passed it.
  Cause: CC moved left with TX, next to the metal 3 tab that takes B up to Cs.
  Fix: CC 0.3 um further right; no violation in either deck.

Calibration
-----------

Bank maps at ss_cold gave 37 mV of offset at code 32
  Seen: a pair difference of -36.9 mV at code 32 and a HALF shift of -19.5 LSB at ss_cold, against
  0.29 mV and 0.47 LSB at tt (first cut of the calib bench: benches/bank.sp's circuit, integrators
  started by .ic at 0.47 and 0.53 V, one share).
  Cause: at ss_cold the bank's operating point fails, and ngspice's transient operating point
  drops the .ic on the integrators, so the second run started 16 to 34 mV from the first instead
  of 60 mV. The steady state takes the reading's error (up to 0.1 mV between identical integrators
  there) about 37 times over, and more still through the slope. The .ic lines of benches/bank.sp on
  the trim latches name nodes that no longer exist (xti.xla.q) and are ignored with a warning.
  Fix: the calib bench holds each integrator at its start (0.45 and 0.55 V) through a switch until
  0.65 us before its first reading; the I and Q steps then agree within 7 % at ss_cold (1.220 and
  1.313 mV). A single unit (bits, HALF) is still below what one-share maps resolve, so the model
  takes the trim as drawn. benches/bank.sp is unchanged.

Trim bench's steady states off by mV at reltol 1e-4
  Seen: the first cut of the trim bench on the channel's analog part printed, at tt without
  mismatch, a muted pair difference of 2.84 mV at its chosen codes and 2.42 mV released, while its
  strobe runs met the predicted states within 0.07 mV; the four integrators' one-period slopes read
  0.97150 to 0.97469 (``signoff sim signoff/slow/trim.toml trim --corner tt --samples 0``, map runs
  at reltol 1e-4).
  Cause: reltol is relative to the node: at 0.5 V, 1e-4 leaves each share's end state ~50 uV off,
  and a steady state from a one-share map takes that 1 / (1 - s) ~ 37 times over. A check that lets
  the pair share once from the predicted state can't show it, as one share moves the pair by 1/37 of
  its distance to the steady state.
  Fix: map and released runs at reltol 1e-5; the slopes then read 0.973178 to 0.973208 and every
  reading came within 1 uV of reltol 1e-6 (scratch runs of the first map run's deck at tt: 41, 88
  and 191 CPU-s at 1e-4, 1e-5 and 1e-6). The bench then printed 0.011 mV released at codes 32 and 32
  (``signoff sim signoff/aroquad.toml trim --corner tt --samples 0``). Strobe runs share nothing and
  stay at 1e-4. The calibration bench's maps had the same error (next note).

Bank maps at reltol 1e-4 gave a Q step 12 % above I's
  Seen: trim steps of 1.159 (I) and 1.298 mV (Q) at tt, and a HALF shift of +1.73 mV on Q against
  the -0.58 mV drawn (calib bench, maps at codes 0, 32 and 63 and 32 with HALF in the channel's
  analog part, commit a132266; row calibration 0.606 LSB).
  Cause: numerical. A one-share reading's error is taken ~37 times into a steady level; at reltol
  1e-4 integrator 270's one-period step a read 0.0240 at code 63 against 0.0260 to 0.0274
  elsewhere. The same deck at 1e-5 and 1e-6 gave 1.136 and 1.174 mV, pair differences within
  28 uV of each other and the HALF shift as drawn on both pairs.
  Fix: the calib bench maps at reltol 1e-5, at the ends of the segments between the major carries
  (0, 15, 16, 31, 32, 47, 48, 63), one start for every level and a second at 32 for the slopes;
  nine runs, ~6 min beside the comparator's. Row calibration 0.612 LSB at tt, carry steps within
  0.03 LSB of the mean step (0.003 LSB in a one-off run at 1e-6).

Crossing corners
----------------

Start-up transient stalls at ss, 0 C, 1.98 V
  Seen: the startup bench had not finished its 2 ms transient when signoff stopped it after 30
  minutes, at the slow_cold_high crossing (ss, res and cap high, 0 C, 1.98 V; ``make crossings``,
  doc/crossings.rst), before and after VT became VDD / 2, and again with the transmission-gate select
  (``signoff sim signoff/aroquad.toml startup --corner ss_cold --at vdd=1.98 --at temp=0``, stopped
  after 5 minutes). Scratch copies of the deck reached 5.4 us (transmission-gate select) or 7.15 us
  (nfet select) of the 10 us supply ramp in seconds, then took steps of 0.5 ps; the internal body
  nodes of the kit's nfets alternated in sign from step to step.
  Cause: with the full 20 nA of light from zero supply, PD forward-biases to -0.29 V while the log
  element is still off (its gate FB waits for the bias mirrors). The kit's junction models carry a
  series resistance of 900e-12 Ohm over the area, 3e-12 Ohm for the 343 um2 photodiode, so PD hangs
  on a 4e11 S branch whose current is resolved only to microamperes, and the steps collapse once the
  pixel loop starts to carry the light. A scratch copy with the light switched off (pixel disabled)
  or without the amplifier finished; gear integration, KLU, reltol 1e-4, trtol 1 and smaller maximum
  steps did not.
  Fix: the startup bench raises the light with the supply over the same 10 us, as it does the bias
  current. The same crossing then settles in 2.29 us (``signoff sim signoff/aroquad.toml startup
  --corner ss_cold --at vdd=1.98 --at temp=0``); tt, ss_cold and ff_hot read 1.82, 4.34 and 0.44 us.
  A start with the full light before the supply is not simulated.

Start-up figure at fast_cold taken as lacking its unit
  Seen: settle_us = 0.55466 at the fast_cold crossing (ff, res and cap low, 0 C, 1.98 V), and
  signoff reported the row startup as not measured, as the figure is below a thousandth of its
  1000 us limit and so seems not to be printed in us.
  Cause: the bench prints the figure in us. signoff's unit test takes the worst figure of a run, and
  in CI the row's worst (ss_cold, about 4 us) passes it, while a single fast corner does not.
  Fix: as_printed = ["settle_us"] on the startup bench in signoff/aroquad.toml declares the unit;
  the row is then met there, 0.555 us (``signoff sim signoff/aroquad.toml startup --corner ff_hot
  --at temp=0``). doc/crossings.rst still shows the run before the key.
