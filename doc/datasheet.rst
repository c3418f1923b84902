.. ---------------------------------------------------------------------------
.. datasheet.rst  restap trimmed bandgap reference, datasheet
.. ---------------------------------------------------------------------------

==========================================
restap trimmed bandgap reference, SKY130
==========================================

1. Description
==============

restap is a trimmed bandgap reference macro for SKY130 (sky130A). It delivers
a buffered 1.200 V reference, VREF, and five unbuffered taps, VREF/2 to
VREF/32, to the capacitor DAC of a 10 to 12-bit SAR converter whose low
binary capacitors are replaced by scaled references. An on-chip binary search
trims VREF against a voltage that the tester forces on PAD_TRIM, twice with
the comparator inputs swapped, so that the comparator's offset cancels. The
found code is read on TRIM_CODE, blown into the chip's fuses, and applied on
FUSE in normal mode.

The core is a Banba current-mode bandgap with pnp_05v5 units at 3:75, held
by a two-stage Miller op-amp, with a 6-bit binary trim of its output
resistor and a half-LSB segment that the search sets. A third pnp at a
temperature-flat current corrects the core's curvature: the difference
between its VEB and node A's drives a current through a matched resistor
pair into the core's nodes, and a 2-bit curvature trim, CURV, sets its
weight. Its PTAT resistor, its mirror and its pnps are sized for matching,
because only errors of the PTAT current tilt VREF after the trim.
A folded-cascode buffer drives VREF, which is decoupled on chip by 20 pF, and
a divider of 32 equal res_high_po units makes the taps. The trim comparator
is powered only in trim mode. The bandgap core is drawn in Magic from the
kit's device generators.

2. Block diagram
================

The blocks are connected as shown below.

::

   VDD --+---------------+------------------------------+
         |               |                              |
    bg_startup --> bg_core --VBG--> ref_buffer --VREF---+--> tap_divider --> VREF2 ... VREF32
   CURV[1:0] ----> ^ CODE[5:0], HALF  |                 |
                   |               ref_decap            v
   FUSE[5:0], --> trim_search <-- decision -- trim_cmp <-- PAD_TRIM
   FUSE_HALF       |
   CLK, RST_N, ----+--> TRIM_CODE[5:0], TRIM_HALF, TRIM_DONE, TRIM_FAIL
   TRIM_EN

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Circuit
   * - bg_core
     - Banba core, 11 x 11 pnp array (3 Q1, 3 Q3 and 75 Q2 units in a
       9 x 9 centroid, 40 dummies), R1, R4 and the correction's pair R5 in
       one interdigitated row of 1.41 x 30 um res_high_po units, cascoded
       80/20 PMOS mirror, curvature correction with its 2-bit trim, op-amp
       bg_opamp and trim bg_trim with its half-LSB segment. Drawn and
       extracted.
   * - bg_startup
     - Senses VBG and kicks node A, the mirror gates and the op-amp's bias
       until the core runs.
   * - ref_buffer
     - Folded cascode in unity gain with an NMOS input pair.
   * - ref_decap
     - 20 pF of cap_mim_m3_1 on VREF and 3 pF on VBG.
   * - tap_divider
     - 32 equal res_high_po units from VREF to VSS.
   * - trim_cmp
     - Swap switches, preamplifier, regenerative latch and SR latch.
   * - trim_search
     - Two-pass binary search with swap, a 7-bit result in half-LSB
       units, synthesised for
       sky130_fd_sc_hd.

3. Pins
=======

The macro has the pins below. Digital pins are 1.8 V CMOS on the same supply.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREF
     - output
     - 1.200 V after trim, decoupled on chip, loaded by the DAC top plates
   * - VREF2, VREF4, VREF8, VREF16, VREF32
     - output
     - VREF/2 to VREF/32, unbuffered (section 7)
   * - PAD_TRIM
     - analog input
     - Trim target, forced by the tester through its source impedance
   * - TRIM_EN
     - input
     - Trim mode: powers the comparator and runs the search after reset
   * - CLK, RST_N
     - input
     - Trim clock (100 kHz) and active-low asynchronous reset
   * - FUSE[5:0], FUSE_HALF
     - input
     - Trim code and its half-LSB bit in normal mode
   * - CURV[1:0]
     - input
     - Curvature trim code, static, valid before and during the search
       (section 6.4)
   * - TRIM_CODE[5:0], TRIM_HALF
     - output
     - Result of the search for the fuse block, A + B + 1 in half-LSB units
   * - TRIM_DONE, TRIM_FAIL
     - output
     - Search finished, and result not to be fused

