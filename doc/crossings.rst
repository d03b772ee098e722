.. ------------------------------------------------------------------------------------------------
.. crossings.rst -- short benches at the crossing corners
.. ------------------------------------------------------------------------------------------------

Crossing corners
================

This record is written by ``make crossings`` (doc/crossings.sh, doc/crossings.py), run on 2026-12-23 at
commit c857b5b. Each block's short bench ran once at each crossing, outside CI. The channel's
benches simulate the schematic (first-cut transistors, estimated wire loads) and ``demod_step``
simulates the extracted demodulator (layout/demod.mag). Each figure, and whether it met the row's
limit, is copied as ``signoff sim`` printed it; none of it is a sign-off.
The whole run took 192.1 CPU-min.

1. Crossings
------------

signoff's ``--at`` sets supply and temperature only, so the passive crossings are corners named
in signoff/slow (aroquad_crossings.toml, demod_crossings.toml). The crossings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 7 7 30

   * - crossing
     - process
     - res, cap
     - vdd (V)
     - temp (C)
     - run
   * - ``slow_hot_low``
     - ss
     - high, high
     - 1.62
     - 70.0
     - ``--corner ss_cold`` of signoff/aroquad.toml
   * - ``slow_hot_high``
     - ss
     - high, high
     - 1.98
     - 70.0
     - ``--corner ss_cold`` of signoff/aroquad.toml
   * - ``slow_cold_high``
     - ss
     - high, high
     - 1.98
     - 0.0
     - ``--corner ss_cold`` of signoff/aroquad.toml
   * - ``fast_cold``
     - ff
     - low, low
     - 1.98
     - 0.0
     - ``--corner ff_hot`` of signoff/aroquad.toml
   * - ``fast_hot_low``
     - ff
     - low, low
     - 1.62
     - 70.0
     - ``--corner ff_hot`` of signoff/aroquad.toml
   * - ``slow_rc_low``
     - ss
     - low, low
     - 1.62
     - 0.0
     - ``--corner ss_rc_low`` of signoff/slow/aroquad_crossings.toml
   * - ``fast_rc_high``
     - ff
     - high, high
     - 1.98
     - 70.0
     - ``--corner ff_rc_high`` of signoff/slow/aroquad_crossings.toml

2. Channel rows, schematic
--------------------------

