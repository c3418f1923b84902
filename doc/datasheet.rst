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

The core is a Banba current-mode bandgap with pnp_05v5 units at 3:78, held
by a two-stage Miller op-amp, with a 6-bit binary trim of its output
resistor. Its PTAT resistor, its mirror and its pnps are sized for matching,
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
                    ^ CODE[5:0]       |                 |
                    |              ref_decap            v
   FUSE[5:0] --> trim_search <-- decision -- trim_cmp <-- PAD_TRIM
   CLK, RST_N,      |
   TRIM_EN ---------+--> TRIM_CODE[5:0], TRIM_DONE, TRIM_FAIL

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Circuit
   * - bg_core
     - Banba core, 11 x 11 pnp array (3 Q1 and 78 Q2 units in a 9 x 9
       centroid, 40 dummies), R1 and R4 in one interdigitated row of
       1.41 x 30 um res_high_po units, cascoded 80/20 PMOS mirror, op-amp
       bg_opamp and trim bg_trim. Drawn and extracted.
   * - bg_startup
     - Senses VBG and kicks node A and the mirror gates until the core runs.
   * - ref_buffer
     - Folded cascode in unity gain with an NMOS input pair.
   * - ref_decap
     - 20 pF of cap_mim_m3_1 on VREF and 4 pF on VBG.
   * - tap_divider
     - 32 equal res_high_po units from VREF to VSS.
   * - trim_cmp
     - Swap switches, preamplifier, regenerative latch and SR latch.
   * - trim_search
     - Two-pass binary search with swap and average, synthesised for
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
   * - FUSE[5:0]
     - input
     - Trim code in normal mode
   * - TRIM_CODE[5:0]
     - output
     - Averaged code for the fuse block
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

The figures below come from the CI run of commit 028fa49 (``.ci/run`` on a
clean clone), in which every bench simulated the drawn and extracted bandgap
core with the other blocks as schematics. Each is the worst over the runs that
its row covers: the three corners, the supply and temperature ends of each
corner where the row says so, and the fixed-seed mismatch samples.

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
     - 1.2027 V
     - 1.2014 V
     - 1.2022 V
     - 1.2014 to 1.2027 V
   * - VREF after the search, 10 samples a corner
     - 1.196 to 1.204 V
     - 1.2012 to 1.2028 V
     - 1.2015 to 1.2034 V
     - 1.2017 to 1.2035 V
     - 1.2012 to 1.2035 V
   * - Drift, box method, -40 to 125 C
     - 100 ppm/C
     - 23.9 ppm/C
     - 24.6 ppm/C
     - 25.2 ppm/C
     - 25.2 ppm/C
   * - Drift, 10 samples a corner
     - 100 ppm/C
     - 33.8 ppm/C
     - 34.5 ppm/C
     - 33.9 ppm/C
     - 34.5 ppm/C
   * - Largest distance of VREF from 1.200 V, -40 to 125 C
     - 4 mV
     - 2.80 mV
     - 3.37 mV
     - 2.63 mV
     - 3.37 mV
   * - The same, 10 samples a corner
     - 4 mV
     - 4.79 mV
     - 4.52 mV
     - 4.01 mV
     - 4.79 mV
   * - Slope of VREF after the search, sigma of 30 samples at tt
     - 4 ppm/C
     - 8.08 ppm/C
     -
     -
     - 8.08 ppm/C
   * - Tap error against VREF times its fraction, 30 samples
     - 1 mV
     - 0.62 mV
     - 0.60 mV
     - 0.62 mV
     - 0.62 mV
   * - PSRR at VREF, 1 kHz
     - 40 dB
     - 77.6 dB
     - 64.7 dB
     - 64.6 dB
     - 64.6 dB
   * - The same at 1.62 and 1.98 V, -40 and 125 C
     - 40 dB
     - 63.8 dB
     - 64.7 dB
     - 54.9 dB
     - 54.9 dB
   * - Line regulation, 1.62 to 1.98 V, at -40, 27 and 125 C
     - 0.5 mV
     - 0.14 mV
     - 0.08 mV
     - 0.27 mV
     - 0.27 mV
   * - Recovery to 1 mV after a discharged 0.5 pF
     - 70 ns
     - 32.2 ns
     - 38.0 ns
     - 29.8 ns
     - 38.0 ns
   * - The same at the supply and temperature ends
     - 70 ns
     - 41.3 ns
     - 53.8 ns
     - 29.9 ns
     - 53.8 ns
   * - Start-up to 1 % after a 10 us ramp, every end
     - 20 us
     - 14.8 us
     - 16.8 us
     - 12.9 us
     - 16.8 us
   * - Buffer loop phase margin, every end
     - 45 deg
     - 79.7 deg
     - 81.4 deg
     - 77.6 deg
     - 77.6 deg
   * - Core loop phase margin, every end
     - 45 deg
     - 57.5 deg
     - 63.3 deg
     - 47.9 deg
     - 47.9 deg
   * - Supply current, comparator off
     - 520 uA
     - 356.4 uA
     -
     -
     - 356.4 uA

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
(range document, sections 4 and 6).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Term
     - Size
     - Source
   * - Code rounding after the two passes
     - up to 0.9 mV
     - half an LSB of 1.8 mV
   * - Curvature of the core
     - 4.7 to 5.0 mV span
     - no curvature correction, peak near 40 C
   * - Slope spread over mismatch
     - 0.95 mV a sigma at 125 C
     - 8.1 ppm/C sigma, mostly the core mirror and Q1
   * - Supply, 1.62 to 1.98 V
     - 0.27 mV or less
     - line regulation
   * - Comparator residual and settling
     - 0.2 mV
     - comparator offset, decision settling

