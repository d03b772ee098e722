.. ================================================================================================
.. sequencer.rst -- interface and timing of the calibration sequencer (rtl/cal_sequencer.sv)
.. ================================================================================================

Calibration sequencer
=====================

The sequencer trims the I and Q demodulator pairs at power-up. clk is the 400 kHz slot clock (one
modulation period is four clk cycles); everything changes at a rising clk edge, and rst_n asserts
asynchronously. aroquad_logic (rtl/aroquad_logic.sv) puts it beside the phase counter as the top of the
OpenROAD flow. The co-simulation top (rtl/aroquad_cosim.sv) still holds the counter only, and the
channel benches drive MUTE, the codes and the comparator clock themselves.

.. list-table::
   :header-rows: 1
   :widths: 10 6 40 30

   * - port
     - dir
     - meaning
     - in reset
   * - cmp
     - in
     - comparator output, 1 when INP > INN, that is the A member (V0 or V90) above the B member (V180 or
       V270); read at the clk edge that ends each strobe
     - unread
   * - load
     - in
     - 1: apply ti_in and tq_in at the second clk edge after release, keep the 1 ms wait with mute
       closed, skip the search; read at that edge only
     - unread
   * - ti_in, tq_in
     - in
     - codes applied with load high; read at that edge only
     - unread
   * - mute
     - out
     - 1: the amplifier's reset switch is closed; falls with done
     - 1
   * - half
     - out
     - 1 during the search: one more B-side trim unit toggles, V_A - V_B falls half a step
     - 0
   * - selq
     - out
     - 0: I pair, 1: Q pair; changes only after the mux has been open for a clk cycle
     - 0
   * - cmpen
     - out
     - 1: the mux connects the selected pair; 7 clk cycles a bit
     - 0
   * - cmp_clk
     - out
     - comparator strobe, high one clk cycle (2.5 us), three a bit, inside cmpen
     - 0
   * - ti, tq
     - out
     - trim codes, 32 is zero; a larger code raises the A member against the B member by one step
       (two trim units, ~1 mV) a code
     - 32
   * - done
     - out
     - 1: codes final, mute open; holds until the next reset
     - 0

Timing from the release of rst_n (product parameters N_START = 100 and N_SETTLE = 256 periods):

================================ ===================================================================
edge after release               action
================================ ===================================================================
1                                arm only (a release seen at two edges is absorbed)
2 (end of the preset slot)       the 1 ms wait starts, mute closed; load = 1: ti = ti_in, tq = tq_in
2 + 400 (1 ms)                   load = 1: mute falls, done rises (the end of the load path);
                                 else half rises; I pair, trial bit 5
per bit, 1031 cycles             1024 cycles (256 periods) of settling; cmpen for 7 cycles: connect,
                                 strobe, gap, strobe, gap, strobe, gap; the bit is decided and the
                                 next trial set as cmpen falls
after six bits of I              one cycle with the mux open, then selq = 1 and Q's trial bit 5
after six bits of Q              half falls and selq = 0; one cycle later mute falls and done rises
12777 (31.94 ms)                 done
================================ ===================================================================

The search runs on the code c: a trial bit is set, and a majority of cmp = 0 (A not above B with half a
step taken off by HALF) keeps it. This stops at -1/2 < V_A - V_B <= +1/2 step, the nearest code.

Tests (``signoff sim signoff/aroquad.toml logic --corner tt``, benches/logic.sh, 19 s):
tests/logic/tb_cal_sequencer.sv runs the product parameters against a behavioural pair (tau 41
periods, comparator offset and seeded noise of 0.2 LSB), offsets -34 to +34 LSB in both orders, the load
path, the order of the outputs, and a reset in the middle of a strobe; tests/logic/tb_reset.sv checks
for unknown outputs with N_START = N_SETTLE = 1 period, so that its run covers the whole search and
the end of the load path's wait.

tests/logic/tb_sar_cases.sv holds the sequencer to the choices of aroquad/sar.py (class Search, the
search that the transistor trim bench runs) for the same decisions. benches/logic.sh first writes a
case file into its run folder with ``python3 -m aroquad.sar_cases`` (aroquad/sar_cases.py): 448
cases, each a sequence of 36 comparator decisions (six bits of three strobes for I, then for Q) with
the trials and the codes that Search takes for them. 256 cases come from comparators that read 'A
above B' at every trial above a trip code: every I trip code 0 .. 63 with a Q trip code I ^ m for m =
63, 1, 21 and 42, so that every code is chosen by both pairs and every unequal (I, Q) also comes as
(Q, I). 192 repeat the trips of m = 63 with one strobe of every bit reading the other way, at each of
the three positions; over the trip codes the lone strobe reads 'above' and 'not above' at every
position, which covers all eight inputs of the majority. A trip comparator is a pair seen with HALF:
'above' at every trial above 37 is a pair whose null lies in [36.5, 37.5), and the search gives 37.
The bench runs each case as a calibration from reset (N_SETTLE = N_START = 1 period: a wait of zero
would wrap the sequencer's counter, which loads 4 N - 1 cycles) and feeds the case's decisions in order,
one a strobe, 190 ns after cmp_clk rises, cmp unknown before. It counts a failure for a code after done
that differs from the file's (printed with the case's line, its decisions and both codes), a trial or
the other pair's code at a connection that differs (32 for Q during the I search, I's chosen code
during Q), a strobe of the wrong pair, other than three strobes a connection or 36 a case, and an
unknown output. A case file that is missing, not named or off its format in any line (each parsed line
is written back and compared) counts as a failure and no case runs; one short of that cover counts a
failure for each gap.
Run on the branch's RTL: 448 cases, 0 failures. The planted fault sequencer_majority_or
(tests/faults/sequencer_majority_or.patch: one & of the majority typed as |) gives 1916 failures in
this bench (128 cases) and 39 in tb_cal_sequencer's runs with one decision in three inverted.
tests/test_sar_cases.py checks the generator by hand (a trip at 37 gives trials 32 48 40 36 38 37
and code 37, with and without a lone dissent), its cover, and the bench on a missing, empty and
garbled file.
