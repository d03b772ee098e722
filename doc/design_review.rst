.. ================================================================================================
.. design_review.rst -- findings of the plan's review and what covers them
.. ================================================================================================

Design review
=============

The plan of the channel was reviewed before design work by readers who had no part in it and who were
given only the requirements and the plan. Each finding below was shown with a failing case, the plan was
changed, and no limit of the specification was eased. The last column names the bench or run that now
covers the finding, or says that its part is not built yet; such a part stands in ``signoff/pending``.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - The logarithm turns 1 % of 1f and 10 % of 2f into a 3f term that four-phase sampling folds onto the
       1f with its phase reversed, so the lags at 1f and 3f add: -2.1 to -2.5 deg of phase at typical with
       the sampling at a round 90 deg.
     - Demodulator 0 samples at theta0 = (psi1 + psi3)/4 modulo 45 deg, on the 2f's zero crossings at the
       amplifier output, one alignment for every corner.
     - ``channel`` bench (row phase), which prints the alignment used and the ideal one at its corner. The
       model and its sweep of phase error over alignment are not built yet (pending ``aroquad:model``).
   * - R2
     - high
     - Transmission gates at VDD/2 are below threshold at ss_cold 1.62 V: 0.3 to 0.8 MOhm track switches whose
       mismatch skews a pair's sampling by 20 to 40 ns.
     - Signal common mode VREF ~0.5 V with nfet switches; track switch <= 20 kOhm over AOUT's swing at
       ss_cold; switch time constants counted in the skew budget.
     - ``channel`` bench (ron_kohm, the track switch's largest on-resistance over AOUT = 0.3 to 0.7 V,
       and spacing_err_ns, at every corner); ``rejection`` with mismatch. The ``bank`` deck prints more
       but no row runs it. On the extracted demodulator, ``demod_step`` (row ron of signoff/demod.toml)
       at every corner, and once at each crossing corner by ``make crossings`` (doc/crossings.rst).
   * - R3
     - high
     - The balanced trim's pair difference (2c - 63) units is odd for every code, so no code is zero: code 32
       leaves +0.47 mV on I and Q.
     - A fixed unit toggles on the 180/270 side and a dummy that never toggles sits on the 0/90 side:
       difference (2c - 64), code 32 exactly zero.
     - ``channel`` bench (offset_i_mv, offset_q_mv at code 32 without mismatch, every corner); ``trim``
       bench (offset_raw_mv at code 32, ``make trim``, outside CI).
   * - R4
     - high
     - A comparator input pair hung on one pair only slows that pair (tau 41 to 44..50 periods): unequal
       settling, -0.4 to -2 deg of phase.
     - ``cmp_mux`` connects a pair only while CMPEN is high and is open otherwise, with equal junctions on all
       four nodes; the comparator inputs are precharged to VREF.
     - ``channel`` bench (settled_pct, phase row).
   * - R5
     - high
     - Whole-channel runs of 60 periods would end inside the ~30 ms calibration, and simulating through it
       would cost hours of CPU in CI.
     - The sequencer's load input applies given codes and releases after the 1 ms start-up wait,
       skipping the search (S3 below); the full calibration on transistors is a recorded make target.
     - ``logic`` bench (tests/logic/tb_cal_sequencer.sv, row logic_bench): with load high the codes are
       ti_in and tq_in and MUTE opens N_START periods after the preset slot, with no strobe; tb_reset (row
       logic_reset) with load high and low. The channel benches still drive MUTE, the codes and the
       comparator clock themselves; the logic in co-simulation (aroquad_cosim) holds the counter only.
   * - R6
     - high
     - A 2f leak taken as (A - C)/2 keeps the logarithm's 1f x 2f product, so an ideal channel reads 39.5 to
       45 dB.
     - Three runs A (+1f +2f), B (-1f +2f) and C (-2f alone) with the modulation faded in; 1f =
       (A - B)/2, leak = ((A + B)/2 - C)/2, which holds no part odd in the 1f.
     - ``channel`` and ``rejection`` benches; tests/test_measure.py on synthetic runs with a known leak, a
       known product, a term in the 1f's square and none.
   * - R7
     - medium
     - The MUTE switch across Cf makes a unity-gain loop whose margin drops to ~20 deg with a 0.25 to 0.8
       MOhm switch.
     - Reset switch of about 5 kOhm; locked row amp_pm_mute >= 55 deg.
     - ``amp_loop`` bench (pm_mute_deg at every corner).
   * - R8
     - medium
     - A 170-period wait leaves 0.5 LSB of the first SAR move; a SAR that stops below the trip point leaves up
       to 1 LSB; comparator noise needs a majority.
     - N_settle = 256 periods through the affine one-period map, HALF shifts the search by half an LSB,
       majority of three decisions a bit.
     - ``trim`` bench (offset row; check_err_mv compares the predicted wait with one simulated period,
       run outside CI by ``make trim``); ``logic`` bench (tests/logic/tb_cal_sequencer.sv): the RTL
       against a behavioural pair (tau 41 periods, product N_settle = 256, comparator offset and seeded
       noise) over -34 to +34 LSB in both orders: code within one LSB of the nearest code with noise, equal
       to it without noise and with one decision in three inverted. ``calib`` bench (row calibration,
       every corner in CI): the same search in aroquad/sar.py through the model's settling, with the
       comparator's simulated trip points and a .noise estimate of its noise, 11456 searches a corner:
       0.672, 0.651 and 0.760 LSB at tt, ss_cold and ff_hot. The RTL is not yet run against the
       model's own choices.
   * - R9
     - medium
     - With 1 x 1 um units and VT = 0.6 V the trim spans only +-29.5 mV at typical and +-25.7 mV at ff_hot.
     - VT ~0.75 V from a temperature-flat reference, span >= +-30 mV and step <= 1.3 mV at every corner.
       Built instead: VT = VDD / 2 (divider of two equal pfet diodes and a follower, spice/bias.sp),
       as the step also moves with the MIM edge (coupling unit over Cs: 0.874 to 1.130 of tt), which
       leaves a flat VT at most ~30.9 mV at ff_hot; the supply moves against the edge at the three
       corners (doc/failures.rst).
     - ``trim_reach`` bench (the ``trim`` bench's maps at codes 32, 0 and 63: trim_step_mv,
       trim_span_mv), ``make trim-reach CORNER=...`` outside CI, schematic, no mismatch: 1.2145 mV and
       37.56 mV at tt, 1.2229 mV and 37.03 mV at ss_cold, 1.1679 mV and 35.98 mV at ff_hot (VT 0.897,
       0.808, 0.985 V). Before: 1.025 mV and 31.5 mV at tt, 0.842 mV and 25.9 mV at ff_hot (``make
       trim``). A cap corner at the other supply is not run (estimate: 1.5 mV at cap high and 1.98 V,
       29.5 mV at cap low and 1.62 V).
   * - R10
     - medium
     - An off switch leaking I into an integrating node shifts its output by I T / Cs, 0.2 mV per pA.
     - Off-leakage <= 1 pA per integrating node at 70 C; the share switch keeps a standard threshold or a
       long channel.
     - ``channel`` bench (leak_pa, the largest off-leakage into one integrating node through the share
       switch and the comparator mux, at every corner, ff_hot included). On the extracted demodulator,
       ``demod_step`` (row leak of signoff/demod.toml) at every corner, and once at each crossing corner
       by ``make crossings`` (doc/crossings.rst).

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave three more cases.
Each was checked against the design as it then stood by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - The half-step shift acted upwards: HALF could only rest or move the fixed 180/270 unit, so a search
       that keeps a bit while the comparator reads A below B ended up to 1.5 steps low (residuals of -1.5
       to -0.5 step instead of +-0.5), and the offset budget rose to about 3.1 mV. RTL, bench and model
       share the search, so they agreed with one another.
     - HALF toggles one more unit on the 180/270 side: the pair difference is (2c - 65) units during the
       search, half a step lower, and the search keeps a bit on a majority of cmp = 0, so it stops at
       -1/2 < V_A - V_B <= +1/2 step (spice/trim_dac.sp, rtl/cal_sequencer.sv, aroquad/sar.py,
       aroquad/model.py).
     - ``logic`` bench (tests/logic/tb_cal_sequencer.sv): with no noise the code equals the nearest code
       over -34 to +34 steps in both orders; tests/test_sar.py; ``trim`` bench (``make trim``, outside CI).
   * - S2
     - high
     - The search and the trim bench measured the offset with MUTE closed only. MUTE shorts Cf, so a
       clock-synchronous error at the summing node, COL or VREF (a switch's gate coupling 0.03 fF more
       than its partner's, say) reaches AOUT only after release, with the amplifier's gain of ~32, and
       can move I by a few mV that the search never sees.
     - The trim bench chooses the codes muted, as the sequencer does, then opens MUTE at the end of the
       preset slot, lets the amplifier settle for a period with the light unmodulated, and takes the
       one-period maps at the chosen codes and at code 32. offset_mv and offset_raw_mv are the released
       figures; the muted ones are printed beside them (offset_muted_mv, release_shift_mv).
     - ``trim`` bench (``make trim``, outside CI; the offset row stays pending until its ten samples
       fit CI). At tt without mismatch the release moves the pair differences by 0.13 mV (offset_mv
       0.108 released, 0.140 muted, after VT became VDD / 2). Two mismatch samples at tt (``signoff sim
       signoff/slow/trim.toml trim --corner tt --samples 2``) moved them by 0.12 and 0.95 mV, to
       1.01 and 1.35 mV released (VT from the diode). The case holds, and the margin to 3 mV is kept in these two
       samples; ten samples and the extracted bank are not run yet.
   * - S3
     - medium
     - With load high the sequencer opened MUTE at the end of the preset slot, about 2.5 us after reset,
       while the pixel and bias may take the start-up row's 1 ms; a column still moving by 20 mV would
       drive AOUT by 32 x 20 mV and could rail it, and only the pseudo-resistor would bring it back.
     - The load path applies its codes at the end of the preset slot and keeps the 1 ms wait with MUTE
       closed; only the search is skipped. Benches that start from an operating point shorten the wait
       with the parameter N_START.
     - ``logic`` bench (tests/logic/tb_cal_sequencer.sv): in load mode MUTE stays closed for N_START
       periods and done rises 4 N_START clk cycles after the preset slot ends; the previous RTL fails
       these checks (10 failures). tb_reset runs the load path with N_START = 1.

Review of the first channel as built
------------------------------------

The whole channel, its benches and documents were read again once the first transistors had landed,
with small decks at one corner where a case needed a number. Each row below names the repair and the
bench that covers it at every corner. The project's own rows that keep a case from coming back are in
signoff/aroquad.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - At ss_cold P1_k fell on the starved pfet edge of its delay cell (94 ns after the slot edge) while
       P1_k+1 rose on the nfet edge (76 ns): two track switches held AOUT together for 18 ns.
     - Non-overlap by construction (spice/nonoverlap.sp): each phase is a latch that is set only after
       every phase sharing a node with it has been low for one starved delay cell. P1E_k waits for the
       other three track phases (AOUT) and for P2_k (S, B, the trim latch); P2_k waits for P1_k and for
       the previous share (VT). A NAND of the four slots sets every latch in the preset slot.
     - ``phases`` bench, project row phase_gap (gap_ns >= 10 at every corner): the logic in
       co-simulation drives the stage into the four demodulators and both trim DACs with 40 fF on each
       phase line. Smallest gap 34.95 ns at tt, 65.14 ns at ss_cold, 21.33 ns at ff_hot and 19.36 ns at
       ff, 0 C, 1.98 V (schematic); ``make crossings``.
   * - C2
     - high
     - The pixel's lvt nfet select sat below threshold at ss_cold (Vgs 0.69 V against 0.82 V): ~480 kOhm
       into 0.9 pF, so the front end's -3 dB fell to 163 to 178 kHz at 20 nA and 27 kHz at 200 nA.
     - Transmission-gate select (lvt pfet beside the nfet, port SELB); the amplifier's load capacitor
       goes from 9 x 9 to 2 x 2 um so that the front end meets the 400 to 600 kHz budget at 20 nA with
       the estimated wire loads of C4 (AOUT 36 fF, the column 0.4 pF).
     - ``frontend`` bench at 2, 20 and 200 nA, project rows frontend_bw (400 to 600 kHz at 20 nA) and
       select_ron (<= 20 kOhm), on spice/channel_analog.sp with its wire loads: 467, 426 and 486 kHz at
       20 nA at tt, ss_cold and ff_hot; select at most 2.71, 11.17 and 1.02 kOhm (the worst light).
       In the bench's run before the wire loads (commit 54edf46) the response per % stayed within
       ~10 % from 2 to 20 nA, where the log element is 120 to 230 mV below threshold, and rose 19 to
       24 % more at 200 nA (35 mV below threshold); that spread was not read again with the loads.
       At 2 nA the front end peaks by 3 to 4 dB near 230 kHz; no row holds the pixel loop's margin
       below 20 nA. Open: at the crossings (``make crossings``) the 20 nA bandwidth spans 324.9 kHz
       (ss, 70 C, 1.62 V) to 602.5 kHz (ff, 0 C, 1.98 V), and kick_left reaches 0.230 % at the
       slow hot crossing (signoff/pending).
   * - C2b
     - medium
     - Each Cs kicks AOUT when it starts to track; at 163 kHz ~6 % of the kick was estimated left at the
       sampling instant, absent from the model. VT dips at each share.
     - The bandwidth repair of C2.
     - ``frontend`` (project row kick_left <= 0.1 %): 0.025, 0.057 and 0.0064 % left at tt, ss_cold and
       ff_hot (schematic with the wire loads). ``vt_loop``: the dip at the two largest shares (63 and 65 units) is 31.4, 24.4 and
       38.7 mV and VT is back within 1 mV after 865, 850 and 890 ns of the 2.5 us slot.
   * - C3
     - high
     - The comparator was a double tail, not the StrongARM that the specification names.
     - spice/comparator.sp: pfet input pair (W L = 270 um2 each) under standard-Vt cross-coupled
       pfets and cross nfets, clocked tail with its own reset, delayed resets on both drains and both
       outputs, two inverters a side into a NOR SR latch; hvt logic pfets, so that CLK low draws
       leakage only. benches/comparator_ramp.sp is the circuit that the comparator and calib
       benches include (through cmp_mux on 2.1 pF integrators).
     - ``comparator`` bench, project rows cmp_delay (<= 200 ns), cmp_kickback (<= 0.3 mV) and
       cmp_idle (<= 1 nA) at every corner: decision 54.1, 119.4 and 36.4 ns, kickback left after a
       strobe 0.004, 0.007 and 0.023 mV, 0.05, 0.04 and 0.27 nA at tt, ss_cold and ff_hot
       (schematic, commit 6d08220). Offset over 10 mismatch samples at tt: sigma 0.696 mV against
       the 0.5 mV budget, open (doc/failures.rst, signoff/pending). The calibration row on it
       (calib bench, commit c857b5b's circuit): 0.589, 0.593 and 0.649 LSB, comparator noise 69, 53
       and 87 uV (.noise estimate).
   * - C4
     - high
     - Wire estimates only on COL and CLK: none on AOUT, the integrating nodes, inp/inn, the phase lines,
       TX, VT, VREF; a TX load of 10 to 30 fF lowers the trim step by 5 to 15 %.
     - spice/channel_analog.sp carries an estimate on every net longer than a cell, from a floor plan
       stated beside them (0.2 fF per um of routed wire): AOUT 36 fF, each integrating node 24 fF, TX
       12 fF (I pair) and 6 fF (Q pair), phase lines 4 to 16 fF, VT 30 fF, VREF 50 fF, the pixel bias
       line 0.32 pF; the phase bus from the logic 10 fF a line (spice/channel.sp).
     - Every channel bench; trim_reach (``make trim-reach``, outside CI): trim step 1.173, 1.200 and
       1.117 mV and span 35.2, 36.3 and 33.1 mV at tt, ss_cold and ff_hot (1.215, 1.223, 1.168 mV and
       37.6, 37.0, 36.0 mV without the loads), within the 1.3 mV and 30 mV of review R9.
   * - C5
     - medium
     - The summing node's only DC path is the pseudo-resistor; with a p-well to deep n-well diode on AOUT
       an .ac deck read a wrong gain with a KCL gap at the OTA output, and the failure note blamed the
       diode.
     - The cause is the kit junction models' series resistance (900e-12 Ohm over the area), which ngspice
       can't resolve beside OUT's own conductances. The reset switch's deep n-well is tied to OUT, so
       that junction is shorted, and its junction to the substrate is in hda.sp. The note in
       doc/failures.rst is corrected.
     - amp_ac, amp_loop, pixel_loop, frontend, the channel's .ac reference and noise print
       out_imbalance_na, each held to 1 nA by a project row; 0.0001 to 0.0005 nA (amp_ac, amp_loop,
       pixel_loop) and 0.002 nA (noise, tt).
   * - V1
     - high
     - The phase row took the phase of run A's raw I and Q, with the code-32 offset in it.
     - The phase is that of (A - B) / 2 (aroquad/measure.py phase_ab_deg, with tests): offset and 2f
       leak cancel, the log's 1f x 2f product stays.
     - ``channel`` bench, row phase.
   * - V2
     - high
     - The offset row's bench was outside CI (~25 CPU-min a sample) and searched I and Q side by side,
       while the sequencer searches I with Q at 32 and then Q with I at its code.
     - benches/trim.py on the channel's analog part with the bench's slots: the sequencer's order and
       codes; one-share maps at reltol 1e-5 (32 from two starts, 0 and 63 from one) for each pair, Q's
       with I at its chosen code; a bit from the maps only where the predicted difference after the
       wait clears 4 mV (five sigma of the comparator's offset and the prediction's error), else
       three strobes of the transistor comparator in the same deck on the pair held where the wait
       leaves it; offsets released at the chosen codes and at 32.
     - Rows offset and offset_before, ten samples at tt in CI. CI run of commit 15f305d and, before
       it, ``signoff sim signoff/aroquad.toml trim --corner tt --samples 10`` (schematic), the same
       figures: offset 0.013 to 1.475 mV, offset_before 0.013 to 0.372 mV, codes 31 to 33, 6 to 8
       bits of 12 strobed; 105 CPU-min in CI, 94 alone. The residual is the comparator's offset
       rounded to a step: the bank's own offsets are smaller (sigma 0.10 mV before against 0.56 mV
       after), so calibration raises the offset of a sample whose comparator offset is larger than its
       bank's; the comparator's sigma (0.696 mV) is over its 0.5 mV budget (pending cmp_offset).
   * - V4
     - medium
     - Figure arithmetic inside command benches had no tests (the noise fold's gain, released against
       muted offset, the comparator offset's sign in the calibration model), and the calibration
       bench's trim was linear by construction.
     - The arithmetic moved into aroquad/ (measure.py: spacing, theta0, pair outputs, settled
       fraction; noise.py: the fold's helpers; calib.py: trip points from the ramp, carry levels,
       figures; sar.py: map decisions, interpolation, release shift) with known-answer tests. The
       calibration model takes each pair's levels from one-share maps at codes 0, 15, 16, 31, 32, 47,
       48 and 63 (reltol 1e-5, both pairs at the code), linear within a segment; HALF as drawn.
     - pytest (477 tests): a 1f and 50 Hz tone through the I pair in time against the fold, a skewed
       sampling instant read back in both orders, a comparator offset of +-3.3 mV moving the nulling
       code to 35.3 and 28.7, a bit off by 0.3 LSB read back at its carries. Row calibration 0.612,
       0.576 and 0.655 LSB at tt, ss_cold and ff_hot (CI run of commit 15f305d); carry steps within
       0.03 LSB of the mean step at tt (``signoff sim signoff/aroquad.toml calib --corner tt``).
   * - V5
     - medium
     - The VT follower is a feedback amplifier with no stability shown.
     - Locked row vt_pm; the follower's loop is opened at its inverting gate (bias_core VTFB).
     - ``vt_loop`` bench: 86.9, 85.7 and 87.8 deg at tt, ss_cold and ff_hot, tracking and sharing
       states, loaded by both trim DACs and the four demodulators. The noise bench still reads Cs and
       Cint from spice/demod.sp; the netlist that signoff hands it is the schematic until the bank is
       drawn.
   * - U1
     - medium
     - The start-up transient stalled at ss, 0 C, 1.98 V, so the start-up row was unmeasured there.
     - The kit's photodiode junction (series resistance 3e-12 Ohm) forward-biased to -0.29 V under 20 nA
       of light at zero supply, which ngspice can't resolve; the startup bench raises the light with the
       supply, as it does the bias current (doc/failures.rst).
     - ``startup`` at every corner and crossing: 1.82, 4.34 and 0.44 us at tt, ss_cold and ff_hot,
       2.29 us at ss, 0 C, 1.98 V.
   * - M1
     - medium
     - A step mismatch within a pair turns a change of the 2f's sampled level into I and Q until the
       integrators settle.
     - The steps are printed so that the spread enters the rejection budget.
     - ``steps`` bench (the bank's one-period maps at reltol 1e-6): step a = 0.02708, 0.02717 and
       0.02699 at tt, ss_cold and ff_hot; spread within a pair at most 0.0003, 0.031 and 0.0071 %
       without mismatch (bank deck without the amplifier). Taken again in the channel's analog part
       with MUTE closed, at tt only: a = 0.026797 to 0.026799, spread 0.0000 and 0.0006 % (``signoff
       sim signoff/aroquad.toml steps --corner tt``). With mismatch it is not run yet.
   * - V3
     - medium
     - Benches cut other files' text into decks (the bank deck into the model and calibration decks),
       so an edit for one deck changes another's figure; the bank deck fed no row.
     - Circuits that decks share are files that they include: spice/channel_analog.sp (its
       integrating nodes are ports), benches/bank_fixture.sp (bench slots and integrator start holds
       with a parameter), benches/comparator_ramp.sp. The model runs inside the channel bench; the
       model bench and benches/bank.sp went.
     - channel, steps, calib and trim benches include the fixture. spice/channel.sp leaves the
       logic's d_cosim model to the deck: the channel bench includes it and binds the run folder's
       link to the built logic, benches/power.sp binds the build under $ROOT; no deck is made from
       another file's text.
   * - V6
     - low
     - No document gave the phase row's stimulus; with the 2f in sine phase at the bench's alignment the
       row fails.
     - README section 3 states the 2f's cosine phase and the 62.9 deg alignment.
     - ``channel`` bench, row phase.
