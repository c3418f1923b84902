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
bench measures it from the same temperature sweep as the drift. Its terms on
the resized core, from the CI run of 028fa49, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Term
     - Size
     - Source
   * - Code rounding after the two passes
     - up to 0.9 mV
     - half an LSB of 1.8 mV
   * - Curvature of the core
     - 4.7 to 5.0 mV span
     - nominal runs at the three corners, peak near 40 C
   * - Slope spread over mismatch
     - 0.95 mV a sigma at 125 C
     - ``slope_sigma``, 8.1 ppm/C
   * - Supply, 1.62 to 1.98 V
     - 0.27 mV or less
     - ``line_regulation``
   * - Comparator residual and settling
     - 0.2 mV
     - ``cmp_offset``, ``dr6_decision_settle``

The tester's target of 1.2028 V centres the curve, which peaks near 40 C,
so its half span and the rounding take 3.4 mV of the 4 mV. The corners
without mismatch read 2.63 to 3.37 mV, and a sample whose slope lies a sigma
off reads over 4 mV. Op-amp offset shifts VBG but leaves the slope alone,
and the spread of the slope comes from the PTAT current (section 6). The
curvature correction and the search's half LSB inside the macro are the
next changes of the design.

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

These attempts were made on the former core. After the resize of section 6
the row reads 4.79 mV at worst in the CI run of 028fa49, with 6 of 30 samples
over 4 mV, and stays in ``signoff/pending``. The figures below are the former
core's: the ``headline_mismatch`` row's best figure over ten samples at tt was
5.68 mV. On the extracted core the CI run of
1c343b2 reads 3.74 mV at tt, 3.63 mV at ss_cold and 4.07 mV at ff_hot, and
5.34 mV at worst over its 30 samples (8 over 4 mV). The extraction's device
order decides which random draw each device gets, so a change of the drawn
core gives CI another set of samples: the CI run of 41589e0 read 7.21 mV
with 15 of 30 over. The 150 samples of section 5 show the spread better.

5. Mismatch run
===============

5.1 Resized core
----------------

``make mismatch`` runs the trim bench at every corner with 50 mismatch
samples of seed 2027, apart from CI's seeds. The whole run on the resized,
extracted core was made on commit 028fa49 in about 30 minutes on eight
workers. Its figures over the 50 samples of each corner are below.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - VREF after the search, 27 C
     - 1.2012 to 1.2035 V
     - 1.2013 to 1.2036 V
     - 1.2012 to 1.2035 V
     - 1.196 to 1.204 V
   * - Outside the stretch band of 1.198 to 1.202 V
     - 35 of 50
     - 36 of 50
     - 30 of 50
     - none (stretch)
   * - Box-method drift
     - 32.3 ppm/C
     - 33.4 ppm/C
     - 32.5 ppm/C
     - 100 ppm/C
   * - Slope after the search, sigma
     - 6.16 ppm/C
     - 7.31 ppm/C
     - 5.43 ppm/C
     - 4 ppm/C (tt)
   * - Headline error
     - 4.64 mV, 2 of 50 over 4 mV
     - 5.11 mV, 4 of 50 over 4 mV
     - 3.95 mV, 0 of 50 over 4 mV
     - 4 mV
   * - Median headline error
     - 3.04 mV
     - 3.12 mV
     - 3.17 mV
     -
   * - Mean plus 3 sigma of the headline error
     - 4.56 mV
     - 4.82 mV
     - 4.45 mV
     - 4 mV
   * - TRIM_FAIL
     - low in every run
     - low in every run
     - low in every run
     -

VREF after the search and the drift hold in all 150 samples, and TRIM_FAIL
stays low. The headline error is over 4 mV in 6 of 150 samples (81 of 150 on
the former core), 5.11 mV at worst at ss_cold, and the mean plus 3 sigma of
each corner lies between 4.45 and 4.82 mV, so the headline is not shown at
3 sigma. The slope's sigma over 50 samples is 5.4 to 7.3 ppm/C, in line with
the 8.08 ppm/C of the CI's 30 samples at tt. The yield run of the CI run of
028fa49 puts 91.6 % (tt), 85.0 % (ss_cold) and 93.0 % (ff_hot) of its 2,000
model instances within 4 mV, from eight transistor samples a corner.

5.2 Former core
---------------

The same run on the former core, the nominal and 50 samples at each of tt,
ss_cold and ff_hot on the extracted core, was made on commit 0bce9d5 (with
the 3.6 pF Miller capacitor; the 4.0 pF of 59e2f2b moves no DC figure) in 40
minutes on six workers. Its worst figures over the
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

6. Slope spread by matching
===========================

6.1 Decomposition
-----------------