4. Operating conditions
=======================

The macro is specified over the conditions below. The three process corners
of the characterisation are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C with
high resistors and capacitors, and ff at 1.98 V and 125 C with low ones; the
range rows of section 5 also run each corner at the other supply and
temperature ends.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - Load on VREF (DAC top plates, average)
     -
     - 2 pF
     -
   * - Trim clock CLK
     -
     - 100 kHz
     - 100 kHz
   * - Tester source impedance on PAD_TRIM
     -
     - 1 kohm
     -

5. Electrical characteristics
=============================

The figures below come from the CI run of commit b293431 (``.ci/run`` on a
clean clone), in which every bench simulated the drawn and extracted bandgap
core with the other blocks as schematics, at the production curvature code
1. Each is the worst over the runs that its row covers: the three corners,
the supply and temperature ends of each corner where the row says so, and
the fixed-seed mismatch samples.

5.1 Reference
-------------

The table gives the reference's figures against the specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 12 16

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Worst
   * - VREF after the search, 27 C
     - 1.196 to 1.204 V
     - 1.1990 V
     - 1.2001 V
     - 1.2013 V
     - 1.1990 to 1.2013 V
   * - VREF after the search, 10 samples a corner
     - 1.196 to 1.204 V
     - 1.1993 to 1.2011 V
     - 1.1989 to 1.2013 V
     - 1.1987 to 1.2004 V
     - 1.1987 to 1.2013 V
   * - Drift, box method, -40 to 125 C
     - 100 ppm/C
     - 1.42 ppm/C
     - 4.04 ppm/C
     - 2.77 ppm/C
     - 4.04 ppm/C
   * - Drift, 10 samples a corner
     - 100 ppm/C
     - 40.0 ppm/C
     - 35.3 ppm/C
     - 41.1 ppm/C
     - 41.1 ppm/C
   * - Largest distance of VREF from 1.200 V, -40 to 125 C
     - 4 mV
     - 1.18 mV
     - 0.49 mV
     - 1.56 mV
     - 1.56 mV
   * - The same, 10 samples a corner
     - 4 mV
     - 4.12 mV
     - 4.88 mV
     - 4.14 mV
     - 4.88 mV
   * - Slope of VREF after the search, sigma of 30 samples at tt
     - 4 ppm/C
     - 15.4 ppm/C
     -
     -
     - 15.4 ppm/C
   * - Tap error against VREF times its fraction, 30 samples
     - 1 mV
     - 0.48 mV
     - 0.48 mV
     - 0.49 mV
     - 0.49 mV
   * - PSRR at VREF, 1 kHz
     - 40 dB
     - 82.1 dB
     - 58.7 dB
     - 61.4 dB
     - 58.7 dB
   * - The same at 1.62 and 1.98 V, -40 and 125 C
     - 40 dB
     - 62.4 dB
     - 58.7 dB
     - 54.3 dB
     - 54.3 dB
   * - Line regulation, 1.62 to 1.98 V, at -40, 27 and 125 C
     - 0.5 mV
     - 0.18 mV
     - 0.18 mV
     - 0.34 mV
     - 0.34 mV
   * - Recovery to 1 mV after a discharged 0.5 pF
     - 70 ns
     - 32.8 ns
     - 38.3 ns
     - 30.4 ns
     - 38.3 ns
   * - The same at the supply and temperature ends
     - 70 ns
     - 42.1 ns
     - 54.8 ns
     - 30.5 ns
     - 54.8 ns
   * - Start-up to 1 % after a 10 us ramp, every end
     - 20 us
     - 15.6 us
     - 17.8 us
     - 15.0 us
     - 17.8 us
   * - Buffer loop phase margin, every end
     - 45 deg
     - 79.8 deg
     - 81.4 deg
     - 77.7 deg
     - 77.7 deg
   * - Core loop phase margin, every end
     - 45 deg
     - 55.3 deg
     - 57.8 deg
     - 52.0 deg
     - 52.0 deg
   * - Supply current, comparator off
     - 520 uA
     - 360.1 uA
     -
     -
     - 360.1 uA

