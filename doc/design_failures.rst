.. ---------------------------------------------------------------------------
.. design_failures.rst  Design failures met while building restap
.. ---------------------------------------------------------------------------

=======================
restap design failures
=======================

Each failure below was seen in simulation of the schematic while the first
cuts were built. Each entry gives what was seen, its cause and the fix that
stands in the sources now. A figure of the failing state comes from a
``signoff sim`` run of the bench named, at tt unless a corner is named, made
while the block was built. A figure of the fixed circuit comes from the CI run
of commit 03b633b on 2026-12-25 unless the entry names another run. The
figures of 1.10 to 1.12 come from ``signoff sim`` runs of the benches named
over the three corners, 1.62 and 1.98 V and -40 and 125 C.

1. Bandgap core
===============

1.1 Core latched with its mirror fully on
-----------------------------------------
The core settled with the mirror gates near VSS and VBG near VDD. The
op-amp's second-stage PMOS could not pull its output above the sink, which
was biased from the same mirror and grew with it. XM5 of bg_opamp was made
many times stronger than its sink, so the op-amp can always lift the mirror
gates.

1.2 Mirror threshold too high for 1.62 V
-----------------------------------------
pfet_01v8 has a threshold near 1.06 V at tt and 1.25 V at ss and -40 C,
which left no headroom for the mirror at 1.62 V. The mirrors M1 to M6 use
pfet_01v8_lvt.

1.3 Start-up left the core dead with the op-amp inputs at VSS
--------------------------------------------------------------
With node A and node B at VSS the op-amp's first stage had no input common
mode, FIRST floated and the start-up's pull on the mirror gates was undone.
The start-up now feeds the op-amp bias (XMI into OPBIAS) and kicks current
into node A (XMA) until VBG has risen, so the op-amp sees the right sign.

1.4 Core loop unstable
----------------------
The first cut of the core loop had a phase margin of -31 degrees. The
second-stage gate was made smaller, the tail current was lowered and the
Miller capacitor was set to 3.6 pF with an 84 kohm nulling resistor.

1.5 Second loop through the op-amp bias
----------------------------------------
The op-amp's bias came from the core mirror, which closes a positive loop
through the sink and cut the phase margin to 45 degrees. The source of M4,
which feeds the bias, was degenerated with eight resistor units. A sink fed
from a resistor instead of the mirror had been tried first, and made the
offset follow VDD (PSRR at VBG 44 dB).

1.6 PSRR at VBG of 38 dB
------------------------
The output conductance of M3 against M1 let VDD reach VBG. Twelve resistor
units in the drains of M1 and M2 and channels of L = 12 um raised the PSRR
at VBG above 46 dB at the three corners. Sixteen units pushed M1 into triode
at ss_cold and the PSRR fell to 24 dB. The resistor units were later removed
(1.10).

1.7 Drift tilt at 1.62 V
------------------------
With M3 at W/L of 1 the core drifted 75 ppm/C at 1.62 V, because M3's drain
voltage moves with temperature. W/L of 4 brought it in line with the other
supplies.

1.8 Drift differed between codes 0 and 63
------------------------------------------
With narrow trim units the switch and contact resistance of the trim tilted
the curve, and codes 0 and 63 differed by 7 ppm/C. The trim units are now as
wide as the Rout units and share their contact resistance ratio, which left
3.0 ppm/C at tt.

1.9 Trim decisions taken before VREF had settled
-------------------------------------------------
VBG carries 5 pF, and with single Rout units its source resistance of about
270 kohm gave a time constant near 1.4 us. The search sets a trial code on the
rising clock edge and the comparator decides on the falling edge 5 us later,
so VREF was still 1.68 mV from its final value at the first decision and
0.75 mV after a 16-LSB step. Rout is now two units a step and M3 two devices,
which halves the source resistance at the same VBG for 4.4 uA more. The
largest remaining error is 0.05 mV at tt.

1.10 PSRR at VBG of 25.6 dB at 1.62 V and 125 C
-----------------------------------------------
Over the whole supply and temperature range the drain resistors of 1.6 did
not hold. At ff, 125 C and 1.62 V only 0.42 V lay across M3 while M1 and M2
had 0.73 V, because node A follows VEB (0.50 V hot, 0.82 V cold), and the
PSRR at VBG was 25.6 dB (24.3 dB at VREF). A passive lvt cascode on all four
mirror outputs, biased a fixed drop below VDD, was tried with several splits
of the headroom and gave 21 to 32 dB at 1.62 V, because either the mains or
M3's cascode ran near triode and C3 then followed VDD. M1 and M2 now keep
passive cascodes, and a two-stage amplifier holds M3's drain C3 at M1's
drain CA, so all outputs see the same VSD. A single-stage version lost its
gain at ss and -40 C, where its NMOS pair's tail sits too close to the
cascode gate it must reach (29 dB), and the second stage was added. The PSRR
at VBG is 59 dB or more at every corner, 1.62 and 1.98 V, -40 and 125 C.