The trim scales VREF, so an error that is flat in temperature leaves no
slope after the search, and only errors of the PTAT current (R1 against R4,
the M1 to M2 ratio, the pnps' saturation currents and the temperature
exponent that the kit draws with them) tilt it. The ``slope`` bench reads
VREF from -40 to 125 C at mid code, and its end-to-end slope against VREF's
own level at 27 C is the slope after the search, less the small drift
difference between codes (``dr2_drift_codes``). ``make decompose`` runs it
on the schematic over 30 samples of seed 1 at tt, once with every draw and
once for each device group with that group's draw removed (mult = 1e6 on its
kit devices in a copy of the netlists, which the kit's resistor, pnp and MOS
subcircuits apply to the mismatch terms alone). A group's own part is the
sigma of the difference between the two runs, sample by sample.

The table gives the groups whose own part was 0.5 ppm/C or more before the
resize (the core as landed, commit a2d57db) and after it. The "after" run was
made on the resized netlist before its last changes, which move no DC figure
of the slope: R4 as 40 units of 1.41 x 33.8 um a side where the committed
core has 45 of 1.41 x 30 um, Rout without its quad, and the 4 pF Miller
capacitor. It was not repeated on the committed core. The start-up, the
trim, the buffer's input pair, its sources and its other devices took under
0.2 ppm/C in both.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Before
     - After
   * - Every draw
     - 16.9 ppm/C
     - 5.9 ppm/C
   * - R1
     - 12.0 ppm/C
     - 1.3 ppm/C
   * - M1 and M2
     - 9.6 ppm/C
     - 5.3 ppm/C
   * - Q1
     - 7.9 ppm/C
     - 3.2 ppm/C
   * - R4A and R4B
     - 7.7 ppm/C
     - 1.1 ppm/C
   * - M3A and M3B
     - 5.1 ppm/C
     - 3.2 ppm/C
   * - Op-amp and its bias
     - 2.9 ppm/C
     - 1.7 ppm/C
   * - Q2
     - 2.3 ppm/C
     - 0.8 ppm/C
   * - Rout, regulation amplifier, cascodes and their bias
     - 0.5 to 0.7 ppm/C each
     - 0.4 to 0.6 ppm/C each

The resize was made on what the first run showed. R1, R4A and R4B moved to
one row of 1.41 x 30 um units, each of which draws a fifth of the spread of
a 0.35 x 6 um unit for its 20 times the area, with R1 as 13 units in series
twice in parallel. The pnp ratio went from 8 to 26 with three Q1 units, which
divides the pnps' and the mirror's PTAT errors by ln 26 / ln 8 = 1.57 and Q1's
own draw by the square root of 3, in an 11 x 11 array whose outer ring is
dummies. M1 to M3B went from 48/12 to 80/20, the longest channel that the
kit's lvt pfet model bins.

6.2 Attempts
------------

The row ``slope_sigma`` takes the end-to-end slope that the trim bench
prints from its own sweep, after the search, over 30 samples at tt on the
extracted core, against 4 ppm/C. Three attempts were recorded.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Attempt
     - Slope sigma
     - Outcome
   * - 1. Resize of section 6.1 (commit 418af37, drawn and extracted)
     - 5.9 ppm/C at the slope bench (seed 1, schematic), 6.5 ppm/C at the
       slope bench with the CI's seeds on the extracted core, 8.08 ppm/C
       by the row in the CI run of 028fa49
     - Adopted. The mirror (5.3 ppm/C for M1 and M2, 3.2 for M3A and M3B)
       and Q1 (3.2 ppm/C) are left.
   * - 2. Mirror on the standard-threshold pfet_01v8, whose threshold draws
       5.9 mV um against 10.9 mV um, same size (schematic, seed 1)
     - 6.4 ppm/C
     - Not adopted. The mirror's own parts fell only to 4.3 and 2.0 ppm/C,
       and the standard pfet needs about 1.3 V of VSG at ss, -40 C, which
       leaves PG 0.3 V above VSS at 1.62 V.
   * - 3. Mirror at twice the area with W/L kept at 4 (113/28)
     - not simulated
     - The kit's lvt pfet model has no bin for L = 28 um. In strong
       inversion the mirror's current error falls with L alone, because a
       wider device raises gm/I as much as it cuts the threshold spread, so
       80/20 is the limit of a single device. A stack of two 80/20 devices
       as one of L = 40 would halve the error but put four times the gate
       load on PG, where 6400 um^2 already needed the Miller capacitor raised
       from 4 to 6 pF (design failures, section 8.3).

The row stays in ``signoff/pending`` with its figure. Closing it would take a
mirror whose ratio does not enter the PTAT current, for example a core whose
branch currents are set by matched resistors, or a chopped mirror.

7. Curvature correction
=======================

7.1 Circuit
-----------

