.. ---------------------------------------------------------------------------
.. range.rst  restap over its supply and temperature range
.. ---------------------------------------------------------------------------

==========================================
restap over its supply and temperature range
==========================================

1. Range rows
=============

The specification holds restap over 1.62 to 1.98 V at any temperature from
-40 to 125 C, while its three corners (tt at 1.8 V and 27 C, ss_cold at
1.62 V and -40 C, ff_hot at 1.98 V and 125 C) reach only two of the four
supply and temperature pairs each. The project rows below run their bench at
every corner with both supply ends and both temperature ends, which is twelve
runs a row. Their limits are the specification's, or the plan review's for the
DR rows.

.. list-table::
   :header-rows: 1
   :widths: 24 30 14

   * - Row
     - Figure
     - Limit
   * - ``psrr_range``
     - PSRR at VREF, 1 kHz
     - 40 dB
   * - ``load_settle_range``
     - VREF within 1 mV after a discharged 0.5 pF
     - 70 ns
   * - ``startup_range``
     - VREF within 1 % after a 10 us ramp
     - 20 us
   * - ``pm_buffer_range``, ``pm_core_range``
     - Phase margin of the buffer loop and of the core loop
     - 45 deg
   * - ``dr4_psrr_vbg_range``
     - PSRR at VBG, 1 kHz
     - 46 dB
   * - ``dr14_startup_forced``
     - Lowest VBG over the last 10 us of forced starts
     - 1.1 V
   * - ``dr2_drift_codes``
     - Drift at code 0 against code 63, every corner
     - 5 ppm/C
   * - ``line_regulation``
     - VREF from 1.62 to 1.98 V at -40, 27 and 125 C
     - 0.5 mV

The line-regulation limit is a share of the error budget of section 4, not a
row of the specification. The design aimed at 46 dB of PSRR, 60 ns of load
recovery and 55 degrees in both loops at the worst crossing, so that the rows
keep a margin. The figures of the finished macro are in the README, from its
CI run.

2. Findings and mends
=====================

Runs of ``signoff sim`` on commit 160d78d at each corner with the other
supply and temperature end found the cases below. The design failures
document gives each cause and fix in full (sections 1.10 to 1.13, 3.7 and
4.2 to 4.5).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Case
     - Before (160d78d)
     - After (CI, 1c343b2)
     - Mend
   * - PSRR at VREF, ff_hot, 125 C, 1.62 V
     - 24.3 dB
     - 55.9 dB
     - Cascodes on M1 and M2, and M3's drain held at M1's by a two-stage
       amplifier, so every mirror output sees the same VSD. Cascoded bias
       sinks and longer devices in the buffer.
   * - PSRR at VBG, same crossing
     - 25.6 dB
     - 60.0 dB
     - As above.
   * - Load recovery, ss_cold, 125 C, 1.62 V
     - 65.2 ns
     - 44.9 ns
     - Buffer tail from 200 to 240 uA and an input pair of 64 um.
   * - Core loop phase margin, worst crossing
     - 46.8 deg
     - 58.5 deg
     - Op-amp tail and sink scaled down together, and a Miller capacitor of
       4.0 pF (section 3).
   * - Drift at code 0 against code 63
     - 19.5 ppm/C
     - 2.76 ppm/C
     - The regulation above, and trim switches twice as wide.
   * - Line regulation, ff_hot, 125 C
     - 6.26 mV
     - 0.26 mV
     - The regulation above.
   * - Forced start, extracted core, -40 C, 1.98 V
     - 0.67 V
     - 1.205 V
     - Start-up kick fading into 1 pF.

The "after" figures come from the CI run of 1c343b2 on the extracted core,
at every corner and crossing. The line regulation is read with the supply
moving slowly in a transient (design failures, section 6.5).

3. Core loop phase margin by two methods
========================================

The ``stability`` bench breaks the core loop between the op-amp output and
the mirror gates and combines a voltage and a current injection at the
break, which takes the loading of both sides into account. The
``core_loop_lc`` bench closes the loop at DC through a 1 MH inductor and
injects through a 1 F capacitor, so the operating point is the closed
loop's, and reads the loop gain as the ratio of the returned to the injected
voltage. The inductor and capacitor exist only in the bench.

The table gives both figures from ``signoff sim`` runs of the two benches on
commit 59e2f2b, on the schematic and on the extracted core, with the 4.0 pF
Miller capacitor.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 17

   * - Case
     - ``stability``, schematic
     - ``core_loop_lc``, schematic
     - ``stability``, extracted
     - ``core_loop_lc``, extracted
   * - tt, 1.8 V, 27 C
     - 69.8 deg at 258 kHz
     - 78.8 deg at 260 kHz
     - 68.1 deg at 252 kHz
     - 77.4 deg at 254 kHz
   * - ff_hot, 125 C, 1.62 V (worst)
     - 60.1 deg at 228 kHz
     - 69.9 deg at 231 kHz
     - 58.5 deg at 221 kHz
     - 68.5 deg at 224 kHz

The two methods agree on the crossover within 2 %. The LC figure is 9 to 10
degrees higher because the break leaves the op-amp output without the
mirror-gate load above a few hertz. With 12 pF added on the op-amp output
the LC figure came within 1 degree of the injection figure (57.5 against
56.5 degrees at ff_hot, 125 C, 1.62 V, on commit 50381f3, with 3.6 pF). The
injection figure is the one that the rows judge.