1.11 Drift at codes 0 and 63 apart by up to 25 ppm/C
----------------------------------------------------
At 1.62 V the drift at code 63 differed from that at code 0 by 11 ppm/C at
ss_cold and 19.5 ppm/C at ff, because M3 had less headroom at the higher VBG.
The regulation of 1.10 removed the supply dependence and left 5.0 ppm/C at
ff, from the trim switches' on-resistance, whose temperature coefficient is
not that of the poly. The switches were doubled in width, which leaves
2.8 ppm/C or less at every corner and supply.

1.12 Core loop phase margin of 46.8 degrees
-------------------------------------------
At ff, 125 C and 1.62 V the core loop had 46.8 degrees with 3.6 pF and
84 kohm. Doubling the op-amp's sink lowered it to 38.8 degrees. A Miller
capacitor of 4.2 pF with 116 kohm gave 61.8 degrees or more, but core and
start-up then oscillated after the start from the R4-only state at ss, -40 C
and 1.98 V (VBG 1.13 and 1.46 V at the end of the forced starts). The
capacitor stays at 3.6 pF and the nulling resistor is 16 units (about
116 kohm), which gives 54.6 degrees or more and clean starts. The LC-break
bench core_loop_lc reads the same crossover within 7 % and a phase margin
10 to 19 degrees higher, because the op-amp output is left without the
mirror-gate load above a few hertz.

1.13 Forced start ends in a relaxation cycle at ss, -40 C and 1.98 V
--------------------------------------------------------------------
With 3.6 pF, the 16-unit nulling resistor and the tail at half the bias, both
starts from the R4-only state of startup_forced at ss_cold, -40 C and 1.98 V
ended in a cycle of VBG (1.01 V at 60 us, and 0.56 to 1.47 V over the last
15 us in a copy of the deck). The core overshoots, the op-amp turns the mirror
off, the op-amp bias from M4 falls with it, and VBG drops below the sense
trip, so the kick starts again. A narrower tail alone (1.5 um) cleared that
crossing but made the starts with -2.8 mV of offset cycle at ff, -40 C and
1.98 V and at tt, -40 C and 1.98 V. A wider XM5 (43 um), a tail of 1.75 um,
a sink of 96 um and capacitors of 3.7 to 4.0 pF failed at one of those
crossings as well. The tail (1.5 um) and the sink (48 um) are now scaled
down together, so XM5 keeps the load's current per square. All 72 forced
starts (three corners, 1.62 and 1.98 V, -40 and 125 C, three states, plus
and minus 2.8 mV) end at the working point, with VBG flat over the last
15 us. The core loop has 56.8 degrees or more, and 56.2 degrees with the
wire loads of the first extraction (277 fF on OPOUT, 121 fF on PG, 68 fF on
NA and NB, 55 fF on VBG) added to a copy of the stability bench.

2. Core op-amp
==============

2.1 Input offset sigma 0.84 mV
------------------------------
The first pair (W L of 160 um^2) and a weak-inversion load gave 0.84 mV
sigma over 30 samples. The pair was enlarged to 320 um^2 and the load was
put in strong inversion (W/L of 0.5), so its mismatch reaches the input
divided by the gm ratio. The offset sigma is now 0.59 mV.

2.2 DC gain of 76 dB
--------------------
A long second stage cost gain at the operating current. XM5 was shortened to
L = 2 um.

2.3 Systematic offset of -4.9 mV at ff and 125 C
-------------------------------------------------
A strong-inversion load against a weak-inversion XM5 (W/L of 48) put FIRST
away from MIR's voltage, and the offset grew with temperature. The macro
drifted 56 ppm/C at tt and 182 ppm/C at ff. Matching the density with a
small XM5 (W/L of 4 at twice the bias) cut the offset but left the core loop
35 to 41 degrees of phase margin, because XM5's gm sets the second pole. XM5
now runs at the load's current per square with W/L of 16 at eight times the
bias. The systematic offset
is 0.26 mV at tt and the drift at tt is 22.5 ppm/C.

2.4 Drift spread over mismatch
------------------------------
Over 10 samples at tt the drift at mid code spreads from 23.8 to 46.8 ppm/C.
In a copy of core_block the threshold draw of chosen devices was set to zero
within each sample, and the end-to-end slope of VBG over -40 to 125 C was
compared. The slope has a sigma of 20.9 ppm/C. Removing the draw of the whole
op-amp moved the slope by 2.6 ppm/C rms (0.3 ppm/C from the input pair, 2.5
ppm/C from the load), and removing that of the core mirror and its cascodes
moved it by 9.9 ppm/C rms. With both removed the sigma is still 19.2 ppm/C,
which leaves the resistors and the pnps as the main cause. A constant op-amp
offset shifts VBG by Rout/R1 times its value and leaves the slope unchanged,
so a larger input pair would not narrow the spread.

3. Start-up
===========

3.1 Model check failure at ss
-----------------------------
The ss model of nfet_01v8 at W = 0.42 um and L = 20 um fails its own
parameter check (Pclm). XMSN is 0.5 um wide.