The curvature correction, its 2-bit trim and the search's half LSB are
built: the netlists, the core redrawn in Magic (220,146 um^2, DRC and LVS
clean), the search with its 7-bit result, the real-number model with the
correction, and the rows and benches. A first ``.ci/run`` of them ended
SIGNOFF FAIL (section 7.6), and the fixes of design failures, sections 9.7,
9.9 and 9.10, followed before the run of section 7.8. The core adds a current of
the T ln T shape to its branch current: a third pnp, Q3, runs at a
temperature-flat current from the mirror, and the difference between its
VEB and node A's drives a current through a matched resistor pair into
nodes A and B. The devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Device
     - Size and reason
   * - Q3
     - Three pnp units (emitter E3), as many as Q1, on the other diagonal of
       the same centroid. Q2 falls from 78 to 75 units, so the inner 9 x 9
       array keeps its size.
   * - M7A, M7B, M7C
     - Two lvt pfets of 100/20, gates on PG7, and a 240/1 cascode on PC. At
       2.5 mirror units Q3 runs at the current density at which the slope of
       VREF does not move with the correction's weight (section 7.2). The
       cascode runs at M1C's current density, so M7 keeps M1's VSD.
   * - RF7
     - 14 units of 0.35 x 6 um from PG to PG7, about 3 us with M7's gate.
   * - R5A, R5B
     - Seven 1.41 x 30 um units each, from nodes A and B to NJ, in the core's
       interdigitated row.
   * - Curvature trim
     - Bit 1 (two thirds of a unit) and bit 0 (a third) from NJ to E3, each
       shorted by a transmission gate (nfet_01v8_lvt 200/0.15 and
       pfet_01v8_lvt 400/0.35) when its CURV bit is set.
   * - R1, R4
     - 11 units twice in parallel and 41 units a side (13 and 45 before),
       15 % lower, because the correction takes about 0.5 uA from each branch.
       R4/R1 also takes back the slope of about -140 ppm/C that the
       correction's level brings.
   * - Rout and the trim
     - Rout is 41 pairs and a quad of 0.35 x 6 um units. A trim unit is four
       2.85 x 13.3 um legs, so the LSB is about 3.1 mV and the reach near plus
       and minus 100 mV (section 7.5).
   * - Half-LSB segment
     - Two trim units in parallel between TOP and bit 0, bypassed by two
       128 um switches while the search runs and whenever the result's half
       bit is clear.

7.2 Weight and current density
------------------------------

The correction adds VT ln(T/T0) scaled by R4/R5, and over -40 to 125 C that
term is mostly a slope. Its linear part vanishes only when Q3 runs at about
e times Q1's current density. The runs below found that point by the width
of M7 (one device at L = 20 um, R5 as one resistor of the given length, R1
and R4 at 13 and 45 units, ``slope`` bench at tt on the schematic). Where the
slope does not move with R5, a step of the curvature code changes the bow
and the level but not the slope.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - M7 width
     - Slope, R5 l = 240 um
     - Slope, R5 l = 300 um
     - Change a 25 % step of R5
   * - 100 um
     - +64.8 ppm/C
     - +42.6 ppm/C
     - -22 ppm/C
   * - 160 um
     - -64.7 ppm/C
     - -73.2 ppm/C
     - -8.5 ppm/C
   * - 200 um
     - -139.7 ppm/C
     - -139.9 ppm/C
     - 0 ppm/C
   * - 240 um
     - -191.2 ppm/C
     - -184.2 ppm/C
     - +7 ppm/C

7.3 Curvature codes at the three corners
----------------------------------------

VREF from -40 to 125 C at code 32 is given below for each CURV code, from
the ``slope`` bench on the schematic (``signoff sim ...
slope --at curv=0,1,2,3 --schematic``). The span is the largest less
the smallest VREF, and the bow is the largest distance from the chord between
-40 and 125 C, positive where the curve lies above it. Without the
correction the span was 4.7 mV at tt.

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Corner
     - VREF at 27 C, CURV 0 / 1 / 2 / 3
     - Span
     - Bow
   * - tt
     - 1.2119 / 1.2006 / 1.1877 / 1.1731 V
     - 0.67 / 0.32 / 0.34 / 0.70 mV
     - +0.51 / +0.28 / -0.25 / -0.57 mV
   * - ss_cold
     - 1.1876 / 1.1766 / 1.1640 / 1.1497 V
     - 0.57 / 0.64 / 0.84 / 1.22 mV
     - +0.54 / +0.28 / -0.34 / -0.77 mV
   * - ff_hot
     - 1.2393 / 1.2277 / 1.2145 / 1.1994 V
     - 0.86 / 0.42 / 0.43 / 0.78 mV
     - +0.40 / +0.13 / -0.31 / -0.66 mV

``make plots`` on commit 9fcdadf ran the same bench on the extracted core,
each temperature from a supply-ramp transient, and read the same levels
within 0.1 mV and the same spans and bows within 0.02 mV (datasheet, section
6.4). Code 1 keeps the span within 0.64 mV at every corner and is the
production code. Each code step moves the bow by 0.2
to 0.6 mV, the end-to-end slope by at most 2.9 ppm/C and the level by 11 to
15 mV, which the search absorbs because CURV is static during it.

7.4 Slope spread with the correction
------------------------------------

