.. ---------------------------------------------------------------------------
.. design_review.rst  Review cases of the restap plan and their status
.. ---------------------------------------------------------------------------

=====================
restap design review
=====================

1. Scope
========

The cases below were found by reading the plan of restap, before any circuit
existed. Each names the failure, its severity, the fix that the circuit now
carries, the row or run that shows it, and its state. A row named here is a
row of ``signoff/restap.toml``. Its figure comes from the schematic, and the
README's results table gives the run. Open items are also listed in
``signoff/pending``.

2. Plan review
==============

The table lists the fourteen cases of the first plan review.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Row or run
     - State
   * - DR-1
     - A PMOS-input op-amp of 200 um^2 gave about 1.1 mV of offset sigma,
       which the core gain of 11 made larger than the trim span could hold.
     - serious
     - Banba core in which the trim scales VBG. nfet_01v8_lvt input pair of
       320 um^2 with a strong-inversion mirror load.
     - ``dr1_opamp_offset`` (30 samples), ``dr1_opamp_gain``,
       ``dr1_vbg_untrimmed`` (10 samples, three corners),
       ``vref_trim_mismatch``.
     - Met on the schematic. ``trim_yield`` waits for the model.
   * - DR-2
     - Trimming the PTAT resistor tilted the temperature curve by half the
       error it corrected.
     - serious
     - Trim segments in Rout, which scale VBG and leave its slope alone.
       Trim units as wide as a Rout step, so both share one temperature
       coefficient.
     - ``dr2_drift_codes`` (codes 0 and 63 within 5 ppm/C at tt),
       ``drift``, ``drift_mismatch``.
     - Met on the schematic at tt. In ``signoff sim`` runs over the three
       corners, 1.62 and 1.98 V and -40 and 125 C the two codes differ by
       2.8 ppm/C or less, with M3's drain regulated and the trim switches
       doubled in width.
   * - DR-3
     - Trim switches at the emitter end lacked gate drive at ss and -40 C,
       so codes went non-monotonic.
     - serious
     - Six binary segments at the VSS end of Rout, below 0.15 V. Each switch
       is scaled to its segment, so its on-resistance is the same share of
       every bit.
     - ``dr3_trim_step_min`` and ``dr3_trim_step_max``, all 64 codes at
       ss_cold, -40 and 125 C. Planted fault ``trim_bit5_gate``, drawn in
       the layout script.
     - Met on the extracted core and the fault caught in the CI run of
       1c343b2.
   * - DR-4
     - A ground-referenced second stage put VDD ripple on the mirror's
       source-gate voltage (16 to 25 dB).
     - serious
     - PMOS common-source second stage from VDD, so the op-amp output
       follows VDD. M1 and M2 have passive cascodes, and a two-stage
       amplifier holds M3's drain at M1's, so the mirror outputs share one
       VSD.
     - ``psrr`` at every corner, ``dr4_psrr_vbg`` (46 dB).
     - Met on the schematic.
   * - DR-5
     - A buffer gm of 1.0 mS recovered from the DAC load too slowly at
       ss_cold.
     - serious
     - Input pair sized for 1.2 mS or more at every corner.
     - ``dr5_buffer_gm``, ``load_settle`` at every corner.
     - Met on the schematic.
   * - DR-6
     - The buffer's gate capacitance coupled the load dip into VBG and left
       it about 1 mV off at 70 ns.
     - serious
     - 5 pF on VBG. VBG's source resistance was halved, so a trim step
       settles within the half clock period before each decision.
     - ``load_settle``, ``dr6_decision_settle`` (each decision within
       0.23 mV of VREF just before the next trial).
     - Met on the schematic.
   * - DR-7
     - A pass that clips at code 0 or 63 biases the average.
     - serious
     - Span of about plus and minus 62 mV in 63 steps of 1.97 mV. Comparator
       offset budget of 0.75 mV sigma (3 mV at 4 sigma).
     - ``cmp_offset_mismatch``, ``vref_trim_mismatch``, the logic bench.
     - Comparator and trim met on the schematic. The logic bench with
       targets near each end is not built yet.
   * - DR-8
     - A dead comparator, floating pad, dead swap or out-of-range target
       ends with a plausible code.
     - serious
     - TRIM_FAIL rises when either pass ends at 0 or 63 or the passes differ
       by more than 4.
     - ``dr8_floating_pad`` (transistor trim run with PAD_TRIM behind
       1 Tohm), the logic bench.
     - Floating pad met. The logic bench cases are not built yet.
   * - DR-9
     - The pnp's zero-TC voltage lies near 1.237 V, outside the trim span of
       a classic core.
     - serious
     - Banba core, in which Rout sets the level apart from the zero point.
     - ``core_block`` prints VBG at 27 C and ``dr9_core_drift`` at mid code.
     - Met on the schematic.
   * - DR-10
     - The average DAC current through a tap's source resistance moves the
       tap.
     - minor
     - Divider of 32 uA with 9.4 kohm at VREF2, and the largest load per tap
       stated.
     - ``dr10_tap_average`` (``taps_switched`` bench: a 24.6 fF unit
       reset to VSS and switched onto every tap in every conversion at
       1 MS/s), ``taps_loaded``.
     - Met on the schematic, 0.26 mV at ss_cold on VREF2 (10.5 kohm). The
       bench prints each tap's source resistance and largest average load.
   * - DR-11
     - The sign-off run fits its time only if the trim rows share runs.
     - minor
     - One trim run a corner and sample serves every trim row, with the
       drift sweep in the same ngspice session.
     - CI time in the README.
     - Built.
   * - DR-12
     - A tap unit of 80 um^2 left the VREF/2 tap at 3.4 sigma.
     - minor
     - Tap units of 5.73 um by 19.5 um (112 um^2).
     - ``taps``, 30 samples at each corner.
     - Met on the schematic.
   * - DR-13
     - The core's curvature is about 4.3 mV.
     - minor
     - Curvature budget of 4.5 mV.
     - ``drift_stretch``, printed.
     - Printed.
   * - DR-14
     - The Banba core has a second degenerate state with the pnps dark and
       current only in R4.
     - serious
     - Start-up senses VBG (section 3, case R2-1).
     - ``dr14_startup_forced`` (both forced states and a 1 ms ramp, op-amp
       offset at plus and minus 4 sigma, -40 and 125 C), ``startup``.
     - Met on the schematic.