3.2 Relaxation oscillation at ss_cold
-------------------------------------
A strong pull-down on PG against the slew-limited op-amp made the core start,
overshoot, trip the start-up again and oscillate. XMK was made weak and long,
XMA was moved to lvt, the op-amp tail current was doubled and the nulling
resistor set to 84 kohm.

3.3 Start-up time of 22 us at ss_cold
-------------------------------------
The op-amp's slew into the 3.6 pF Miller capacitor set the start-up time.
Doubling the tail brought it under the 20 us limit, and it is 12.2 us at
ss_cold now.

3.4 Sense trip below the false state at 1.62 V
----------------------------------------------
With a standard pfet pull-up the VBG sense tripped at 0.57 V at ss, -40 C and
1.62 V, below the false state (VBG near 0.6 V). A trim run at ss_cold found
that state at -20 C in one mismatch sample, and the start-up stayed off. The
pull-up is pfet_01v8_lvt, which puts the trip between 0.74 and 0.97 V over the
three corners, 1.62 to 1.98 V and -40 to 125 C, in a DC sweep of the sense
inverter alone.

3.5 Forced offset wiped out the corner shift
--------------------------------------------
The forced-start bench set the op-amp device's delvto outright. The kit
carries its ss and ff shifts, and the mismatch draw, in that same parameter,
so at ss the bench forced about 19 mV instead of 2.8 mV and VBG ended near
1.0 V. The bench now adds the offset to the device's own delvto.

3.6 Start-up oscillation after the higher trip
----------------------------------------------
With the trip raised, the core had passed its working current by the time
the kick was released. The op-amp then turned the mirror off, the core fell
below the trip, and core and start-up oscillated with a period near 1.3 us at
tt and ff, most of all at 1.98 V. A ratioed mirror leg into node A and a lower
trip were tried and still oscillated at 1.98 V. The kick now turns on fast and
fades over a few microseconds (a weak pull-up on KICKB into 0.5 pF). In a
copy of the forced-start deck, 40 starts from both forced states (tt at 1.8 V,
ss and ff at 1.62 and 1.98 V, -40 and 125 C, plus and minus 2.8 mV of op-amp
offset) all reached the working point within 60 us.

3.7 Start-up cycling of the extracted core at -40 C and 1.98 V
-------------------------------------------------------------
With the core drawn and extracted, the forced starts from the all-off state
at ss_cold and tt, -40 C and 1.98 V ended with VBG between 0.67 and 0.83 V,
in a cycle with the start-up, while the schematic started cleanly. The
layout adds about 100 fF to OPBIAS and the op-amp's first stage, which slows
the op-amp bias as it follows the mirror. The kick now fades into 1 pF
instead of 0.5 pF, so the op-amp bias is fed longer while the core settles.
All 72 forced starts then end above 1.205 V, and the bench reads the lowest
VBG over the last 10 us of each start, so a cycle can't pass as a start.

4. Reference buffer
===================

4.1 MIM capacitors on the taps
------------------------------
Decoupling capacitors on the taps made the tap error after a DAC switch worse
(14.6 mV), because they share charge with VREF through the divider. The taps
carry no capacitors, and the divider current was raised instead.

The entries below were met over the whole supply and temperature range, with
``--at "vdd=1.62,1.98" --at "temp=-40,125"`` on the three corners. Their
figures of the fixed circuit come from ``signoff sim`` runs of the named
benches on the schematic, not from a CI run.

4.2 Slow load recovery at 125 C
-------------------------------
VREF took 65.2 ns to come back within 1 mV of a discharged 0.5 pF load at
ss_cold, 125 C and 1.62 V (bench load), against 29 to 46 ns at -40 C. From
-40 to 125 C the core current falls by 8 %, and the input pair's gm falls
with it and with temperature, by a third in all. The tail was raised from 200 to 240 uA
and the pair from 40 to 64 um. The worst recovery is 45.9 ns at the same
crossing, and the pair's gm is 1.95 mS or more in buffer_ol.

4.3 Output cascode in triode
----------------------------
At ff, 125 C and 1.62 V, XM6 had 0.18 V across it against a VDSAT of 0.20 V.
VDD - VREF of about 0.42 V must hold XM4 and XM6, and the diode that biased
the cascode gates let VSD of XM4 move from 0.16 to 0.27 V over the corners.
The cascode gate is now set by a replica of XM5 in series with six resistor
units carrying the core current, so VSD of XM3 and XM4 stays between 0.17 and
0.19 V. XM3, XM4 and XM6 run at lower current density. In an operating point of
the whole macro, every device of the buffer keeps 68 mV or more above its VDSAT
over the three corners, 1.62 and 1.98 V, and -40 and 125 C.

4.4 Buffer supply rejection of 40 dB
------------------------------------
With VBG held at 1.2 V through 200 kohm and a 5 uA bias, as in buffer_ol,
the buffer alone passed VDD to VREF at -40.5 dB at 1 kHz (ff, 125 C,
1.62 V). Three paths set it. The bias sinks XMB1 and XMB2 moved NBP and NBCP
against VDD. XM6 near the edge of saturation let FOLDB follow VREF instead of
VDD, so the output conductance of XM4 and XM4L injected current into VREF
that XM3 did not cancel. The sinks are cascoded, XM3, XM4 and XM4L have
L = 1 um, and the cascodes L = 1.5 um. The worst rejection in that deck is
now 57.3 dB (ss, 125 C, 1.62 V).