``make decompose`` on the schematic (30 samples of seed
1, slope bench at tt) gave the table below, with the trim unit at 9.4 um
legs, which does not act on the slope.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Sigma without it
     - Its own part
   * - every draw
     - 15.74 ppm/C
     -
   * - op-amp
     - 10.12 ppm/C
     - 9.53 ppm/C
   * - Q1
     - 13.88 ppm/C
     - 7.46 ppm/C
   * - M1 and M2
     - 12.69 ppm/C
     - 6.88 ppm/C
   * - M3A and M3B
     - 16.34 ppm/C
     - 3.25 ppm/C
   * - Q3
     - 15.42 ppm/C
     - 1.72 ppm/C
   * - R4A and R4B
     - 15.82 ppm/C
     - 1.69 ppm/C
   * - R1
     - 15.79 ppm/C
     - 1.29 ppm/C
   * - M7
     - 15.76 ppm/C
     - 0.09 ppm/C
   * - R5 and curvature trim
     - 15.73 ppm/C
     - 0.08 ppm/C

The op-amp's offset is now the largest term, against 1.7 ppm/C before. The
offset Vos between nodes A and B drives Vos/R5 through the correction's pair
on top of Vos/R4, and R5 is about a sixth of R4, so the currents of Q1 and
Q2 part by seven times more than before. That ratio error is a constant
current against a PTAT one, so it tilts VBG, and it moves the untrimmed level
as well (section 7.5). Q1's share grew from 3.2 to 7.5 ppm/C, as expected
from its larger weight: node A's VEB now enters the output with R4/R5 as
well. The correction's own devices (Q3, M7, R5) take 1.7 ppm/C together.
That run's slope bench solved each temperature afresh; the run of section
8.1, with each temperature from a supply-ramp transient, read the same
shares within 0.1 ppm/C.

7.5 Untrimmed level and the trim's reach
----------------------------------------

For the same reason the untrimmed VBG at code 32 spreads by about 20 mV sigma
over the yield run's 20 transistor samples at tt and ff_hot, twice the
budget of the architecture's section 6.3, and the corners sit 25 mV below
(ss_cold) and 30 mV above (ff_hot) tt. With an LSB of 2.3 mV (reach of plus
and minus 73 mV) 0.95 % of the 2,000 model instances at ff_hot clipped at
code 0 (trim yield 99.05 %). The trim unit was therefore lengthened to an
LSB of about 3.1 mV, which costs up to 0.4 mV more of rounding at the
headline. The lasting fix is a smaller offset of the op-amp or a correction
that does not load nodes A and B, which belongs to the slope-spread work.

Part of that 20 mV came from false DC solutions in the samples' fresh
solves (design failures, section 9.7). With each temperature and code end
from a supply-ramp transient, the same 20 samples at tt put VBG at code 32
and 27 C 10.6 mV sigma apart (-25.3 to +21.7 mV, ``signoff sim`` of the
yield bench on the extracted core), about the architecture's budget. The
LSB stays at 3.1 mV: at 2.3 mV the reach of plus and minus 73 mV would
still hold those samples and the corners' 25 and 30 mV apart from tt, but
the legs would fall back towards the 6 um whose temperature coefficient
tilted codes 0 and 63 apart (design failures, section 9.6), and the
rounding that it saves, 0.2 mV at most, is small beside the slope spread of
section 7.7.

7.6 First CI run
----------------

``.ci/run`` on a clean clone of commit ee3de72, before the fixes of design
failures, sections 9.7 and 9.9, and before VBG's capacitor fell to 3 pF, took 1938 s in the macro's
sign-off run and ended SIGNOFF FAIL with 49 of 58 spec items and all four
planted faults passed (``curv_bits_swapped`` among them). The rows of the
correction and the half LSB were met: ``h4_vref_centre`` (1.20004 V mean of
30 samples at tt), ``h4_half_step`` (0.493 to 0.495 LSB), ``h5_drift_curv``
(3.2 ppm/C), ``curv_monotonic`` (10.45 mV), ``curv_reach_low`` (58 mV) and
``curv_reach_high`` (49 mV). VREF after the search lay within 1.1989 to
1.2012 V over the 30 samples with the tester at 1.2000 V, so the stretch row
of 2 mV held, and the headline without mismatch read 1.56 mV at worst
(3.37 mV before). The items below failed.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Figure
     - Cause
   * - ``trim_yield``, ``headline_yield``
     - no value at tt
     - A transistor sample's temperature sweep landed on a false DC
       solution (VBG 1.06 V at -7 C) although the deck sets a nodeset of
       1.2 V on VBG (design failures, section 9.7).
   * - ``dr9_core_drift``, ``curv_core_drift``, ``dr2_drift_codes``
     - 347 ppm/C at ss_cold
     - The same in ``core_tc``'s temperature sweep; the other corners read
       4.1 ppm/C or less.
   * - ``dr6_decision_settle``
     - 0.33 mV at ss_cold (limit 0.23 mV)
     - The LSB grew to 3.1 mV for the trim's reach, so the first trial of a
       search steps VBG by 100 mV. With 3 pF on VBG instead of 4 pF a
       ``signoff sim`` run of the copy's extracted core read 0.09 mV at
       ss_cold, and the load recovery stayed at 54.8 ns at worst.
   * - ``dr14_startup_forced``
     - 1.080 V at ss_cold, -40 C, 1.62 V (limit 1.1 V)
     - A forced start on the extracted core, 1.119 V on the schematic.
   * - ``headline_mismatch``, ``slope_sigma``
     - 4.85 mV, 3 of 30 over 4 mV; 15.4 ppm/C
     - The slope spread of section 7.4, open before the change too.

