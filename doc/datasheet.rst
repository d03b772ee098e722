.. ================================================================================================
.. datasheet.rst -- aroquad column lock-in channel, datasheet
.. ================================================================================================

aroquad column lock-in channel
==============================

1. Description
--------------

aroquad is one column channel of a modulated-light camera on sky130A. A logarithmic photodiode pixel
drives a capacitive-feedback amplifier (Cin / Cf = 32, 29.5 dB at 100 kHz at tt), whose output
AOUT is sampled by four bottom-plate switched-capacitor demodulators, one in each quarter of the
modulation period. Each demodulator shares its sample into a passive integrator once a period, so that the pair differences
I = V0 - V180 and Q = V90 - V270 hold the in-phase and quadrature 1f parts of the light. Every even
harmonic has the same value in both samples of a pair and cancels, which rejects the 2f of a
modulation through a reflectance curve. Two 6-bit capacitive trim DACs, a comparator mux and a
StrongARM comparator let the calibration sequencer null each pair's offset at power-up. A
SystemVerilog phase counter divides the 400 kHz clock into the four slots, and an interlocked
non-overlap stage turns them into the bank's twelve switch phases.

Every figure below is from the schematic (first-cut transistors, junction areas, estimated wire
loads) unless it says otherwise, and names its run. The CI run is that of commit 082127b (``.ci/run``
on a clean clone, SIGNOFF PASS for signoff/aroquad.toml and signoff/demod.toml), whose rows the
README's section 3 lists in full. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high), ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

2. Pins
-------

The pins of the channel top (spice/channel.sp) are given in the following table. The integrating
nodes V0, V90, V180 and V270 are ports of channel_analog (spice/channel_analog.sp) and reach the
outside only through the comparator mux. The benches read them directly.

============== ====== ===========================================================================
pin            dir    function
============== ====== ===========================================================================
PD             in     photodiode cathode (the kit's n-well junction, 343 um2, anode on VSS)
CLK_IN         in     slot clock, 400 kHz (four slots a modulation period), through clkbuf
RST_N          in     phase counter reset, low active; the slot after release is the preset slot
IBIAS          in     bias current, 1 uA into the pin (reference diode nfet to VSS)
MUTE           in     1: the amplifier's reset switch across Cf is closed (power-up, calibration)
SELQ           in     comparator mux: 0 the I pair (V0, V180), 1 the Q pair (V90, V270)
CMPEN          in     1: the mux connects the selected pair to the comparator, else open
CMPCLK         in     comparator strobe; the comparator draws leakage only while it is low
HALF           in     1: one more unit toggles on the B side, V_A - V_B falls half a step
TI5 .. TI0     in     I pair trim code, binary, 32 is zero
TQ5 .. TQ0     in     Q pair trim code, binary, 32 is zero
CMPOUT         out    comparator decision, 1 when the A member (V0 or V90) is above the B member
VDD, VSS       supply 1.8 V nominal, ground
============== ====== ===========================================================================

In the product the calibration sequencer (rtl/cal_sequencer.sv, doc/sequencer.rst) drives MUTE,
SELQ, CMPEN, CMPCLK, HALF and both codes from CMPOUT; aroquad_logic (rtl/aroquad_logic.sv) holds it
beside the phase counter.

3. Operating conditions
-----------------------

The channel is specified and simulated under the conditions in the following table.

============================== ================================================================
quantity                       value
============================== ================================================================
supply VDD                     1.62 to 1.98 V
temperature                    0 to 70 C
bias current IBIAS             1 uA
clock CLK_IN                   400 kHz, one modulation period of 10 us is four slots of 2.5 us
photocurrent                   20 nA mean; the front-end bench also runs 2 to 200 nA
modulation                     1 % at 1f = 100 kHz with 10 % at 2f, 2f in cosine phase
============================== ================================================================

The light's phase against the clock that the channel rows assume is given with the results in the
README's section 3.

4. Electrical characteristics
-----------------------------

The following table gives the channel's main characteristics with their limits. A limit without a
note is a row of signoff/aroquad.toml: the specification's, or the project's own from the
architecture's budgets (the -3 dB frequency, the comparator's time and kickback, the dead time).
Where one figure is given for ten mismatch samples, they are at tt.

=============================================== ===================== ======================== ============
characteristic                                  limit                 tt / ss_cold / ff_hot    source
=============================================== ===================== ======================== ============
front-end response at 1f, 20 nA                                       11.91 / 9.98 / 10.73     (1)
                                                                      mV per %
front-end -3 dB frequency, 20 nA                400 to 600 kHz        466.7 / 425.9 / 485.9    CI, frontend
                                                                      kHz
amplifier gain at 100 kHz                       27 to 34 dB           29.50 / 29.53 / 29.39 dB CI, amp_ac
1f vector after 60 periods, 1 % at 20 nA                              16.84 / 15.61 / 18.61 mV CI, channel
2f rejection, no mismatch                       >= 40 dB              79.47 / 74.94 / 80.72 dB CI, channel
2f rejection, 10 mismatch samples               >= 40 dB              56.77 to 69.35 dB        CI, rejection
1f phase against the .ac of the front end       <= 3 deg              0.155 / 0.008 / 0.054    CI, channel
                                                                      deg