4.5 Bias dead with the cascoded sink
------------------------------------
NBCN, the gate of the sink's cascode XMB1C, is made from NBP through XMPB3. A
deck of the whole macro started with NBP and NBCP at VDD and NBCN at VSS
stayed there, with VBG at 1.2 V and VREF near 0 V after 100 us, at ss and ff,
-40 and 125 C, 1.62 V. The long start leg XMB1S pulls NBP down without the
cascode, and from the same state VREF reaches its working point at every
corner, supply and temperature of the range.

5. Trim comparator
==================

5.1 Bias starved at ss_cold
---------------------------
The bias switch sits at the diode's gate, and a standard-threshold switch
passed only 3 uA of the 5 uA bias at ss_cold. The switch is nfet_01v8_lvt.

5.2 Tail current 15 % high
--------------------------
One wide tail device ran 15 % above sixteen units, because of the
narrow-width shift of the unit's threshold. The tail is built of sixteen unit
instances.

5.3 Noise at ff_hot
-------------------
The preamp's wide noise band put the input noise above the budget at ff and
125 C. 200 fF on each preamp output narrows the band to about 30 MHz, and
also soaks up the latch kickback.

5.4 Decisions inverted in simulation
------------------------------------
With ngspice's default trtol the time step through the latch regeneration was
too long, and 2 mV decisions came out inverted. Every bench with the latch
sets trtol=1, which agrees with a fixed 0.2 ns step.

6. Tools
========

6.1 Icarus in d_cosim
---------------------
Icarus under d_cosim runs one analysis a process, and the trim bench needs
the search and then a temperature sweep in one session. The search runs in
Verilator through ngspice's vlnggen instead.

6.2 FUSE not seen by the logic
------------------------------
A d_cosim output is not evaluated in an operating point, and the logic sees
FUSE only when a bridge input changes. Each drift point is a short transient
in which FUSE steps at 1 us.

6.3 Control-block measurements
------------------------------
A .meas in the deck is not a vector when the analysis runs from the control
block, ``let`` vectors are lost with each new plot, and ``>`` inside ``let``
is a redirection. The benches measure in the control block, keep loop state
in variables, and compare with ``gt``.

6.4 Comparator offset rows not read
-----------------------------------
The comparator bench printed its offset twice a run, once for each SWAP
state, so the sigma row over mismatch samples had two values a sample and no
statistic. The systematic offset of 0.001 mV was also refused as a figure in
the wrong unit. The sigma row now reads the signed offset with SWAP low, and
the bench declares its offsets as printed in mV.

6.5 Line sweep lost on the extracted core
-----------------------------------------
The line bench swept the supply with a DC analysis from 1.62 to 1.98 V, and
with the extracted core it landed off the working point at tt and ff_hot
(236.6 mV in the CI run of 41589e0), while the schematic read 0.25 mV at
worst. Starting each sweep at the corner's own supply and stepping to each
end did not help (213.9 mV at tt and -40 C, 148.7 mV at ff_hot and 27 C).
Cause: under the sign-off's simulator settings (ngspice's ngbehavior=hsa)
the Newton iteration from the previous sweep point fails at every point of
the core's DC sweeps, on the schematic too, so each point is solved afresh
through gmin stepping and can land in another state. Without that setting
the same deck needs gmin stepping at 9 of 104 points. Fix: the supply now
moves in a transient, down to 1.62 V and up to 1.98 V at 9 mV/us with 20 us
holds, as a supply moves on a chip. On the extracted core it reads 0.12 mV
at tt, 0.16 mV at ss_cold and 0.26 mV at ff_hot in the CI run of 1c343b2,
and 0.16 mV at ss_cold, where the old sweep had held.

6.6 Planted trim fault no longer seen
-------------------------------------
The fault trim_bit5_gate patched the schematic of bg_trim. Once the macro
simulated the drawn core, the patch changed nothing that a bench saw, and
dr3_trim_step_min stayed met (CI run of 41589e0). Fix: the fault is planted
in layout/bg_core.tcl, where the bit-5 switches take their gates from CODE5
instead of their inverter. On the patched and extracted core the smallest
step reads -62.4 LSB at ss_cold and -40 C (a ``signoff sim`` run of
``core_trim_steps`` on a patched copy), and the CI run of 1c343b2 catches it.