With the earlier 3.6 pF the extracted core kept 54.9 degrees at the worst
crossing (CI run of 41589e0), 0.1 degree short of the 55 degrees aimed at.
4.0 pF gives 58.5 degrees there; start-up at ss_cold then takes 14.8 us
against 14.4 us, and every forced start still holds VBG at 1.205 V or more
(``signoff sim`` runs of ``startup`` and ``startup_forced`` with the same
change, before commit 59e2f2b).

4. Headline error
=================

4.1 Budget
----------

The headline figure is the largest distance of VREF from 1.200 V over -40 to
125 C with the code that the search found at 27 C (row ``headline`` at each
corner and ``headline_mismatch`` over ten samples a corner, 4 mV). The trim
bench measures it from the same temperature sweep as the drift. Its terms,
from ``signoff sim`` runs of the trim bench at tt on commit 785f957, are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Size
     - Source
   * - Code rounding after the two passes
     - up to 1.15 mV
     - half an LSB of 2.29 mV
   * - Curvature of the typical core
     - 5.3 mV span
     - typical curve, peak near 50 C, 4.9 mV lower at -40 C
   * - Slope spread over mismatch
     - half-span 2.0 to 4.1 mV
     - ten samples at tt
   * - Supply, 1.62 to 1.98 V
     - 0.26 mV or less
     - ``line_regulation``
   * - Comparator residual and settling
     - 0.3 mV
     - ``cmp_offset``, ``dr6_decision_settle``

The curvature alone needs 2.65 mV of the 4 mV when it is centred on
1.200 V, and the code rounding leaves 1.15 mV, so a typical part meets the
headline only where its rounding falls the right way, and a part whose slope
is a sigma off does not. Op-amp offset shifts VBG by Rout/R1 times its value
but leaves the slope alone, and the spread of the slope comes mostly from
the resistors and pnps with some share from the core mirror (design
failures, section 2.4). A finer trim and a curvature correction, both named
as later work by the specification, are what would close it.

4.2 Attempts
------------

Three attempts were recorded, each measured by the trim bench at tt with ten
mismatch samples (``signoff sim signoff/restap.toml trim --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - State
     - Typical
     - Worst of 10
     - Outcome
   * - First cut (160d78d)
     - 5.19 mV
     - 7.01 mV
     - Curve 5.2 mV below 1.200 V at 125 C.
   * - 1. Trim switches that no longer tilt the slope, with the range mends
       (ca35ec9)
     - 5.70 mV
     - 7.43 mV
     - Drift at code 0 against 63 down from 19.5 to 2.8 ppm/C, but the curve
       now peaks near 50 C and falls 4.9 mV by -40 C.
   * - 2. Tester target 1.0 mV above 1.2011 V, which centres the curvature
       (785f957)
     - 3.68 mV
     - 5.68 mV
     - Typical met. A 1.5 mV shift gave 5.45 mV but put a sample at 1.2034 V
       at 27 C, too near the 1.204 V limit.
   * - 3. Core op-amp offset as the cause of the slope spread (b555656)
     - not changed
     - not changed
     - Forcing each group's mismatch to zero in a copy of the core bench
       showed that the op-amp moves the slope by 2.6 ppm/C rms against a
       spread of 20.9 ppm/C, so larger op-amp devices were not drawn.

The ``headline_mismatch`` row stays in ``signoff/pending`` with its best
figure over ten samples at tt, 5.68 mV. On the extracted core the CI run of
1c343b2 reads 3.74 mV at tt, 3.63 mV at ss_cold and 4.07 mV at ff_hot, and
5.34 mV at worst over its 30 samples (8 over 4 mV). The extraction's device
order decides which random draw each device gets, so a change of the drawn
core gives CI another set of samples: the CI run of 41589e0 read 7.21 mV
with 15 of 30 over. The 150 samples of section 5 show the spread better.

5. Mismatch run
===============

``make mismatch`` runs the trim bench at every corner with 50 mismatch
samples of seed 2027, apart from CI's seeds. The whole run, the nominal and
50 samples at each of tt, ss_cold and ff_hot on the extracted core, was made
on commit 0bce9d5 (with the 3.6 pF Miller capacitor; the 4.0 pF of 59e2f2b
moves no DC figure) in 40 minutes on six workers. Its worst figures over the
50 samples of each corner are below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - VREF after the search, 27 C
     - 1.2002 to 1.2027 V
     - 1.2002 to 1.2025 V
     - 1.2004 to 1.2027 V
     - 1.196 to 1.204 V
   * - Outside the stretch band of 1.198 to 1.202 V
     - 5 of 50
     - 12 of 50
     - 11 of 50
     - none (stretch)
   * - Box-method drift
     - 61.9 ppm/C
     - 66.6 ppm/C
     - 58.2 ppm/C
     - 100 ppm/C
   * - Headline error
     - 7.82 mV, 27 of 50 over 4 mV
     - 9.89 mV, 29 of 50 over 4 mV
     - 7.61 mV, 25 of 50 over 4 mV
     - 4 mV
   * - Median headline error
     - 4.22 mV
     - 4.42 mV
     - 4.16 mV
     -
   * - TRIM_FAIL
     - low in every run
     - low in every run
     - low in every run
     -

The locked rows VREF after the search and drift hold in all 150 samples. The
headline error is over 4 mV in 81 of 150 samples, as section 4 expects from
the slope spread, and the stretch band of VREF after the search is missed in
28. The settling of VREF at the trim decisions, judged at tt only by
``dr6_decision_settle`` (0.08 mV there), read 0.31 mV at the ss_cold nominal
run of this record against the row's 0.23 mV.