The fixes that followed: each temperature point of ``core_tc`` and of the
yield run's samples is a transient from a supply ramp, as ``core.sp`` does
(design failures, section 9.7), the start-up's XMI is at l = 6 um (section
9.9), and VBG carries 3 pF. The smaller VBG capacitor couples about 3 % of
the buffer's gate capacitance onto VBG against 2.5 % with 4 pF, and the load
recovery rose from 54.6 to 54.8 ns in a ``signoff sim`` run of the extracted
core; these are the margins that it costs. A second CI run found the
model's curvature steps on the off state in a planted fault's copy, and
``make model-curv`` found its check sweeps there at two curvature codes, so
every point of the model bench is a transient from a supply ramp too
(design failures, section 9.10), as is every point of the ``slope`` bench
of the decomposition and the plots.

7.7 Headline over mismatch
--------------------------

The correction took the curvature out of the headline: without mismatch
the three corners read 0.49 to 1.56 mV, against 2.63 to 3.37 mV before, and
the rest is mostly the search's rounding of up to half an LSB. Over
mismatch the slope spread now sets the headline. In the CI run of section
7.8 ``headline_mismatch`` read 4.88 mV at worst, with 4 of 30 samples over
4 mV, and ``slope_sigma`` 15.4 ppm/C at tt, against 4.79 mV (6 of 30) and
8.08 ppm/C before the correction. Section 7.4 gives the cause: the
correction's pair weights the op-amp's offset about seven times more.

The model's headline yield, ``headline_yield``, asks for 99.7 % of 2,000
model instances within 4 mV at every corner. Its three recorded attempts
are given below, each a ``signoff sim`` run of the yield bench.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - No.
     - Change
     - Result
   * - 1
     - Trim unit for an LSB of 2.3 mV, samples' temperatures solved afresh
       (schematic)
     - 0.95 % of the instances at ff_hot clipped at code 0 (trim yield
       99.05 %), from an untrimmed level spread of about 20 mV sigma.
   * - 2
     - LSB of 3.1 mV, samples' temperatures solved afresh (schematic)
     - Every instance trimmed; headline share 94 % (tt), 95.05 % (ss_cold)
       and 99.0 % (ff_hot). The samples' fresh solves could land on false
       DC solutions (design failures, section 9.7).
   * - 3
     - LSB of 3.1 mV, each temperature and code end of the samples from a
       supply-ramp transient (extracted core)
     - Every instance trimmed; headline share 98.6 % (tt), 97.85 %
       (ss_cold) and 99.0 % (ff_hot), the same in CI.

In the third run at tt the instances' VREF at 27 C after the search spread
by 0.65 mV sigma, while their span over -40 to 125 C averaged 2.1 mV with
1.4 mV sigma and reached 9.7 mV: the misses come from the slope spread, not
from the trim. An LSB of 2.3 mV would cut the rounding by at most 0.4 mV
and leave that spread. ``headline_yield`` therefore stands in
``signoff/pending`` with ``headline_mismatch`` and ``slope_sigma``, which
wait for the slope-spread work: a smaller offset of the op-amp, or a
correction that does not load nodes A and B, and the mirror's degeneration.

7.8 CI run
----------

``.ci/run`` on a clean clone of commit b293431 took 2259 s (37.7 minutes) and ended
SIGNOFF OPEN for the macro (55 of 58 spec items, the three open ones in
``signoff/pending``, and 4 of 4 planted faults) and SIGNOFF PASS for the
drawn core. The rows of the correction and the half LSB read as follows.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``curv_core_drift``, core drift at mid code (extracted)
     - 10 ppm/C
     - 4.03 ppm/C
     - 2.36 ppm/C
     - 6.50 ppm/C
   * - ``h5_drift_curv``, core drift at CURV 0 against 3
     - 5 ppm/C
     - 1.19 ppm/C
     - 0.10 ppm/C
     - 0.43 ppm/C
   * - ``curv_monotonic``, smallest fall a CURV step
     - 5 mV or more
     - 11.33 mV
     - 10.45 mV
     - 11.54 mV
   * - ``curv_reach_low``, VBG at code 0 below 1.200 V
     - 7 mV or more
     - 87.4 mV
     - 113.4 mV
     - 58.0 mV
   * - ``curv_reach_high``, VBG at code 63 above 1.200 V
     - 7 mV or more
     - 71.7 mV
     - 49.3 mV
     - 99.5 mV
   * - ``h4_half_step``, half segment against the LSB
     - 0.4 to 0.6
     - 0.494
     - 0.495
     - 0.493
   * - ``h4_vref_centre``, VREF after the search, mean of 30
     - 1.1997 to 1.2003 V
     - 1.19999 V
     -
     -
   * - ``headline``, without mismatch
     - 4 mV
     - 1.18 mV
     - 0.49 mV
     - 1.56 mV
   * - ``headline_mismatch``, 10 samples a corner
     - 4 mV
     - 4.12 mV
     - 4.88 mV
     - 4.14 mV
   * - ``headline_yield``
     - 99.7 %
     - 98.6 %
     - 97.85 %
     - 99.0 %