With the curvature centred, its half span and the rounding take 3.4 mV of the
4 mV, so the corners without mismatch read 2.63 to 3.37 mV, and a sample
whose slope lies one sigma off in the wrong direction reads over 4 mV: 6 of
the CI's 30 samples did. The curvature correction and the search's half LSB
inside the macro are the next changes of the design.

5.4 Curves
----------

The figures below come from ``make plots`` (``doc/plots.py``), which runs the
benches at each corner at its own supply and temperature. They were made on
commit 493d9a6, and the trim transfer on fbafb1f, with the core before its
resize for matching (1:8 pnps, 48/12 mirror, 4 pF Miller capacitor), and were
not made again for the resized core. Its curve against temperature peaks near
40 C where the former one peaked near 50 C, and its LSB is 1.8 mV where the
former one was 2.3 mV; the tables above hold its figures. The drawn core is
shown in ``bg_core_layout.png``, which is the resized one.

.. image:: vref_temperature.png

VREF against temperature with the code found at 27 C, three corners and
three mismatch samples each.

.. image:: trim_transfer.png

VBG against the trim code at 27 C, all 64 codes. One step is 0.99 to 1.01
LSB at every corner.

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
2. Force PAD_TRIM to 1.2028 V through the tester's source (1 kohm in the
   characterisation).
3. Hold RST_N low, raise TRIM_EN, run CLK at 100 kHz, then release RST_N.
4. Wait 14 CLK periods (140 us). The search resolves one bit a period, six
   in pass A and six in pass B with SWAP high, then sets TRIM_CODE and
   raises TRIM_DONE.
5. Read TRIM_CODE[5:0] and TRIM_FAIL while TRIM_DONE is high.
6. Blow the fuses with TRIM_CODE only if TRIM_FAIL is low. A part with
   TRIM_FAIL high is rejected.
7. Lower TRIM_EN. The comparator turns off, and the core takes its code from
   FUSE.

The whole trim takes about 0.2 ms of tester time after power-up.

6.2 Target
----------

The target is 1.2028 V, which is 1.200 V plus half an LSB (0.9 mV) plus
1.9 mV. A binary search on a sign decision returns the code below the target,
so the half LSB centres the result. The further 1.9 mV moves the curve of
VREF against temperature towards 1.200 V: the curve peaks near 40 C, so its
27 C value lies near the top of its 5 mV span. Centring the span needed 2.3
mV at the nominal corners, but the search can leave VREF at 27 C as high as
the target, which must stay clear of the 1.204 V limit.

6.3 TRIM_FAIL
-------------

TRIM_FAIL rises with TRIM_DONE when either pass ends at code 0 or 63, or when
the two passes differ by more than 4 codes. This catches a floating pad, a
dead or stuck comparator, a swap switch that does not swap, and a target out
of the trim's reach. TRIM_CODE is (A + B + 1) >> 1 of the two pass results A
and B. TRIM_CODE keeps its last value after TRIM_EN falls, and a new search
clears it.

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

VREF is within 1 % of its final value 17 us or less after the start of a
10 us supply ramp at every corner and supply and temperature end. The
start-up circuit senses VBG and kicks the core until it runs, and lets go of
it through a 1 pF capacitor so that the release is smooth. It also pulls the
core out of the states in which the pnps carry no current. FUSE must be valid
before VREF is used, because the core takes its code from FUSE whenever no
search runs. Starts with the op-amp's offset at plus and minus 4 sigma and
from both forced degenerate states reach VBG of 1.159 V or more at every
corner and supply and temperature end (row ``dr14_startup_forced``).

9. Real-number model
====================

``rtl/restap_model.sv`` is a real-number SystemVerilog model of the macro for
chip-level simulation. Module ``restap_model`` has the macro's pins, with the
supply, the temperature, PAD_TRIM, VREF and the taps as ``real`` ports, and it
contains the search's own RTL. Its analog part, ``restap_analog``, computes