6.7 Sign-off time of the macro
------------------------------
The macro's sign-off took 2243 s of the 2353 s CI run of 41589e0. The sum of
run times was near 17,000 s: 6,400 s for core_block, whose three DC
temperature sweeps ran for each of its 45 runs, though 42 of them judge only
VBG and its rejection, and 6,400 s for trim, of which about four fifths was
the drift loop of 34 short transients. Cause: each point of a DC sweep is
solved afresh (6.5), and a transient point starts from a new operating point.
Fix: the drift at three codes is its own bench, core_tc, run at the three
corners only; core_block keeps the operating point and the .ac. The trim
drift loop takes 12 points 15 C apart; on the 34 drift files of the CI run of
41589e0 that reads the box drift at most 0.15 ppm/C and the headline error at
most 0.02 mV lower than 5 C steps. A trim run now takes 78 s at tt (188 s
before), core_block 4 s, and the whole CI run of 1c343b2 took 1231 s.

7. Real-number model
====================

7.1 Trim and buffer taken as ideal
----------------------------------
The first fit scaled VBG by one step per code and added a fixed buffer
offset. Against the transistors at tt it missed VREF by up to 1.2 mV at codes
10 and 50 and by 1.5 mV at code 0 at 125 C. Cause: the buffer's closed-loop
gain is 0.987, so VREF - VBG moves by 0.9 mV from code 0 to 63; the step per
code falls by 0.7 % from -40 to 125 C; and R4 and Rout differ in temperature
coefficient, which left 0.4 mV of the core's curve unfitted. Fix: the model
carries buf_gain, lsb_tc and a_tc, all fitted from codes 0, 32 and 63. The
check at codes 10, 25 and 50 then reads 0.27 mV at tt, 0.30 mV at ss_cold
and 0.22 mV at ff_hot (``signoff sim`` runs of the bench ``model``).

7.2 Line regulation read as zero
--------------------------------
The model bench first read VREF at 1.62 and 1.98 V with ngspice's echo, which
keeps six digits, so both ends read 1.2173 V and the line term came out 0.
Fix: the deck writes VREF and VBG in uV from 1.2 V. The term now reads
8 uV/V at tt.

7.3 Planted model fault broke the layout script
-----------------------------------------------
A first version of the fault for the model check wired the bit-1 inverter's
input to CODE2. CODE1 then had no device, and the layout script stopped at its
port loop, which signoff counts as no catch. The fault now moves the gates of
the bit-1 switches to TG2, which leaves every port connected.

7.4 Yield sample on a false state
---------------------------------
With the mismatch samples of the yield bench swept without the sign-off's
HSPICE compatibility mode, the CI run of fbafb1f stopped at tt: sample 3's
DC sweep in 33 C steps left the working point from -7 C on (VBG 1.09 to
1.12 V). In 15 C steps the same sample followed a false state from -25 C on,
64 mV below the point at -40 C, inside the 1.1 to 1.3 V window, and the yield
read 30 %. The operating point at 27 C of the same sample was right (VBG
1.2257 V). Fix: the samples run with ngbehavior=hsa, which solves each point
afresh, as in the CI run of 027bc8b, and every sweep is also checked for a
step of 10 mV or more between neighbouring points, which no working core
makes. The yield at tt is again 100 % with the same sample spreads as in that
run.

8. Matching of the core
=======================

8.1 Code lines beside high-impedance nodes
------------------------------------------
On the first drawing of the resized core, each LSB step of the search kicked
VBG by 30 mV, and VREF at the comparator's strobe was still 0.56 mV (tt) and
1.04 mV (ss_cold) from its settled value, against 0.23 mV. The schematic moved
by 4 mV and settled within 0.01 mV. Cause: the extracted core put 11 fF from
CODE0 onto AO, the regulation amplifier's first-stage output, through
neighbouring metal2 tracks, and 21 fF from the bit-0 switch gate onto OPBIAS,
through neighbouring metal3 trunks. Fix: the code and trim-gate trunks come
first at the cell's edge with VSS and VDD beside them, and VSS or VDD tracks
stand between these lines and the op-amp and regulation amplifier nets in the
MOS channels. The same step then settles within 0.01 mV on the extraction.

8.2 Core bench from a stale nodeset
-----------------------------------
The core bench took one operating point a temperature, each from a nodeset
of the former core's working point (VBG 1.218 V). On the resized core the
points at ss_cold from -40 to 0 C came out 4 to 5 mV off the curve through
ngspice's transient fallback, and the one at 5 C in the off state, so
core_drift read 6075 ppm/C. Fix: each temperature is a transient from a
supply ramp, twelve points 15 C apart, read after the core has settled. The
drift reads 24.8 to 26.1 ppm/C over the three corners.

8.3 Miller capacitor against the start-up
-----------------------------------------
The 80/20 mirror puts about 6400 um^2 of gate on PG, which brought the core
loop's second pole near its crossover (17 to 32 degrees at ff). A Miller
capacitor of 8 pF gave 61 degrees, but the op-amp's first stage then needed
about 60 us to lift FIRST from the all-off state, so the forced start at
ss_cold, -40 C and 1.62 V read 8 uV at 50 us. A stronger kick into the op-amp
bias (XMI at l=2 to 5) made core and start-up cycle at 1.98 V, and a clamp
from VDD onto FIRST gated by PG found a false operating point (VBG 1.035 V)
at ss_cold, 125 C and 1.98 V. Fix: 6 pF and XMI at l=7. pm_core_range reads
47.9 degrees and every forced start holds VBG at 1.159 V or more on the
extracted core.