3. Second review
================

Two further cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Row or run
     - State
   * - R2-1
     - A start-up that releases when node A passes 0.35 V lets go before the
       pnps conduct at -40 C. With an adverse op-amp offset the core then
       falls back to the state in which current flows only in R4. No
       threshold on node A serves both -40 and 125 C.
     - serious
     - The start-up senses VBG with a long-channel inverter that trips
       between 0.74 and 0.97 V, above the false state and below 1.2 V. While
       active it kicks current into node A, so the op-amp sees A above B
       whatever the sign of its offset. The kick fades over a few
       microseconds after the trip, so the core settles without falling
       back below it.
     - ``dr14_startup_forced`` with 2.8 mV (4 sigma) forced each way at -40
       and 125 C, ``startup`` at every corner.
     - Met on the schematic.
   * - R2-2
     - The taps were judged only at DC, although each drives the capacitor
       DAC. A discharged 0.5 pF on a 37.5 kohm tap was still 14 mV low after
       70 ns.
     - serious
     - Divider current raised to 32 uA (9.4 kohm at VREF2) with no tap
       decoupling. The transient bench switches a discharged 0.5 pF onto each
       tap and finds the largest load that recovers within 1 mV in 70 ns.
     - ``taps_loaded`` (``taps_dynamic`` bench).
     - Met on the schematic. The largest loads are in the README.

4. Range review
===============

The cases below were found by running the landed netlists at each corner with
the other supply or temperature end of the specification's range. The figures
of the failing cases come from ``signoff sim`` runs on commit 160d78d, and
the mends and their figures are in the range document (sections 2 and 4).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Row or run
     - State
   * - R3-1
     - PSRR at VREF of 24.3 dB at ff, 125 C and 1.62 V (27.7 dB at ss), and
       25.6 dB at VBG. M3 had 0.42 V across it against 0.73 V on M1 and M2,
       and the buffer's output cascode ran in triode.
     - serious
     - Cascodes on M1 and M2 and a two-stage amplifier that holds M3's drain
       at M1's. Buffer with cascoded bias sinks, longer sources and
       cascodes, and its cascode gate from a copy of XM5.
     - ``psrr_range``, ``dr4_psrr_vbg_range``, ``line_regulation``.
     - Met on the extracted core in the CI run of 1c343b2, with
       ``line_regulation`` at 0.26 mV at worst.
   * - R3-2
     - Load recovery of 68.4 and 65.2 ns at 125 C and 1.62 V, from the gm
       that falls with temperature.
     - serious
     - Buffer tail of 240 uA and an input pair of 64 um.
     - ``load_settle_range``.
     - Met in the CI run of 1c343b2.
   * - R3-3
     - Core loop phase margin of 46.8 degrees at ff, 125 C, 1.62 V.
     - minor
     - Op-amp tail and sink scaled down together, a nulling resistor
       of 16 units and a Miller capacitor of 4.0 pF.
     - ``pm_core_range``, and the ``core_loop_lc`` bench as a second method
       (range document, section 3).
     - Met in the CI run of 1c343b2: 58.5 degrees at worst.
   * - R3-4
     - Drift at code 0 and code 63 apart by 8 to 25 ppm/C at the crossings,
       while the row judged tt only.
     - serious
     - The regulation of R3-1 and trim switches twice as wide.
     - ``dr2_drift_codes`` at every corner.
     - Met in the CI run of 1c343b2.
   * - R3-5
     - The largest distance of VREF from 1.200 V over -40 to 125 C was 2.2
       to 8.56 mV over the CI runs, 21 of 33 over 4 mV, although the
       specification's headline is 4 mV.
     - serious
     - Error budget worked out, tester target raised to centre the
       curvature, trim switches that no longer tilt the slope, and the
       cause of the slope spread found by simulation (range document,
       section 4).
     - ``headline`` and ``headline_mismatch``, ``make mismatch``.
     - Not met. Both rows stand in ``signoff/pending`` with their best
       figures after three recorded attempts.
   * - R3-6
     - ``make test`` failed on a machine without pytest, which only
       ``.ci/run`` installed.
     - minor
     - The ``unit`` target installs pytest where it is missing.
     - ``make unit`` on this machine, which had no pytest.
     - Fixed.