The headline over mismatch and the slope's sigma are not met (section 12).

5.2 Trim comparator and taps under load
---------------------------------------

The comparator and the taps meet the project's rows below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Parameter
     - Limit
     - Worst
   * - Comparator offset, each swap state
     - 1 mV
     - 0.05 mV (ff_hot)
   * - Comparator offset, sigma of 30 samples at tt
     - 0.75 mV
     - 0.63 mV
   * - Comparator current, on and off
     - 100 uA, 10 nA
     - 79.4 uA, 5.5 nA (ff_hot)
   * - Comparator input noise, estimated from .noise
     - 200 uV
     - 140 uV (ff_hot)
   * - Tap error 70 ns after a discharged 0.5 pF switches on
     - 1 mV
     - 0.11 mV (ss_cold)
   * - Tap error with a unit capacitor switched at 1 MS/s, settled average
     - 1 mV
     - 0.26 mV (ss_cold, VREF2)

5.3 Error budget of the headline
--------------------------------

The headline figure is the largest distance of VREF from 1.200 V over -40 to
125 C with the code found at 27 C. Its terms are given in the table below
(range document, section 7).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Term
     - Size
     - Source
   * - Code rounding after the two passes
     - up to 1.55 mV
     - half an LSB of 3.1 mV, centred on PAD_TRIM by the half-LSB segment
   * - Curvature of the core at CURV 1
     - 0.32 to 0.64 mV span
     - the correction's residue (section 6.4)
   * - Slope spread over mismatch
     - 1.8 mV a sigma at 125 C
     - 15.4 ppm/C sigma, mostly the op-amp's offset, Q1 and the mirror
   * - Supply, 1.62 to 1.98 V
     - 0.34 mV or less
     - line regulation
   * - Comparator residual and settling
     - 0.2 mV
     - comparator offset, decision settling

With the curvature corrected, the rounding takes most of the headline at
the corners without mismatch, which read 0.49 to 1.56 mV (3.37 mV before the
correction). Over mismatch the slope spread takes the rest and more: a
sample whose slope lies 1.5 sigma off adds about 2.7 mV at one end to up to
1.55 mV of rounding, and 4 of the CI's 30 samples read over 4 mV. The correction's resistor pair weights
the op-amp's offset about seven times more than before, which made it the
largest term of the slope spread (range document, section 7.4).

5.4 Curves
----------

The figures below come from ``make plots`` (``doc/plots.py``) on commit
9fcdadf, which runs the benches on the extracted core at each corner at its own
supply and temperature, at curvature code 1 unless the figure says
otherwise. The drawn core is shown in ``bg_core_layout.png``.

.. image:: vref_temperature.png

VREF against temperature with the code found at 27 C, three corners and
three mismatch samples each.

.. image:: trim_transfer.png

VBG against the trim code at 27 C, all 64 codes. One step is 0.99 to 1.01
LSB at every corner.

.. image:: vref_curvature.png

VREF at code 32 against temperature for each curvature code, less its
value at 50 C, three corners.

.. image:: psrr.png

Supply rejection at VREF against frequency.

.. image:: load_step.png

VREF after a discharged 0.5 pF switches onto it.

.. image:: startup.png

VREF after a 10 us supply ramp.

6. Trim procedure
=================

6.1 Sequence
------------

The trim is done once at wafer or final test at 27 C, with VDD anywhere in
its range. The steps are:

1. Power up and wait 50 us for VREF (section 8).
2. Hold CURV[1:0] at the production code 1, and force PAD_TRIM to 1.2000 V
   through the tester's source (1 kohm in the characterisation).
3. Hold RST_N low, raise TRIM_EN, run CLK at 100 kHz, then release RST_N.
4. Wait 14 CLK periods (140 us). The search resolves one bit a period, six
   in pass A and six in pass B with SWAP high, then sets TRIM_CODE and
   TRIM_HALF and raises TRIM_DONE.
5. Read TRIM_CODE[5:0], TRIM_HALF and TRIM_FAIL while TRIM_DONE is high.
6. Blow the seven fuses with TRIM_CODE and TRIM_HALF only if TRIM_FAIL is
   low. A part with TRIM_FAIL high is rejected.
7. Lower TRIM_EN. The comparator turns off, and the core takes its code from
   FUSE and FUSE_HALF.