The rows of signoff/aroquad.toml that the short benches serve are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 10 10 10 10 10

   * - row
     - limit
     - ``slow_hot_low``
     - ``slow_hot_high``
     - ``slow_cold_high``
     - ``fast_cold``
     - ``fast_hot_low``
     - ``slow_rc_low``
     - ``fast_rc_high``
   * - ``amp_gain``
     - at least 27, at most 34 dB
     - 29.4438 dB, met on the schematic
     - 29.4978 dB, met on the schematic
     - 29.5754 dB, met on the schematic
     - 29.4982 dB, met on the schematic
     - 29.3285 dB, met on the schematic
     - 29.4094 dB, met on the schematic
     - 29.4912 dB, met on the schematic
   * - ``amp_pm``
     - at least 55 deg
     - 90.15033 deg, met on the schematic
     - 89.57462 deg, met on the schematic
     - 90.9576 deg, met on the schematic
     - 90.99015 deg, met on the schematic
     - 90.97792 deg, met on the schematic
     - 90.87081 deg, met on the schematic
     - 91.0183 deg, met on the schematic
   * - ``amp_pm_mute``
     - at least 55 deg
     - 74.3687 deg, met on the schematic
     - 74.6129 deg, met on the schematic
     - 74.8481 deg, met on the schematic
     - 73.2935 deg, met on the schematic
     - 74.1738 deg, met on the schematic
     - 72.1682 deg, met on the schematic
     - 75.8833 deg, met on the schematic
   * - ``pixel_pm``
     - at least 55 deg
     - 82.74688 deg, met on the schematic
     - 81.79037 deg, met on the schematic
     - 81.76663 deg, met on the schematic
     - 78.0685 deg, met on the schematic
     - 78.4759 deg, met on the schematic
     - 76.9925 deg, met on the schematic
     - 83.618 deg, met on the schematic
   * - ``vt_pm``
     - at least 55 deg
     - 86.2328 deg, met on the schematic
     - 87.3311 deg, met on the schematic
     - 87.0908 deg, met on the schematic
     - 87.3497 deg, met on the schematic
     - 87.0416 deg, met on the schematic
     - 84.9663 deg, met on the schematic
     - 88.4329 deg, met on the schematic
   * - ``noise``
     - at most 0.12 %
     - 0.04642 %, met on the schematic
     - 0.04666 %, met on the schematic
     - 0.05182 %, met on the schematic
     - 0.05774 %, met on the schematic
     - 0.05254 %, met on the schematic
     - 0.05582 %, met on the schematic
     - 0.04843 %, met on the schematic
   * - ``noise_stretch``
     - at most 0.08 %
     - 0.04642 %, met on the schematic
     - 0.04666 %, met on the schematic
     - 0.05182 %, met on the schematic
     - 0.05774 %, met on the schematic
     - 0.05254 %, met on the schematic
     - 0.05582 %, met on the schematic
     - 0.04843 %, met on the schematic
   * - ``power``
     - at most 60 uW
     - 20.71591 uW, met on the schematic
     - 26.39799 uW, met on the schematic
     - 25.58478 uW, met on the schematic
     - 25.72697 uW, met on the schematic
     - 21.70838 uW, met on the schematic
     - 19.94133 uW, met on the schematic
     - 29.04256 uW, met on the schematic
   * - ``startup``
     - at most 1000 us
     - 4.057689 us, met on the schematic
     - 2.061554 us, met on the schematic
     - 2.874346 us, met on the schematic
     - 0.731642 us, met on the schematic
     - 1.917391 us, met on the schematic
     - 3.769492 us, met on the schematic
     - 0.5661232 us, met on the schematic
   * - ``cmp_delay``
     - at most 200 ns
     - 94.2 ns, met on the schematic
     - 57.1 ns, met on the schematic
     - 51.74 ns, met on the schematic
     - 32.82 ns, met on the schematic
     - 58.47 ns, met on the schematic
     - 104.65 ns, met on the schematic
     - 43.8 ns, met on the schematic
   * - ``cmp_kickback``
     - at most 0.3 mV
     - not measured (section 5)
     - 0.022 mV, met on the schematic
     - 0.022926 mV, met on the schematic
     - 0.013892 mV, met on the schematic
     - 0.010043 mV, met on the schematic
     - not measured (section 5)
     - 0.010928 mV, met on the schematic
   * - ``cmp_idle``
     - at most 1 nA
     - 0.0950355 nA, met on the schematic
     - 0.121766 nA, met on the schematic
     - 0.0640382 nA, met on the schematic
     - 0.0726921 nA, met on the schematic
     - 0.189811 nA, met on the schematic
     - 0.0381175 nA, met on the schematic
     - 0.267755 nA, met on the schematic
   * - ``phase_gap``
     - at least 10 ns
     - 61.8 ns, met on the schematic
     - 35.225 ns, met on the schematic
     - 32.07 ns, met on the schematic
     - 19.36 ns, met on the schematic
     - 38.26 ns, met on the schematic
     - 52.23 ns, met on the schematic
     - 26.03 ns, met on the schematic
   * - ``amp_ac_balance``
     - at most 1 nA
     - 0.000591638 nA, met on the schematic
     - 0.0001676152 nA, met on the schematic
     - 0.0003059226 nA, met on the schematic
     - 0.05663864 nA, met on the schematic
     - 0.0004020684 nA, met on the schematic
     - 0.0004203916 nA, met on the schematic
     - 0.0004504857 nA, met on the schematic
   * - ``amp_loop_balance``
     - at most 1 nA
     - 0.000591652 nA, met on the schematic
     - 0.0001676094 nA, met on the schematic
     - 0.0003059285 nA, met on the schematic
     - 0.05663847 nA, met on the schematic
     - 0.0004020714 nA, met on the schematic
     - 0.0004203825 nA, met on the schematic
     - 0.0004504922 nA, met on the schematic
   * - ``pixel_loop_balance``
     - at most 1 nA
     - 0.0005916452 nA, met on the schematic
     - 0.0001675963 nA, met on the schematic
     - 0.0003059297 nA, met on the schematic
     - 0.05663672 nA, met on the schematic
     - 0.0004020512 nA, met on the schematic
     - 0.0004203638 nA, met on the schematic
     - 0.0004504921 nA, met on the schematic
   * - ``frontend_balance``
     - at most 1 nA
     - 0.006233 nA, met on the schematic
     - 0.005487 nA, met on the schematic
     - 0.001874 nA, met on the schematic
     - 0.001631 nA, met on the schematic
     - 0.006586 nA, met on the schematic
     - 0.002586 nA, met on the schematic
     - 0.005747 nA, met on the schematic
   * - ``noise_balance``
     - at most 1 nA
     - 0.00623 nA, met on the schematic
     - 0.00549 nA, met on the schematic
     - 0.00187 nA, met on the schematic
     - 0.00163 nA, met on the schematic
     - 0.00659 nA, met on the schematic
     - 0.00259 nA, met on the schematic
     - 0.00575 nA, met on the schematic
   * - ``frontend_bw``
     - at least 400, at most 600 kHz
     - 324.88 kHz, missed on the schematic
     - 338.2 kHz, missed on the schematic
     - 452.31 kHz, met on the schematic
     - 602.53 kHz, missed on the schematic
     - 465.56 kHz, met on the schematic
     - 553.69 kHz, met on the schematic
     - 373.93 kHz, missed on the schematic
   * - ``select_ron``
     - at most 20 kOhm
     - 8.069 kOhm, met on the schematic
     - 2.027 kOhm, met on the schematic
     - 2.743 kOhm, met on the schematic
     - 1.031 kOhm, met on the schematic
     - 2.415 kOhm, met on the schematic
     - 11.173 kOhm, met on the schematic
     - 1.021 kOhm, met on the schematic
   * - ``kick_left``
     - at most 0.1 %
     - 0.2302 %, missed on the schematic
     - 0.1775 %, missed on the schematic
     - 0.0365 %, met on the schematic
     - 0.0002 %, met on the schematic
     - 0.0109 %, met on the schematic
     - 0.0021 %, met on the schematic
     - 0.1152 %, missed on the schematic