Against the CI run of 028fa49, before the correction, the range rows moved
as follows: ``pm_core_range`` rose from 47.9 to 52.0 degrees, while
``psrr_range`` fell from 54.9 to 54.3 dB (M7's path from the supply, design
failures, section 9.4), ``load_settle_range`` rose from 53.8 to 54.8 ns (the
correction's share of the branch current and VBG's 3 pF, design failures,
section 9.5, and section 7.6), and ``startup_range`` from 16.8 to 17.8 us
(M7's gate filter and the lower trip of the start-up, design failures,
section 9.3). These are the margins that the correction spent.

The correction's operating point, from ``signoff sim signoff/restap.toml
curv_op --corner tt,ss_cold,ff_hot`` on the same commit (mid code, each end
a transient from a supply ramp, at the corner's supply), is given below:
node A's VEB (Q1), Q3's VEB, and the drop from node A to NJ across one
resistor of the pair (negative where the current flows from Q3's side into
node A).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - VEB1, -40 C
     - VEB3 - VEB1, -40 C
     - R5A drop, -40 C
     - VEB1, 125 C
     - VEB3 - VEB1, 125 C
     - R5A drop, 125 C
   * - tt
     - 792.9 mV
     - 32.9 mV
     - -27.6 mV
     - 480.7 mV
     - 37.6 mV
     - -31.6 mV
   * - ss_cold
     - 793.8 mV
     - 32.9 mV
     - -27.6 mV
     - 481.9 mV
     - 37.6 mV
     - -31.6 mV
   * - ff_hot
     - 792.0 mV
     - 32.9 mV
     - -27.6 mV
     - 479.7 mV
     - 37.6 mV
     - -31.6 mV

VEB3 - VEB1 grows by 4.7 mV from -40 to 125 C at every corner, the
VT ln(T/T0) bow that the correction adds, and the drop across the pair
follows it. The drop across R5B matches R5A's within 0.4 mV, the op-amp's
systematic offset between nodes A and B, as these runs draw no mismatch.

7.9 Mismatch run
----------------

``make mismatch`` on commit 9fcdadf (the trim bench at every corner over 50
samples of seed 2027, on the extracted core, 3648 s on five workers) gave
the figures below, against section 5's run of the core before the
correction.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Before
   * - Headline, worst of 50
     - 4.73 mV
     - 7.11 mV
     - 4.59 mV
     - 5.11 mV
   * - Samples over 4 mV
     - 4
     - 6
     - 2
     - 6 of 150
   * - Headline, mean plus 3 sigma
     - 5.45 mV
     - 6.14 mV
     - 4.68 mV
     - 4.45 to 4.82 mV
   * - Slope sigma of VREF after the search
     - 13.7 ppm/C
     - 15.5 ppm/C
     - 12.1 ppm/C
     -
   * - VREF after the search
     - 1.1987 to 1.2013 V
     - 1.1989 to 1.2014 V
     - 1.1990 to 1.2014 V
     - 1.2012 to 1.2036 V

The correction centred VREF after the search on the tester's 1.2000 V and
took the curvature out, but it cost margin over mismatch: 12 of the 150
samples read over 4 mV against 6, and the worst sample 7.11 mV against
5.11 mV, because the slope spread grew from 8.1 ppm/C sigma (CI run of
028fa49, tt) to 12.1 to 15.5 ppm/C with the op-amp offset's larger weight
(section 7.4). No sample
failed its trim, and every drift stayed within 42.4 ppm/C.

8. Slope spread and the mirror's degeneration
=============================================

8.1 Before the degeneration
---------------------------

``make decompose`` on commit 4a92528 (the ``slope`` bench on the schematic at
tt, 30 samples of seed 1, each temperature from a supply-ramp transient, 613 s
on eight workers) gave the table below. It is the starting point of the
mirror's degeneration of sections 8.3 and 8.4. The op-amp leads, then Q1 and
the M1 to M2 ratio; the three own parts add up in squares to 13.9 of the
15.8 ppm/C.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Sigma without it
     - Its own part
   * - every draw
     -
     - 15.76 ppm/C
   * - op-amp
     - 10.08 ppm/C
     - 9.53 ppm/C
   * - Q1
     - 13.97 ppm/C
     - 7.46 ppm/C
   * - M1 and M2
     - 12.61 ppm/C
     - 6.88 ppm/C
   * - M3A and M3B
     - 16.36 ppm/C
     - 3.25 ppm/C
   * - Q3
     - 15.43 ppm/C
     - 1.72 ppm/C
   * - R4A and R4B
     - 15.84 ppm/C
     - 1.69 ppm/C
   * - R1
     - 15.81 ppm/C
     - 1.28 ppm/C
   * - Q2
     - 15.85 ppm/C
     - 0.84 ppm/C
   * - regulation amplifier
     - 15.70 ppm/C
     - 0.62 ppm/C
   * - Rout
     - 15.57 ppm/C
     - 0.54 ppm/C
   * - cascodes and their bias
     - 15.82 ppm/C
     - 0.48 ppm/C
   * - buffer, other devices
     - 15.69 ppm/C
     - 0.23 ppm/C
   * - buffer current sources
     - 15.78 ppm/C
     - 0.11 ppm/C
   * - M7
     - 15.78 ppm/C
     - 0.10 ppm/C
   * - R5 and curvature trim
     - 15.75 ppm/C
     - 0.08 ppm/C
   * - buffer input pair
     - 15.76 ppm/C
     - 0.05 ppm/C
   * - trim
     - 15.76 ppm/C
     - 0.03 ppm/C
   * - start-up
     - 15.76 ppm/C
     - 0.02 ppm/C

8.2 The op-amp's share, first runs
----------------------------------

The op-amp's own part of 9.5 ppm/C comes mostly from its PMOS load pair, XM3
and XM4 at 5/10 um. Copies of the netlists with larger op-amp devices were
run through the ``slope`` bench on the schematic at tt (30 samples of seed 1,
``signoff sim ... slope --schematic -D cells=...``), with the results below.
None of them is in the sources.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Copy
     - Slope sigma at the slope bench
   * - As built
     - 15.76 ppm/C (section 8.1)
   * - Load pair at 10/20 um, four times the area
     - 13.2 ppm/C, the op-amp's part near 4 ppm/C by the difference of
       squares against section 8.1; ``pm_core_range`` at
       ff_hot read 52.9 degrees against 52.6 degrees as built (schematic)
   * - Input pair at 80/16 um as well
     - 12.5 ppm/C over the 30 samples
   * - Input pair at 80/16 um alone
     - 21 of 30 samples stopped off their working point

8.3 Attempts
------------

Each attempt below is a run of the ``slope`` bench on the schematic at tt
(30 samples of seed 1) through ``benches/decompose.py``, on copies of the
netlists; the attempts were made on separate copies and then joined.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Change
     - Result
   * - 1
     - Op-amp load pair XM3 and XM4 at 10/20 um instead of 5/10 um
     - Every draw 13.22 ppm/C, the op-amp's part 9.53 to 5.75 ppm/C (load
       4.55, input pair 3.07). ``pm_core_range`` 52.9 degrees at ff_hot,
       125 C, 1.62 V, start-up 17.7 us at worst. A pair of 120/8 um with a
       larger load and 8 pF on the tail reached 2.60 ppm/C but did not start
       cleanly (design failures, section 10.1).
   * - 2
     - Source degeneration of M1, M2, M3A, M3B, M5 and M6 by matched core
       units, M7 and M4 at the same drop
     - With three units (83 mV) every draw 12.81 ppm/C, M1 and M2 2.07 and
       M3A and M3B 0.93 ppm/C, but the output cascode at 0.84 of its VDsat
       (section 10.2 of the design failures). With two units (55 mV) every
       draw 13.28 ppm/C, M1 and M2 2.87, their source resistors 2.32, M3A
       and M3B 1.31 and theirs 0.96 ppm/C. The pair's part falls from 6.88
       to about 3.7 ppm/C with its resistors, 1.9 times, as review R4-6
       estimated.
   * - 3
     - Q1 and Q3 at eight units and Q2 at 200, in a 9 x 33 array
     - Q1's part 7.46 to 4.02 ppm/C, every draw 15.76 to 14.30 ppm/C on the
       core before the degeneration.