5. Headline review
==================

The built macro met every binding row, but VREF held 4 mV over -40 to 125 C
for about half of the mismatch samples. Review runs of resized copies of the
core found the cause in the spread of VREF's slope, and a reading of the plan
for the matching and curvature work found the cases below. H-3 to H-6 and
H-8 belong to the curvature correction and the search's half LSB, and each
names the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Row or run
     - State
   * - H-1
     - R1 of four 0.35 x 6 um units drew about 0.85 %, a PTAT error that the
       Rout trim can't remove (12.0 ppm/C of slope sigma).
     - serious
     - R1 of 26 units of 1.41 x 30 um (13 in series, twice in parallel), in
       one interdigitated row with R4A and R4B.
     - ``make decompose`` (range document, section 6), ``slope_sigma``.
     - R1's share is 1.3 ppm/C. ``slope_sigma`` stays open (H-2).
   * - H-2
     - The mirror's M1 to M2 ratio, R4A and R4B and the single Q1 added
       9.6, 7.7 and 7.9 ppm/C.
     - serious
     - Mirror at 80/20, R4 of 45 units of 1.41 x 30 um a side, a pnp ratio
       of 26 with three Q1 units on a diagonal of the 9 x 9 centroid, inside
       a ring of 40 dummies.
     - ``make decompose``, ``slope_sigma``.
     - 16.9 to 5.9 ppm/C at the slope bench; ``slope_sigma`` read
       8.08 ppm/C against 4 ppm/C after three recorded attempts (range
       document, section 6), and 15.4 ppm/C with the curvature correction
       in the CI run of b293431 (section 7.4 there); it stands in
       ``signoff/pending``.
   * - H-3
     - The curve's half span takes 2.65 of the 4 mV, and the tester's offset
       that centres it is a fudge that a user must know.
     - serious
     - Curvature correction in the core.
     - Project row on core drift, locked headline rows.
     - Met in the CI run of b293431: ``curv_core_drift`` 2.36 to 6.50 ppm/C
       on the extracted core and ``headline`` 1.56 mV at worst without
       mismatch (3.37 mV before); the tester forces 1.2000 V (range
       document, sections 7.3 and 7.8).
   * - H-4
     - A half-LSB segment in circuit only during the search stops it early.
     - serious
     - Segment shorted during the search, gated from the registered state.
     - VREF after the search centred on PAD_TRIM within 0.3 mV.
     - Met in the CI run of b293431: ``h4_vref_centre`` 1.19999 V, the mean
       of 30 samples at tt with PAD_TRIM at 1.2000 V, and ``h4_half_step``
       0.493 to 0.495 LSB. The logic bench sweeps the comparator's offset
       through both signs.
   * - H-5
     - VT ln(T/T0) is mostly a slope, so a curvature trim step tilts VREF
       and moves its level by many LSB.
     - serious
     - Small steps, linear part cancelled, CURV valid during the search.
     - Rows on drift at CURV 0 against 3 and untrimmed VBG at every code.
     - Met in the CI run of b293431: ``h5_drift_curv`` 0.10 to 1.19 ppm/C,
       ``curv_reach_low`` and ``curv_reach_high`` 49 mV or more, and
       ``curv_monotonic`` 10.45 mV at worst. Q3 at 2.5 mirror units keeps
       the slope still while R5 steps by 25 % (range document, section
       7.2).
   * - H-6
     - The correction's own pnp and resistor pair add their own spread.
     - serious
     - As many units as Q1 in the same centroid, pair interdigitated with R4.
     - ``slope_sigma`` with the correction in.
     - Open. ``make decompose`` gives Q3, M7 and R5 1.7 ppm/C together
       (range document, section 7.4), but the pair weights the op-amp's
       offset seven times more, and ``slope_sigma`` reads 15.4 ppm/C in the
       CI run of b293431; it stands in ``signoff/pending``.
   * - H-7
     - The larger mirror loads PG and the larger ratio raises the loop's
       transimpedance, costing phase margin and start-up time.
     - serious
     - A Miller capacitor of 6 pF, the start-up's bias kick at l=6 (l=7
       before the curvature correction), and the code and trim-gate lines
       drawn away from the op-amp and regulation amplifier nodes (design
       failures, sections 8.1, 8.3 and 9.9).
     - ``pm_core_range``, ``startup_range``, ``dr14_startup_forced`` at the
       twelve crossings on the extracted core.
     - Met in the CI run of b293431: 52.0 degrees, 17.8 us and 1.173 V at
       worst.
   * - H-8
     - Eight transistor samples a corner give a covariance of rank 7 at
       most, so a 99.7 % headline yield is not shown by the yield run.
     - serious
     - Enough samples for the terms drawn, rank checked.
     - ``headline_yield``, ``make mismatch``.
     - The yield run draws nine terms from 20 samples a corner and checks a
       covariance rank of 9, which it has at each corner. ``headline_yield``
       reads 97.85 to 99.0 % in the CI run of b293431 against 99.7 % and stands
       in ``signoff/pending`` after three recorded attempts (range document,
       section 7.7); ``make mismatch`` read 12 of 150 samples over 4 mV (range document, section
       7.9).
   * - H-9
     - ``dr6_decision_settle`` was judged at tt only and read 0.31 mV at
       ss_cold.
     - minor
     - The row runs at every corner. The code lines no longer kick the
       core's high-impedance nodes, and VBG carries 3 pF.
     - ``dr6_decision_settle`` at the three corners.
     - Met in the CI run of b293431: 0.20 mV at worst.
   * - H-10
     - The README opened by claiming the 4 mV headline that the run missed.
     - minor
     - The README states the measured headline with its run.
     - Read at review.
     - Fixed.