.. code-block:: text

   VT(T)        = k T / q
   VEB(T)       = vg0 - (vg0 - veb_nom) T/T0 - (eta - 1) VT ln(T/T0)
   VBG(T, code) = (1 + lsb (1 + lsb_tc (T - 27)) (code - 32))
                  (a (1 + a_tc (T - 27)) VEB(T) + b VT(T))
   VREF         = buf_gain VBG + buf_offset + buf_offset_tc (T - 27) + line (VDD - 1.8)
   VREFk        = VREF / k (1 + tap_errk)

and latches the comparator's decision on the falling edge of CLK, with the
offset cmp_offset and the inputs exchanged while SWAP is high. VREF is 0
until VDD has stayed above 1.5 V for t_start.

The parameters are set from a text file of ``name value`` lines with the
task ``load_parameters``, or one by one with ``set_parameter``. The bench
``model`` fits them at each corner to transistor runs of the whole macro at
codes 0, 32 and 63 (``benches/model_fit.py``), and writes them to
``parameters.txt`` in its run folder, which can be loaded as it is. It then
compares the model with the transistors at codes 10, 25 and 42 from -40 to
125 C in 15 C steps. The defaults of the file are the typical parameters of
the core before its resize for matching, so a chip-level run of the resized
core loads the ``parameters.txt`` of the bench at its corner.

The table gives the model's agreement and the trim yield taken on it in the
same CI run. The yield bench fits the model to eight transistor mismatch
samples at each corner (seeds 7001 to 7008), draws 2,000 instances with the
samples' mean and covariance (seed 7002), and trims each with the RTL search
through the model's comparator and a pad at 1.2028 V. An instance passes with
TRIM_FAIL low, VREF within 1.196 to 1.204 V at 27 C and a drift of 100 ppm/C
or less.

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
     - 0.22 mV
     - 0.25 mV
     - 0.18 mV
   * - Trim yield of 2,000 instances
     - 99.7 %
     - 100 %
     - 99.75 %
     - 100 %
   * - Instances within 4 mV of 1.200 V from -40 to 125 C
     -
     - 91.6 %
     - 85.0 %
     - 93.0 %
   * - Comparator offset sigma of the samples
     -
     - 0.54 mV
     - 0.54 mV
     - 0.59 mV

The fit's own agreement at codes 0, 32 and 63 is within 0.46 mV. The yield
run rests on eight transistor samples a corner, a covariance of rank 7 at
most, so its share of instances within 4 mV is an estimate for the terms
that those samples spread. Between the
fitted codes the model takes the trim as binary-weighted, which the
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
     - 4892.1 ns
   * - Worst hold slack, slow and fast corners
     - 0 ns
     - 0.231 ns
   * - Standard cells, tap cells included
     -
     - 339
   * - Standard-cell area
     -
     - 2616.3 um^2
   * - Block outline
     -
     - 74.2 um x 74.2 um

The comparator's decision is strobed on the falling edge of CLK and taken on
the rising edge, so its path has half a period. The self-checking testbench
of the search (``tests/logic/tb_trim.sv``) made 5973 checks with no failure,
on the RTL and on the routed netlist with the kit's cell models, and the
reset test found no unknown output after reset.

11. Area
========

The drawn bandgap core (pnp array, resistors, op-amp, mirror, trim and their
wiring) is 154,310 um^2, from its sign-off run, and 5.6 times the area of its
devices (27,600 um^2, with each pnp counted at its 6.44 um pitch). The other
blocks are not drawn yet. Their device area, summed from the netlists, is
3,700 um^2 for the buffer, 3,600 um^2 for the divider, 700 um^2 for the
comparator with its capacitors, 550 um^2 for the start-up circuit, and
11,800 um^2 of MIM capacitance for the decoupling. With the core's ratio of
drawn area to device area (5.6) for the first four, and the MIM arrays at
1.15 times their plate area, the whole macro is estimated at 216,000 um^2
(0.22 mm^2), plus the trim logic's 2,600 um^2 of standard cells. The estimate
is not a drawn figure.

12. Known limits
================

The items below are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Headline over mismatch
     - 4.79 mV at worst over the CI's 30 samples, 6 of them over 4 mV. The
       corners without mismatch read 3.37 mV at worst.
   * - Slope of VREF after the search, sigma at tt
     - 8.08 ppm/C over 30 samples against 4 ppm/C, after three recorded
       attempts. The core mirror's share is at the limit of its 20 um
       channel (range document, section 6).

The stretch rows gate nothing. VREF after the search misses the stretch band
of 1.198 to 1.202 V by up to 1.5 mV in 19 of 30 samples, and the stretch
headline of 2 mV is missed by every sample. Only the bandgap core is drawn;
the other blocks are simulated as schematics, and the area of section 11 is
an estimate for them.