The three together, with R4 at 42 units a side, Rout at 42 pairs and M7's
source resistor set so that VREF's own slope is flat at the three corners
(-0.50, -0.97 and +0.10 ppm/C, ``slope`` bench, extracted core), give the
table of section 8.4.

8.4 After the degeneration
--------------------------

``make decompose`` on the sources of commit 0544b6d (the ``slope`` bench on
the schematic at tt, 30 samples of seed 1, each temperature from a
supply-ramp transient) gave the table below, with the source resistors in groups of their own.
Every draw gives 7.75 ppm/C against 15.76 ppm/C in section 8.1. The mirror
pair and its resistors together take about 3.7 ppm/C against 6.88 ppm/C, 1.9
times less, as review R4-6 estimated, and M3A and M3B with theirs about
1.6 ppm/C against 3.25 ppm/C. The op-amp and Q1 now lead at about 4.2 ppm/C
each.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group
     - Sigma without it
     - Its own part
   * - every draw
     -
     - 7.75 ppm/C
   * - op-amp
     - 6.28 ppm/C
     - 4.21 ppm/C
   * - Q1
     - 6.73 ppm/C
     - 4.14 ppm/C
   * - M1 and M2
     - 6.91 ppm/C
     - 2.91 ppm/C
   * - RS1 and RS2
     - 8.13 ppm/C
     - 2.27 ppm/C
   * - R4A and R4B
     - 7.79 ppm/C
     - 1.51 ppm/C
   * - R1
     - 7.56 ppm/C
     - 1.39 ppm/C
   * - M3A and M3B
     - 7.33 ppm/C
     - 1.33 ppm/C
   * - regulation amplifier
     - 7.61 ppm/C
     - 1.28 ppm/C
   * - Q3
     - 7.52 ppm/C
     - 1.11 ppm/C
   * - RS3A and RS3B
     - 7.58 ppm/C
     - 0.95 ppm/C
   * - Q2
     - 7.87 ppm/C
     - 0.64 ppm/C
   * - cascodes and their bias
     - 7.62 ppm/C
     - 0.62 ppm/C
   * - Rout
     - 7.65 ppm/C
     - 0.55 ppm/C
   * - buffer, other devices
     - 7.82 ppm/C
     - 0.24 ppm/C
   * - M7 and its source resistors
     - 7.72 ppm/C
     - 0.16 ppm/C
   * - buffer current sources
     - 7.78 ppm/C
     - 0.13 ppm/C
   * - R5 and curvature trim
     - 7.76 ppm/C
     - 0.08 ppm/C
   * - buffer input pair
     - 7.76 ppm/C
     - 0.04 ppm/C
   * - trim
     - 7.75 ppm/C
     - 0.03 ppm/C
   * - start-up
     - 7.75 ppm/C
     - 0.02 ppm/C