3. Demodulator rows, extracted
------------------------------

The rows of signoff/demod.toml are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 10 10 10 10 10 10

   * - row
     - limit
     - ``slow_hot_low``
     - ``slow_hot_high``
     - ``slow_cold_high``
     - ``fast_cold``
     - ``fast_hot_low``
     - ``slow_rc_low``
     - ``fast_rc_high``
   * - ``ron``
     - at most 20 kOhm
     - 1.96772 kOhm, met
     - 0.445498 kOhm, met
     - 0.38515 kOhm, met
     - 0.269398 kOhm, met
     - 1.03622 kOhm, met
     - 2.47555 kOhm, met
     - 0.331186 kOhm, met
   * - ``leak``
     - at most 1 pA
     - 0.0716485 pA, met
     - 0.0716485 pA, met
     - 0.000516568 pA, met
     - 0.000516568 pA, met
     - 0.0717097 pA, met
     - 0.000516568 pA, met
     - 0.0717097 pA, met
   * - ``step``
     - no limit
     - 2.838922 %, measured
     - 2.833905 %, measured
     - 2.843811 %, measured
     - 2.862211 %, measured
     - 2.870705 %, measured
     - 2.893486 %, measured
     - 2.805993 %, measured
   * - ``pedestal``
     - no limit
     - 16.00966 mV, measured
     - 17.01303 mV, measured
     - 16.73359 mV, measured
     - 23.93501 mV, measured
     - 24.41095 mV, measured
     - 22.70265 mV, measured
     - 17.59071 mV, measured

4. Figures with no row
----------------------

The benches print more figures than their rows judge. Those of the comparator (no mismatch) and
the bias are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 5 10 10 10 10 10 10 10

   * - figure
     - unit
     - ``slow_hot_low``
     - ``slow_hot_high``
     - ``slow_cold_high``
     - ``fast_cold``
     - ``fast_hot_low``
     - ``slow_rc_low``
     - ``fast_rc_high``
   * - ``comparator.offset_mv``
     - mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``comparator.hysteresis_mv``
     - mV
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``startup.vref_v``
     - V
     - 0.48201
     - 0.48322
     - 0.52462
     - 0.483
     - 0.44011
     - 0.52338
     - 0.44131
   * - ``startup.vt_v``
     - V
     - 0.80777
     - 0.98582
     - 0.98636
     - 0.98569
     - 0.80665
     - 0.8083
     - 0.98461
   * - ``vt_loop.dip_mv``
     - mV
     - 25.163
     - 32.761
     - 30.651
     - 35.07
     - 32.803
     - 25.504
     - 34.236
   * - ``vt_loop.recover_ns``
     - ns
     - 997.51
     - 1087
     - 910.61
     - 737.25
     - 838.04
     - 680.26
     - 1084.5
   * - ``frontend.upper_3db_khz_2n``
     - kHz
     - 234.65
     - 236.41
     - 330.41
     - 415.68
     - 311.48
     - 360.81
     - 284.71
   * - ``frontend.upper_3db_khz_200n``
     - kHz
     - 270.35
     - 280
     - 374.18
     - 490.11
     - 378.41
     - 444.04
     - 316.17
   * - ``frontend.resp_mv_per_pct_20n``
     - mV
     - 11.804
     - 11.877
     - 9.9997
     - 9.9366
     - 11.848
     - 9.9351
     - 11.904

5. Misses
---------

The following rows were missed or not measured at a crossing; doc/failures.rst holds their notes.

.. list-table::
   :header-rows: 1
   :widths: 14 14 40

   * - crossing
     - row
     - printed
   * - ``slow_hot_low``
     - ``cmp_kickback``
     - not measured: kickback_mv is 0.006511 against at most 0.3 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["kickback_mv"]
   * - ``slow_hot_low``
     - ``frontend_bw``
     - 324.88 kHz, missed on the schematic
   * - ``slow_hot_low``
     - ``kick_left``
     - 0.2302 %, missed on the schematic
   * - ``slow_hot_high``
     - ``frontend_bw``
     - 338.2 kHz, missed on the schematic
   * - ``slow_hot_high``
     - ``kick_left``
     - 0.1775 %, missed on the schematic
   * - ``fast_cold``
     - ``frontend_bw``
     - 602.53 kHz, missed on the schematic
   * - ``slow_rc_low``
     - ``cmp_kickback``
     - not measured: kickback_mv is 0.00611 against at most 0.3 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["kickback_mv"]
   * - ``fast_rc_high``
     - ``frontend_bw``
     - 373.93 kHz, missed on the schematic
   * - ``fast_rc_high``
     - ``kick_left``
     - 0.1152 %, missed on the schematic