8.4 Level of the corners apart
------------------------------
R1 and R4 moved to 1.41 um units while Rout keeps the 0.35 um unit of the
trim's pairs. The narrow unit follows the resistor corner further, so the
untrimmed VBG of ss_cold came 30 mV below tt's and one sample of ss_cold
read 1.1478 V against the row's 1.145 V. Fix: a quad of units (a quarter
unit) at the TRIM end of Rout lifts every corner by 13 mV, which a pair
(27 mV) could not do without pushing ff_hot towards 1.255 V.

8.5 Planted model fault read as a crash
---------------------------------------
On the resized core the fault ``trim_bit1_gate`` was not caught: the model
bench's check sweep at code 50 on the patched core alternated between about
1.13 and 1.23 V from one temperature point to the next, so the bench stopped
on its own working-point check, and signoff counts a crash as no catch.
Solving every point afresh (ngbehavior=hsa) gave the same pattern at 175 s
against 63 s a corner. Codes 26, 42 and 54 of the same patched core swept
smoothly either way, and the clean core's code 50 did too. Fix: the model
checks at codes 10, 25 and 42, where 10 and 42 set bit 1 with bit 2 clear,
and keeps its nominal sweeps without hsa. The clean core reads 0.18 to
0.25 mV against the model (``signoff sim`` of the bench ``model`` on commit
028fa49).

9. Curvature correction
=======================

The failures below were met while the curvature correction of the range
document, section 7, was built, on the schematic unless said.

9.1 Curvature switches at low supply and cold
---------------------------------------------
With transmission gates of 10 um (nfet_01v8_lvt) and 20 um (pfet_01v8_lvt),
code 3 of the curvature trim bent VREF at ss_cold by 3.4 mV and tilted it by
-38 ppm/C, against -0.6 mV and -1.6 ppm/C at tt. The gates sit at node A's
level (0.5 to 0.82 V), so at 1.62 V and -40 C both devices had about 0.1 V of
overdrive and 1 kohm together, falling to 0.2 kohm at 125 C. That change with
temperature is a change of the correction's weight. Fix: 200 um and 400 um
gates, after which ss_cold steps like tt.

9.2 Trim reach after Rout grew
------------------------------
The correction lowers the level by about 130 mV, so Rout first grew by 20 %
and the LSB fell from 1.9 to 1.46 mV, a reach of only plus and minus 46 mV.
Fix: larger trim units, and later R1, R4 and R5 15 % lower (section 9.5).

9.3 Core and start-up cycling at 1.98 V
---------------------------------------
After a forced start at 1.98 V and 125 C the core overshot to 1.6 V, fell
below the start-up's trip (about 0.97 V at that supply), was kicked again
and cycled with a period near 4 us, and the 10 us ramp at tt, 125 C and
1.98 V never settled. A slower kick release (2 pF) and a stronger node-A kick
moved the failure to other crossings (20.8 and 21.7 us of start-up), and a
weaker op-amp or node-A kick, Miller capacitors of 4 or 8 pF, or capacitors
on NJ, E3 or M7's drain did not stop it. It stopped when M7's gates were
filtered from PG, so the fast path from PG through M7 and Q3 into nodes A
and B took part. Fix: M7's gates on PG7 behind 14 units of 0.35 x 6 um (about
3 us), and the start-up's sense pull-down XMSN at 1 um, which lowers its
trip. In the CI run of the working copy ``startup_range`` read 18.1 us at
worst, and ``dr14_startup_forced`` 1.080 V, short of its 1.1 V, on the
extracted core at ss_cold, -40 C and 1.62 V (section 9.9).

9.4 Supply rejection lost through M7
------------------------------------
With a 96 um cascode, M7 ran at 2.5 times M1C's current density, so its VSD
was about 0.15 V at ss, -40 C and 1.62 V, near its saturation edge, and
followed the cascode bias, which moves with VDD. PSRR at VBG fell to 42.5 dB
and the line regulation rose to 1.06 mV. Fix: M7C at 240 um, M1C's current
density, after which they read 56.4 dB and 0.36 mV.

9.5 Bias currents fell with the correction
------------------------------------------
The correction takes about 0.5 uA from each branch, and R4 had grown, so the
mirror current fell by 17 %, and with it the buffer's and the op-amp's bias.
``load_settle_range`` rose from 53.8 to 67.7 ns and ``dr6_decision_settle``
to 0.33 mV, because Rout had grown as well. Fix: R1, R4 and R5 15 % lower
(11, 41 and 7 units), Rout back to 43 pairs. On the schematic the rows then
read 55.1 ns and 0.19 mV. After the LSB grew to 3.1 mV (section 9.8) the CI
run of the working copy read 54.6 ns and, at ss_cold, 0.33 mV against
0.23 mV: the first trial of a search now steps VBG by 100 mV.