The whole trim takes about 0.2 ms of tester time after power-up.

6.2 Target
----------

The tester forces the target itself, 1.2000 V. Each pass keeps the highest
code whose VREF lies below PAD_TRIM, so it returns the code below the target.
The core's half-LSB segment is shorted while the search runs and is in
circuit otherwise, and the result is the sum A + B + 1 of the two pass codes
in half-LSB units: its upper six bits are TRIM_CODE and its lowest bit,
TRIM_HALF, sets the segment. For any comparator offset below an LSB of either
sign, VREF after the search then lies within half an LSB of PAD_TRIM, and on
average on it.

6.3 TRIM_FAIL
-------------

TRIM_FAIL rises with TRIM_DONE when either pass ends at code 0 or 63, or when
the two passes differ by more than 4 codes. This catches a floating pad, a
dead or stuck comparator, a swap switch that does not swap, and a target out
of the trim's reach. TRIM_CODE is (A + B + 1) >> 1 of the two pass results A
and B, and TRIM_HALF is bit 0 of A + B + 1. Both keep their last value
after TRIM_EN falls, and a new search clears them.

6.4 Curvature trim
------------------

CURV[1:0] scales the core's curvature correction in four monotonic steps. A
higher code corrects more: each step moves the bow of VREF against
temperature by 0.2 to 0.6 mV and its 27 C level down by 11 to 15 mV, which
the search absorbs, so CURV must be static before the search starts. The
production code is 1, chosen by characterisation at the three corners
(range document, section 7.3): it holds the span within 0.62 mV at each of
them. The table gives VREF at code 32 for each code, from ``make plots`` on
commit 9fcdadf (the ``slope`` bench on the extracted core, each temperature
from a supply-ramp transient): its level at 27 C, its span from -40 to
125 C, its bow (the largest distance from the chord between -40 and 125 C,
positive above it) and its end-to-end slope. The search then trims the
level away.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 18 20

   * - Corner
     - CURV
     - Level, 27 C
     - Span
     - Bow
     - Slope
   * - tt
     - 0
     - 1.2119 V
     - 0.67 mV
     - +0.51 mV
     - +1.25 ppm/C
   * - tt
     - 1
     - 1.2006 V
     - 0.31 mV
     - +0.27 mV
     - -0.71 ppm/C
   * - tt
     - 2
     - 1.1877 V
     - 0.33 mV
     - -0.24 mV
     - -1.63 ppm/C
   * - tt
     - 3
     - 1.1731 V
     - 0.69 mV
     - -0.57 mV
     - -1.76 ppm/C
   * - ss_cold
     - 0
     - 1.1876 V
     - 0.56 mV
     - +0.54 mV
     - -0.26 ppm/C
   * - ss_cold
     - 1
     - 1.1766 V
     - 0.62 mV
     - +0.29 mV
     - -3.19 ppm/C
   * - ss_cold
     - 2
     - 1.1640 V
     - 0.82 mV
     - -0.35 mV
     - -4.27 ppm/C
   * - ss_cold
     - 3
     - 1.1497 V
     - 1.22 mV
     - -0.78 mV
     - -5.96 ppm/C
   * - ff_hot
     - 0
     - 1.2393 V
     - 0.85 mV
     - +0.41 mV
     - +3.42 ppm/C
   * - ff_hot
     - 1
     - 1.2276 V
     - 0.41 mV
     - +0.14 mV
     - +1.58 ppm/C
   * - ff_hot
     - 2
     - 1.2144 V
     - 0.42 mV
     - -0.30 mV
     - +0.80 ppm/C
   * - ff_hot
     - 3
     - 1.1994 V
     - 0.78 mV
     - -0.67 mV
     - +0.91 ppm/C

7. Taps
=======

The taps are unbuffered, so each has the source resistance below, and the
average current that the DAC draws from it moves it. The figures come from
``signoff sim`` runs of the bench ``taps_switched`` (README, section 3). The
largest average load is the current that moves the tap by 1 mV at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Tap
     - Source resistance, tt
     - Source resistance, ss_cold
     - Largest average load, ss_cold
     - Error with a 24.6 fF unit at 1 MS/s, ss_cold
   * - VREF2
     - 9.53 kohm
     - 10.50 kohm
     - 95 nA
     - 0.26 mV
   * - VREF4
     - 7.09 kohm
     - 7.83 kohm
     - 128 nA
     - 0.20 mV
   * - VREF8
     - 4.13 kohm
     - 4.56 kohm
     - 219 nA
     - 0.11 mV
   * - VREF16
     - 2.21 kohm
     - 2.44 kohm
     - 410 nA
     - 0.06 mV
   * - VREF32
     - 1.14 kohm
     - 1.26 kohm
     - 793 nA
     - 0.03 mV