6. Mirror and low-range review
==============================

A reading of the plan for the mirror's degeneration and the sub-1 V output
range found the cases below. R4-3, R4-4 and R4-6 belong to the degeneration
and name their runs. R4-1, R4-2, R4-5 and R4-7 to R4-9 belong to the low
range, which is not built (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 24 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Row or run
     - State
   * - R4-3
     - A drop of 0.2 to 0.3 V does not fit the M3 stack at 1.62 V and 125 C,
       and a cascode bias referred to VDD would leave M1 with negative VSD.
     - serious
     - Two core units (55 mV) under each mirror device. PC fixes the drop
       and M1's VSD together, so the drop comes out of M1's VSD (1.1 to 1.2
       times its VDsat at 1.62 V). Q1 at eight units.
     - ``m3_headroom_range`` and ``m3c_headroom_range`` (``stability``
       bench, twelve crossings, at the code that trims VBG nearest
       1.200 V), ``line_regulation``.
     - Met in the CI run of 40dd9fa: M3A and M3B 1.120 at worst (ff_hot,
       -40 C, 1.62 V), M3AC and M3BC 1.047 (ff_hot, 125 C, 1.62 V),
       ``line_regulation`` 0.469 mV.
   * - R4-4
     - With only M1 to M3B degenerated, PG moves down by the drop and M5 and
       M6 carry three to four times their current.
     - serious
     - M5 and M6 take the mirror's two units, M4 keeps RS4 at 8 poly units
       (about 2 uA), and M7A and M7B share 1.15 units at 2.5 mirror currents.
     - ``idd`` at tt; ``opamp_bias`` and ``buffer_bias`` at every corner.
     - Met in the CI run of 40dd9fa: ``idd`` 353.4 uA at tt, ``opamp_bias``
       1.74 to 2.34 uA and ``buffer_bias`` 3.63 to 4.32 uA over the corners.
   * - R4-6
     - The source resistors' own mismatch takes back about half of the
       degeneration's gain.
     - minor
     - Budgeted in the decomposition; Q1 at eight units next.
     - ``make decompose`` (range document, section 8.4).
     - ``make decompose`` on 0544b6d: the pair's own part 2.91 ppm/C and its
       resistors' 2.27 ppm/C, about 3.7 ppm/C together against 6.88 ppm/C
       before, and Q1 4.14 ppm/C against 7.46 ppm/C.