9.6 Codes 0 and 63 apart at ff
------------------------------
With the bow gone, a small tilt between codes shows fully in the box drift:
``dr2_drift_codes`` read 6.1 ppm/C at ff_hot. Legs of 2.85 x 6 um have a
temperature coefficient 19 ppm/C below the Rout units, and the half
segment's 512 um switches leaked into TOP at 125 C. Fix: legs of 13.3 um and
switches of 128 um. The row reads 2.2 ppm/C.

9.7 Yield samples on a false DC solution
----------------------------------------
A mismatch sample of the yield run at ss_cold read VBG 0.944 V at 26 C and
0.963 V at 92 C in its temperature sweep, whose points are solved afresh,
while a lone operating point of the same sample read 1.165 V. The core has
DC solutions there that a start does not reach. Fix: the model and yield
decks set a nodeset of 1.2 V on VBG. Not enough: in the CI run of the
working copy a sample at tt read 1.06 V at -7 C, and ``core_tc`` read
347 ppm/C at ss_cold, where its sweeps at code 0 read 1.59 V, on a state
with the mirror gates near VSS, and its sweep at code 32 jumped between
1.10 and 1.18 V. Each point fell back on gmin stepping, which lands where
it may. Fix: every temperature point of ``core_tc`` and of the yield run's
samples, and each of the samples' code ends, is a transient from a supply
ramp, read after 39 us, as ``core.sp`` did already. ``core_tc`` at ss_cold
then read 2.36 ppm/C in 98 s, against 549 ppm/C in 360 s from the fresh
solves (``signoff sim`` on the extracted core), and the yield run at tt
kept every sample on its working point.

9.8 The op-amp offset's weight
------------------------------
The yield run's 20 transistor samples a corner showed the untrimmed level
spread by 20 mV sigma, and 0.95 % of the model instances at ff_hot clipped at
code 0 with an LSB of 2.3 mV. The correction's pair turns the op-amp's offset
into a current between the branches seven times larger than R4 alone did
(range document, sections 7.4 and 7.5). Fix for the yield: an LSB of 3.1 mV.
The offset's share of the slope spread stays open. Part of that spread came
from the false solutions of section 9.7: with each point from a start, the
same 20 samples at tt spread by 10.6 mV sigma (-25.3 to +21.7 mV).

9.9 All-off start short at the slow corner
------------------------------------------
``dr14_startup_forced`` read 1.080 V on the extracted core at ss_cold, -40 C
and 1.62 V (1.098 V in a later ``signoff sim`` run), against 1.1 V: from the
all-off state VBG was still rising at 50 us. The op-amp's output slews on
the 6 pF Miller capacitor with the tail current that the start-up's XMI
feeds into the op-amp bias: PG left VDD only after 20 us and reached the
working point near 48 us. A quarter of M7's gate area moved nothing, so the
slew, not the mirror gates' load, sets the time. Fix: XMI at l = 6 um
instead of 7 um. The same start then settled by 50 us (1.1733 V at worst
over the four crossings of ss_cold), and ``startup_range`` read 15.6, 17.8
and 15.0 us at tt, ss_cold and ff_hot with no cycling; l = 6 um had cycled
at tt, -40 C and 1.98 V before M7's gate filter and the 1 um XMSN.

9.10 Planted fault on the off state
-----------------------------------
In the CI run of e8ea5fc the fault ``trim_bit1_gate`` was not caught: on
its patched core the model bench's operating point at CURV 0 and -40 C, one
of the curvature steps, landed in the off state (VBG 0 V), so the bench
stopped on its working-point check, and signoff counts a crash as no catch.
The clean core's steps were on their working point, and the same steps had
passed before the start-up's XMI moved to l = 6 um. Fix: each curvature step
of the model deck is a transient from a supply ramp, read at 39 to 40 us,
as in the yield run. A ``signoff sim`` run of the model bench at tt on a
patched copy then read 6.50 mV against 0.30 mV on the clean core, and the
``slope`` bench, which the decomposition and the plots use, was moved to
the same transients. ``make model-curv`` then stopped at tt: the check
codes' dc sweeps at CURV 0 and 2 began in the off state at -40 and -25 C,
because a dc sweep's first point is a fresh operating point. Every point of
the model deck, the line regulation's two ends included, is now such a
transient. The model bench at tt then read 0.24 to 0.31 mV at the four
curvature codes, and 0.3007 mV at code 1 against 0.3013 mV from the sweeps,
at about 240 s a run against 110 s.

10. Mirror degeneration
=======================

10.1 Larger op-amp pair against the start-up
--------------------------------------------
With the op-amp's input pair at 80/16 um, 28 of 30 mismatch samples of the
``slope`` bench at tt stopped off their working point: at -40 and -25 C VBG
swung between about 0.55 and 1.7 V every few microseconds with the
start-up's sense node toggling. The pair's gate-to-tail capacitance carries
node B into the tail near the crossover, and the core loop lost about 10
degrees (52.6 to 42.9 degrees at ff_hot, 125 C, 1.62 V). A pair at 120/8 um
with a load of two 20/20 um devices in series, 7 pF of Miller capacitance
and 8 pF from the tail to ground took the op-amp's share of the slope spread
to 2.6 ppm/C with 55.9 degrees or more, but took 18.7 to 25.5 us to start
and cycled at tt and ss_cold, -40 C, 1.98 V. Fix: the load pair alone at
10/20 um (op-amp share 5.75 ppm/C). A faster start-up would be needed for
the larger op-amp.