A unit capacitor that is charged from VSS and switched onto a tap once a
conversion draws C V f on average, so a 24.6 fF unit at 1 MS/s draws 15 nA
from VREF2. A DAC that hangs more capacitance on a tap must keep its average
current below the figure in the table.

8. Start-up and power-up order
==============================

VREF is within 1 % of its final value 17.8 us or less after the start of a
10 us supply ramp at every corner and supply and temperature end. The
start-up circuit senses VBG and kicks the core until it runs, and lets go of
it through a 1 pF capacitor so that the release is smooth. It also pulls the
core out of the states in which the pnps carry no current. FUSE must be valid
before VREF is used, because the core takes its code from FUSE whenever no
search runs. Starts with the op-amp's offset at plus and minus 4 sigma and
from both forced degenerate states reach VBG of 1.173 V or more at every
corner and supply and temperature end (row ``dr14_startup_forced``). The
curvature code must be valid before the search starts, like FUSE.

9. Real-number model
====================

``rtl/restap_model.sv`` is a real-number SystemVerilog model of the macro for
chip-level simulation. Module ``restap_model`` has the macro's pins, with the
supply, the temperature, PAD_TRIM, VREF and the taps as ``real`` ports, and it
contains the search's own RTL. Its analog part, ``restap_analog``, computes

.. code-block:: text

   VT(T)        = k T / q
   VEB(T)       = vg0 - (vg0 - veb_nom) T/T0 - (eta - 1) VT ln(T/T0)
   w(T, CURV)   = curv_weight / (1 - curv_step CURV + curv_re (T/T0 - 1))
   VCURV(T)     = w VT(T) (ln(T/T0) + curv_level)
   VBG(T, code) = (1 + lsb (1 + lsb_tc (T - 27)) (code + HALF/2 - 32))
                  (a (1 + a_tc (T - 27)) VEB(T) + b VT(T) + VCURV(T))
   VREF         = buf_gain VBG + buf_curv VCURV + buf_offset + buf_offset_tc (T - 27)
                  + line (VDD - 1.8)
   VREFk        = VREF / k (1 + tap_errk)

VCURV is the correction's current through R5 and the curvature trim, whose
resistance falls by curv_step a code and carries Q3's emitter resistance
(curv_re). buf_curv follows the buffer's bias, which the correction lowers.

and latches the comparator's decision on the falling edge of CLK, with the
offset cmp_offset and the inputs exchanged while SWAP is high. VREF is 0
until VDD has stayed above 1.5 V for t_start.

The parameters are set from a text file of ``name value`` lines with the
task ``load_parameters``, or one by one with ``set_parameter``. The bench
``model`` fits them at each corner to transistor runs of the whole macro at
codes 0, 32 and 63 at the production curvature code, and at code 32 at
every curvature code at -40, 27 and 125 C (``benches/model_fit.py``), and
writes them to
``parameters.txt`` in its run folder, which can be loaded as it is. It then
compares the model with the transistors at codes 10, 25 and 42 from -40 to
125 C in 15 C steps. ``make model-curv`` makes the same check at the other
three curvature codes: its command on the sources of commit b293431 read
0.24 to 0.38 mV at every corner and curvature code. The defaults of the file are typical parameters, so a
chip-level run loads the ``parameters.txt`` of the bench at its corner.