A ``signoff sim`` run of the trim bench at the three corners on the same
sources and the extracted core (``build/sim_trim15``, 30 samples of the
sign-off's seeds a corner) read the figures below. ``slope_sigma`` is judged
at tt alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Slope of VREF after the search, sigma of 30 samples
     - 7.80 ppm/C
     - 10.22 ppm/C
     - 7.33 ppm/C
   * - Slope, mean of the samples
     - -1.76 ppm/C
     - -3.63 ppm/C
     - -0.12 ppm/C
   * - Headline error, worst of 30 samples
     - 2.30 mV
     - 3.44 mV
     - 2.48 mV
   * - Headline error, mean plus 3 sigma
     - 2.92 mV
     - 3.74 mV
     - 3.05 mV

Every sample held 4 mV, against 4.88 mV at worst over the CI's 30 samples
before. ``slope_sigma`` stays in ``signoff/pending`` after the three
attempts of section 8.3. The op-amp's offset and Q1 remain its largest
parts; a larger op-amp pair needs a faster start-up (design failures,
section 10.1). The yield bench's run at the same sources
(``build/sim_yield15``) read a headline share of 99.95 % at tt, 99.3 % at
ss_cold and 100 % at ff_hot, where the slope spread is widest at ss_cold,
so ``headline_yield`` stays in ``signoff/pending`` too.

8.5 Margins and the CI run
--------------------------

The CI run of commit 40dd9fa (``.ci/run`` on a clean clone) ended SIGNOFF
OPEN for the macro, with ``slope_sigma`` (7.78 ppm/C), ``headline_yield``
(99.3 % at ss_cold) and ``dr1_vbg_untrimmed`` (design failures, section
10.8) in ``signoff/pending``, and SIGNOFF PASS for the drawn core. The table
below gives the range rows whose margin the degeneration moved, against the
CI run of b293431.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Row
     - Limit
     - b293431
     - 40dd9fa
   * - ``pm_core_range``
     - 45 deg
     - 52.0 deg
     - 59.2 deg (aim 55 deg)
   * - ``load_settle_range``
     - 70 ns
     - 54.8 ns
     - 56.4 ns (aim 45 ns, missed)
   * - ``startup_range``
     - 20 us
     - 17.8 us
     - 18.2 us
   * - ``psrr_range``
     - 40 dB
     - 54.3 dB
     - 51.0 dB
   * - ``dr4_psrr_vbg_range``
     - 46 dB
     - 61.5 dB
     - 52.0 dB
   * - ``line_regulation``
     - 0.5 mV
     - 0.34 mV
     - 0.47 mV
   * - ``h5_drift_curv``
     - 5 ppm/C
     - 1.19 ppm/C
     - 3.93 ppm/C
   * - ``dr14_startup_forced``
     - 1.1 V
     - 1.173 V
     - 1.176 V

The degeneration took its drop out of M1's VSD, so the supply reaches VBG
more easily at 1.62 V: PSRR at VBG lost 9.5 dB and the line regulation
0.13 mV of its margin. The load recovery is set by the buffer's bias, which
keeps its ratio to the core current (design failures, section 10.3), so
the 45 ns aim was not reached. ``make mismatch`` was not run on the
degenerated core; section 8.4 gives the trim bench over 30 samples a corner
instead. ``make plots`` renewed the plots in ``doc/`` on commit 26a68c1.