offset after the sequencer's search, 10 samples <= 3 mV               0.013 to 1.475 mV        CI, trim
noise-equivalent modulation, 620 Hz (estimate)  <= 0.12 %             0.0525 / 0.0511 / 0.0528 CI, noise
                                                                      %
trim step                                       <= 1.3 mV (2)         1.173 / 1.200 / 1.117 mV (3)
trim span                                       >= +-30 mV (2)        35.2 / 36.3 / 33.1 mV    (3)
calibration error (model)                       <= 1 LSB              0.612 / 0.576 / 0.655    CI, calib
                                                                      LSB
comparator decision time                        <= 200 ns             54.1 / 119.4 / 36.4 ns   CI, comparator
comparator kickback onto the integrators        <= 0.3 mV             0.004 / 0.007 / 0.023 mV CI, comparator
comparator offset sigma, 10 samples             <= 0.5 mV (2)         0.696 mV, not met        (4)
smallest dead time between phases on one node   >= 10 ns              34.95 / 65.14 / 21.33 ns CI, phases
power, normal operation, bias included          <= 60 uW              23.07 uW (tt)            CI, power
start-up from a 10 us supply ramp               <= 1000 us            1.79 / 3.92 / 0.28 us    CI, startup
=============================================== ===================== ======================== ============

(1) ``make curves`` at commit 7acc373 with doc/plot_ac.py mended (the curves bench, .ac of pixel
and amplifier with the bank loading AOUT, 20 points a decade); the curve is in section 6.
(2) A budget of the architecture (design review R9 for the trim), not a row of the specification.
(3) ``make trim-reach`` at each corner, outside CI, no mismatch, with the estimated wire loads
(design review C4).
(4) ``make cmp-offset``, outside CI, commit 6d08220; it stands in signoff/pending.

5. Timing
---------

The clock's rising edge starts each slot. In slot k demodulator k tracks AOUT and demodulator k + 2
(modulo 4) shares its sample into its integrator. The following table gives the phases of one
demodulator.

======== ===================================================================================
phase    timing
======== ===================================================================================
P1E_k    bottom-plate switch; high in slot k, falls two gates after the slot's end: the
         sampling instant
P1_k     track switch and the trim node's reset; rises with P1E_k, falls one lead cell after it
P2_k     share switch and the trim DAC's toggle; high in slot k + 2
======== ===================================================================================

A phase rises only after every phase that shares a node with it has been low for one delay cell
(spice/nonoverlap.sp), which sets the dead times of section 4. After RST_N is released the preset
slot sets all twelve phases, so that all four demodulators track AOUT and the integrators start
equal. The calibration sequencer waits 1 ms with MUTE closed, then searches I and then Q, six bits
each with 256 periods of settling and a majority of three strobes a bit: 31.94 ms from the release
to the release of MUTE (tests/logic/tb_cal_sequencer.sv). With load high it applies given codes
after the same 1 ms.

6. Typical characteristics
--------------------------

The front end's response per % of modulation at 20 nA, and its phase, are shown below at the three
corners (run (1) of section 4, schematic). The lines mark 1f, 2f and 3f.

.. image:: img/front_end_ac.png
   :width: 80 %

The response at 2f and 3f matters to the channel's figures. The 2f cancels within each pair, and
the logarithm's 3f term is folded onto the 1f by the four-phase sampling (design review R1).

7. Trim
-------

Each trim DAC holds 65 units of a 1 x 1 um MIM on each of its pair's coupling nodes. Bit i is 2^i
units on both sides. The A side toggles its set bits, and the B side toggles its cleared bits and one
fixed unit, so that V_A - V_B moves by (2c - 64) units and code 32 is exactly zero. HALF toggles one
more unit on B during the search, so that the search ends within half a step of the null. A toggle
runs from 0 to VT = VDD / 2 during the member's share and back at its track, every period, because a
one-off charge on Cint would decay with the integrator's time constant of ~37 periods. The steps at
the major carries (codes 16, 32 and 48) were 0.952 to 1.060 of the mean step at the three corners
in the calib bench of the whole run of commit e909fea (doc/failures.rst, section Run time), whose
circuits are those of 15f305d.

8. Layout
---------

One demodulator is drawn, extracted and judged on its own by signoff/demod.toml (doc/layout.rst):
57.3 x 37.8 um, 2167.4 um2. The other three demodulators, both trim DACs and the comparator mux are
not drawn yet, and every channel figure above is from the schematic.

.. image:: img/demod_layout.png
   :width: 70 %

9. Open items
-------------

signoff/pending lists every row not yet met and every part not yet built, among them the bank's
layout, the comparator's offset sigma and the front end's bandwidth at the hot crossings of supply
and temperature (doc/crossings.rst).
