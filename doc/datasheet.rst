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

The core is a Banba current-mode bandgap with pnp_05v5 units at 1:8, held by
a two-stage Miller op-amp, with a 6-bit binary trim of its output resistor.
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
     - Banba core, 3 x 3 common-centroid pnp array with a dummy ring,
       res_high_po resistors, cascoded PMOS mirror, op-amp bg_opamp and trim
       bg_trim. Drawn and extracted.
   * - bg_startup
     - Senses VBG and kicks node A and the mirror gates until the core runs.
   * - ref_buffer
     - Folded cascode in unity gain with an NMOS input pair.
   * - ref_decap
     - 20 pF of cap_mim_m3_1 on VREF and 5 pF on VBG.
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

The figures below come from the CI run of commit e8d3420 (``.ci/run`` on a
clean clone), in which every bench simulated the drawn and extracted bandgap
core with the other blocks as schematics. Each is the worst over the runs that
its row covers: the three corners, the supply and temperature ends of each
corner where the row says so, and the fixed-seed mismatch samples. The
schematic column comes from ``signoff sim --schematic`` runs of the same
cells, named in the README, and is left empty where none was made.

5.1 Reference
-------------

The table gives the reference's figures against the specification's limits.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Schematic, worst
     - Extracted, worst
   * - VREF after the search, 27 C
     - 1.196 to 1.204 V
     - 1.2011 V
     - 1.2014 V
     - 1.2007 V
     -
     - 1.2014 V
   * - VREF after the search, 10 samples a corner
     - 1.196 to 1.204 V
     - 1.2007 to 1.2025 V
     - 1.2004 to 1.2025 V
     - 1.2003 to 1.2029 V
     -
     - 1.2029 V
   * - Drift, box method, -40 to 125 C
     - 100 ppm/C
     - 26.6 ppm/C
     - 27.7 ppm/C
     - 26.0 ppm/C
     -
     - 27.7 ppm/C
   * - Drift, 10 samples a corner
     - 100 ppm/C
     - 45.1 ppm/C
     - 42.8 ppm/C
     - 48.1 ppm/C
     -
     - 48.1 ppm/C
   * - Largest distance of VREF from 1.200 V, -40 to 125 C
     - 4 mV (headline)
     - 3.74 mV
     - 3.63 mV
     - 4.07 mV
     -
     - 4.07 mV, unmet
   * - The same, 10 samples a corner
     - 4 mV (headline)
     - 5.19 mV
     - 5.02 mV
     - 5.34 mV
     -
     - 5.34 mV, unmet
   * - Tap error against VREF times its fraction, 30 samples
     - 1 mV
     - 0.56 mV
     - 0.56 mV
     - 0.55 mV
     -
     - 0.56 mV
   * - PSRR at VREF, 1 kHz
     - 40 dB
     - 78.6 dB
     - 61.2 dB
     - 64.6 dB
     - 60.8 dB
     - 61.2 dB
   * - The same at 1.62 and 1.98 V, -40 and 125 C
     - 40 dB
     - 61.4 dB
     - 61.2 dB
     - 55.9 dB
     - 55.5 dB
     - 55.9 dB
   * - Line regulation, 1.62 to 1.98 V, at -40, 27 and 125 C
     - 0.5 mV
     - 0.12 mV
     - 0.16 mV
     - 0.26 mV
     - 0.25 mV
     - 0.26 mV
   * - Recovery to 1 mV after a discharged 0.5 pF
     - 70 ns
     - 28.1 ns
     - 32.0 ns
     - 26.3 ns
     - 32.1 ns
     - 32.0 ns
   * - The same at the supply and temperature ends
     - 70 ns
     - 35.4 ns
     - 44.9 ns
     - 26.5 ns
     - 45.0 ns
     - 44.9 ns
   * - Start-up to 1 % after a 10 us ramp, every end
     - 20 us
     - 14.0 us
     - 14.8 us
     - 13.0 us
     - 15.2 us
     - 14.8 us
   * - Buffer loop phase margin, every end
     - 45 deg
     - 79.2 deg
     - 80.8 deg
     - 77.2 deg
     - 77.2 deg
     - 77.2 deg
   * - Core loop phase margin, every end
     - 45 deg
     - 63.9 deg
     - 67.9 deg
     - 58.5 deg
     - 60.1 deg
     - 58.5 deg
   * - Supply current, comparator off
     - 520 uA
     - 408.5 uA
     -
     -
     - 407.9 uA
     - 408.5 uA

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
(range document, section 4).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Term
     - Size
     - Source
   * - Code rounding after the two passes
     - up to 1.15 mV
     - half an LSB of 2.29 mV
   * - Curvature of the typical core
     - 5.3 mV span
     - no curvature correction
   * - Slope spread over mismatch
     - half-span 2.0 to 4.1 mV
     - resistors, pnps and mirror
   * - Supply, 1.62 to 1.98 V
     - 0.26 mV or less
     - line regulation
   * - Comparator residual and settling
     - 0.3 mV
     - comparator offset, decision settling