10.2 Three-unit source resistors
--------------------------------
With three core units (83 mV) under each mirror device, the PC bias fixes
the drop and M1's VSD together, so the drop came out of M1's VSD, and the
output cascode M3AC read 0.84 of its VDsat at the trimmed code at ff_hot,
125 C, 1.62 V, against the new ``m3c_headroom_range`` row. Start-up took
23.6 us at ss_cold, 125 C, 1.62 V with RS4 at 16 units. Fix: two units
(55 mV) a device, RS4 and RT back at 8 units. The mirror's own share rose
from 2.1 to 2.9 ppm/C.

10.3 Raised buffer bias turned into offset
------------------------------------------
A wider M5 (IBUF up by 40 %) met the 45 ns load recovery at every crossing
(40.2 ns), but the buffer's divider-current source XM4L scales with IBUF,
so its excess current became 1.5 to 6 mV of buffer offset, the supply
current reached 534 uA at ff_hot, and the buffer lost its headroom at
ff_hot, 125 C, 1.62 V (PSRR 35 dB). IBUF keeps its ratio to the core
current, and ``load_settle_range`` stays near 56 ns.

10.4 False operating points at the slow corner
----------------------------------------------
With the degenerated mirror and eight Q1 units, gmin stepping found a state
with VBG near 1.13 V at ss_cold, 125 C, 1.62 V that no start reaches. The
``load`` bench began there and read 752.6 ns while VREF crept back to its
level, ``core_trim_steps`` read steps of -8.6 and 10.4 LSB, and the
``stability`` bench's first operating point sat at 1.126 V. A 50 us
transient with the supply on (``optran 0 0 0 100n 50u 0``) gave the same
runs 56.6 ns and 0.99 to 1.01 LSB, and the trim bench at tt and ss_cold read
every figure as before. Set for every bench in ``signoff/restap.toml``, it
failed the CI run of fa8608d: ``core_block``'s supply is a ramp from 0 V,
which the transient holds at its first value, so the core stayed off at
ff_hot and every ``dr1_vbg_untrimmed`` sample there read 0 V, and the
open-loop ``opamp_block`` read 69.3 dB of gain against 81.4 dB. Fix: the
transient is set in the ``stability``, ``load``, ``core_trim_steps`` and
``core_block`` decks alone, and ``core_block`` first holds its supply at its
level. ``core_block`` then read ``dr4_psrr_vbg_range`` at all twelve
crossings (52.0 dB at worst).

10.5 Headroom code from the top of the trim
-------------------------------------------
The ``stability`` bench first took the code that trims VBG to 1.200 V on a
straight line through codes 32 and 63. At 1.62 V code 63 lifts VBG against
the supply, so the line bent and the bench picked code 47 (VBG 1.227 V) at
ss_cold, 125 C, 1.62 V, or read the cascode 6 mV kinder at ff_hot. Fix: the
step comes from codes 0 and 32, the code is corrected once from the level
it reaches, and VBG must lie within 1.5 LSB of 1.200 V.

10.6 Slope of VREF, not of VBG
------------------------------
The core centred on VBG (0.9 to 2.1 ppm/C at the three corners at code 32)
left VREF sloping by -4.8 and -5.5 ppm/C at tt and ss_cold, because the
buffer's offset falls by about 1 mV from -40 to 125 C. Fix: M7's source
resistor at 1.15 units instead of 1.09, which tilts VBG up by about 5 uV/C;
the ``slope`` bench then read -0.50, -0.97 and +0.10 ppm/C.

10.7 Core bench without its start-up
------------------------------------
The drawn core's own bench (``benches/core.sp``) stood a 10 Mohm resistor
from VDD into the op-amp bias in for the start-up. With the degenerated
mirror and eight Q1 units the core stayed off (VBG 0.17 to 0.30 V) at
-40 and -25 C at tt, at -40 C at ss_cold and up to 35 C at ff_hot, and
``core_drift`` read 28,917 ppm/C. Fix: the bench places the macro's own
bg_startup. ``core_drift`` then read 4.34 to 5.83 ppm/C at the three corners.

10.8 Untrimmed level outside the plan's window
----------------------------------------------
With the source resistors and Rout at 42 pairs, the untrimmed VBG at mid
code over ten samples a corner read 1.1558 to 1.2686 V against the window
of 1.145 to 1.255 V of ``dr1_vbg_untrimmed``: the level spreads by 15 to
18 mV sigma a corner, against 10 to 12 mV before, so the samples span
113 mV of the window's 110 mV, and no Rout value centres them inside it.
Every sample still trims (``trim_yield`` 100 %, the trim reaching at least
57.9 mV above and 52.6 mV below 1.200 V at every curvature code in the CI
run of 40dd9fa). The row stands
in ``signoff/pending``; the resistors' share of the level spread is not
measured yet.