The table gives the model's agreement and the trim yield taken on it in the
same CI run. The yield bench fits the model to 20 transistor mismatch
samples at each corner (seeds 7001 to 7020), each temperature from a
supply-ramp transient, draws 2,000 instances with the samples' mean and
covariance (seed 7002), and trims each with the RTL search through the
model's comparator and a pad at 1.2000 V. An instance passes the trim with
TRIM_FAIL low, VREF within 1.196 to 1.204 V at 27 C and a drift of 100 ppm/C
or less, and the headline with VREF within 4 mV of 1.200 V from -40 to
125 C.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Model against transistors, codes 10, 25 and 42, -40 to 125 C
     - 1 mV
     - 0.30 mV
     - 0.35 mV
     - 0.23 mV
   * - Trim yield of 2,000 instances
     - 99.7 %
     - 100 %
     - 100 %
     - 100 %
   * - Instances within 4 mV of 1.200 V from -40 to 125 C
     - 99.7 %
     - 98.6 %
     - 97.85 %
     - 99.0 %
   * - Comparator offset sigma of the samples
     -
     - 0.53 mV
     - 0.54 mV
     - 0.53 mV
   * - Rank of the drawn terms' covariance
     - 9
     - 9
     - 9
     - 9

The fit's own agreement at codes 0, 32 and 63 is within 0.50 to 0.76 mV over the corners, and at the curvature steps within 0.15 mV. The yield
run draws nine terms from its 20 samples a corner, and checks that their
covariance has the full rank of 9. The curvature terms stay at the nominal
fit, because the samples run at the production curvature code alone. Its
share of instances within 4 mV therefore rests on those nine terms. Between
the fitted codes the model takes the trim as binary-weighted, which the
transistor trim steps of 0.99 to 1.01 LSB support.

10. Trim logic
==============

``rtl/trim_search.sv`` is synthesised, placed and routed by the stock
OpenROAD flow for sky130_fd_sc_hd (``flow/run.sh``, ``make flow``). The
routed netlist is timed by OpenSTA with the flow's extracted parasitics, one
corner at a time, with a 5 % early and late derate: the slow corner is the ss
library at -40 C and 1.60 V, and the fast corner the ff library at -40 C and
1.95 V. The figures come from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Limit
     - Result
   * - Routing violations, antenna nets included
     - 0
     - 0
   * - Worst setup slack, slow and fast corners
     - 0 ns
     - 4891.6 ns
   * - Worst hold slack, slow and fast corners
     - 0 ns
     - 0.249 ns
   * - Standard cells, tap cells included
     -
     - 367
   * - Standard-cell area
     -
     - 2795.2 um^2
   * - Block outline
     -
     - 76.8 um x 76.8 um

The comparator's decision is strobed on the falling edge of CLK and taken on
the rising edge, so its path has half a period. The self-checking testbench
of the search (``tests/logic/tb_trim.sv``) made 19,895 checks with no failure,
on the RTL and on the routed netlist with the kit's cell models, and the
reset test found no unknown output after reset.

11. Area
========

The drawn bandgap core (pnp array, resistors, op-amp, mirror, curvature
correction, trim and their wiring) is 220,146 um^2, from its sign-off run,
and 5.8 times the area of its devices (37,700 um^2, with each pnp counted at
its 6.44 um pitch). The other blocks are not drawn yet. Their device area,
summed from the netlists, is 3,700 um^2 for the buffer, 3,600 um^2 for the
divider, 700 um^2 for the comparator with its capacitors, 550 um^2 for the
start-up circuit, and 11,300 um^2 of MIM capacitance for the decoupling.
With the core's ratio of drawn area to device area (5.8) for the first four,
and the MIM arrays at 1.15 times their plate area, the whole macro is
estimated at 283,000 um^2 (0.28 mm^2), plus the trim logic's 2795.2 um^2 of
standard cells. The estimate is not a drawn figure.

12. Known limits
================

The items below are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Headline over mismatch
     - 4.88 mV at worst over the CI's 30 samples, 4 of them over 4 mV. The
       corners without mismatch read 1.56 mV at worst.
   * - Slope of VREF after the search, sigma at tt
     - 15.4 ppm/C over 30 samples against 4 ppm/C. The op-amp's offset,
       which the correction's pair weights seven times more, is its largest
       term (range document, section 7.4).
   * - Headline yield of the model
     - 97.85 % to 99.0 % of 2,000 instances a corner within 4 mV, against
       99.7 %, from the same slope spread.
   * - Second output range
     - The sub-1 V range of the specification is not built.

The stretch rows gate nothing. VREF after the search lies within the
stretch band of 1.198 to 1.202 V in all 30 samples, the stretch drift of
40 ppm/C is met at tt, and the stretch headline of 2 mV is missed by
14 of the 30 samples. Only the bandgap core is drawn; the other blocks
are simulated as schematics, and the area of section 11 is an estimate for
them.