The curvature alone takes 2.65 mV of the 4 mV when it is centred, so the
headline holds only where the code rounding falls the right way. The
typical corners read 3.63 to 4.07 mV, and 81 of 150 mismatch samples of the
longer run read more than 4 mV (range document, section 5). A finer trim or
a curvature correction would close it.

5.4 Curves
----------

The figures below come from ``make plots`` (``doc/plots.py``), which runs the
benches at each corner at its own supply and temperature. They were made on
commit 493d9a6, and the trim transfer on fbafb1f, with the same circuits as the
CI run above. The drawn core is shown in ``bg_core_layout.png``.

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
2. Force PAD_TRIM to 1.2021 V through the tester's source (1 kohm in the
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

The target is 1.2021 V, which is 1.200 V plus half an LSB (1.1 mV) plus
1.0 mV. A binary search on a sign decision returns the code below the target,
so the half LSB centres the result. The further 1.0 mV centres the curvature
of VREF against temperature on 1.200 V: the typical curve peaks near 50 C,
and the middle of its span lies about 2.3 mV below its 27 C value. A larger
shift moved some samples too near the 1.204 V limit at 27 C (range document,
section 4).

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

VREF is within 1 % of its final value 15 us or less after the start of a
10 us supply ramp at every corner and supply and temperature end. The
start-up circuit senses VBG and kicks the core until it runs, and lets go of
it through a 1 pF capacitor so that the release is smooth. It also pulls the
core out of the states in which the pnps carry no current. FUSE must be valid
before VREF is used, because the core takes its code from FUSE whenever no
search runs. Starts with the op-amp's offset at plus and minus 4 sigma and
from both forced degenerate states reach VBG of 1.205 V or more at every
corner (row ``dr14_startup_forced``).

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
compares the model with the transistors at codes 10, 25 and 50 from -40 to
125 C in 15 C steps. The typical parameters are the defaults of the file.

The table gives the model's agreement and the trim yield taken on it in the
same CI run. The yield bench fits the model to eight transistor mismatch
samples at each corner (seeds 7001 to 7008), draws 2,000 instances with the
samples' mean and covariance (seed 7002), and trims each with the RTL search
through the model's comparator and a pad at 1.2021 V. An instance passes with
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
   * - Model against transistors, codes 10, 25 and 50, -40 to 125 C
     - 1 mV
     - 0.27 mV
     - 0.30 mV
     - 0.21 mV
   * - Trim yield of 2,000 instances
     - 99.7 %
     - 100 %
     - 100 %
     - 100 %
   * - Instances within 4 mV of 1.200 V from -40 to 125 C
     -
     - 54.6 %
     - 54.6 %
     - 58.6 %
   * - Comparator offset sigma of the samples
     -
     - 0.54 mV
     - 0.54 mV
     - 0.59 mV

The fit's own agreement at codes 0, 32 and 63 is within 0.47 mV. Between the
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
wiring) is 104,885 um^2, from its sign-off run. The other blocks are not
drawn yet. Their device area, summed from the netlists, is 3,700 um^2 for the
buffer, 3,600 um^2 for the divider, 700 um^2 for the comparator with its
capacitors, 550 um^2 for the start-up circuit, and 12,300 um^2 of MIM
capacitance for the decoupling. With the ratio of drawn area to device area
of the core (6.9) for the first four, and the MIM arrays at 1.15 times their
plate area, the whole macro is estimated at 178,000 um^2 (0.18 mm^2), plus
the trim logic's 2,600 um^2 of standard cells. The estimate is not a drawn
figure.

12. Known limits
================

The items below are open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - Headline, typical corners
     - 4.07 mV at ff_hot against 4 mV (3.74 mV at tt, 3.63 mV at ss_cold).
       Out of reach with a 6-bit trim and no curvature correction after
       three recorded attempts (range document, section 4).
   * - Headline over mismatch
     - 5.34 mV at worst over the CI's 30 samples, and over 4 mV in 81 of
       150 samples of the longer run. Same cause.

The stretch row on VREF after the search (1.198 to 1.202 V) is missed by up to
0.9 mV in 12 of 30 samples. The stretch rows gate nothing. Only the bandgap
core is drawn; the other blocks are simulated as schematics, and the area of
section 11 is an estimate for them.
