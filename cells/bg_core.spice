* ----------------------------------------------------------------------------
* bg_core.spice  Banba bandgap core with curvature correction and Rout trim
* ----------------------------------------------------------------------------
* Junction areas are W x 0.29 um per side with 2 (W + 0.29) um of perimeter.

.subckt bg_core VDD VSS VBG OPOUT PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1

* ============================================================================
* PMOS mirror, about 4 uA a branch
* ============================================================================
* lvt, because a standard pfet needs about 1.3 V of VSG at ss and -40 C.
* The M1 to M2 ratio is a PTAT error, and the threshold mismatch of M3A and
* M3B moves VBG with the mirror's gm/I, which falls as it warms. At 48/12 um
* the two pairs took 9.6 and 5.1 ppm/C of slope sigma; 1600 um^2 a device
* keeps W/L at 4. M3A and M3B share one drain, C3.
XM1    CA     PG     S1     VDD  sky130_fd_pr__pfet_01v8_lvt w=80    l=20    ad=23.2    as=23.2    pd=160.58  ps=160.58  $ node A
XM2    CB     PG     S2     VDD  sky130_fd_pr__pfet_01v8_lvt w=80    l=20    ad=23.2    as=23.2    pd=160.58  ps=160.58  $ node B
XM3A   C3     PG     S3A    VDD  sky130_fd_pr__pfet_01v8_lvt w=80    l=20    ad=23.2    as=23.2    pd=160.58  ps=160.58  $ output into Rout
XM3B   C3     PG     S3B    VDD  sky130_fd_pr__pfet_01v8_lvt w=80    l=20    ad=23.2    as=23.2    pd=160.58  ps=160.58  $ output into Rout
XM4    OPBIAS PG     S4     VDD  sky130_fd_pr__pfet_01v8_lvt w=24    l=6     ad=6.96    as=6.96    pd=48.58   ps=48.58   $ op-amp bias
XM5    IBUF   PG     S5     VDD  sky130_fd_pr__pfet_01v8_lvt w=24    l=6     ad=6.96    as=6.96    pd=48.58   ps=48.58   $ buffer bias
XM6    ICMP   PG     S6     VDD  sky130_fd_pr__pfet_01v8_lvt w=24    l=6     ad=6.96    as=6.96    pd=48.58   ps=48.58   $ comparator bias, open when it is off

* Source degeneration
* Two core units (about 14 kohm, 55 mV) under each device replace most of
* the threshold term of the current ratio by a resistor ratio. PC fixes the
* drop and M1's VSD together, so the drop is taken from M1's VSD and is
* sized so that M3's cascode keeps its VDsat at the trimmed code at ff,
* 125 C and 1.62 V. Three units left it at 0.84 VDsat there. Every other
* device on PG and PG7 drops the same voltage at its own current, or PG's
* lower level would raise its current several times. M5 and M6 carry the
* branch current and take the same two units, so IBUF keeps its ratio to
* the core current, which the buffer's divider-current source relies on.
XRS1_2 VDD    S1     VSS  core_string2                  $ 55 mV at the branch current
XRS2_2 VDD    S2     VSS  core_string2
XRS3A_2 VDD   S3A    VSS  core_string2
XRS3B_2 VDD   S3B    VSS  core_string2
XRS5_2 VDD    S5     VSS  core_string2                  $ same drop, same current
XRS6_2 VDD    S6     VSS  core_string2

* RS4 degenerates M4. The op-amp's sink follows M4, so an undegenerated M4
* closed a fast positive loop from the mirror gate back to the op-amp output
* that took the phase margin down to 45 degrees. The degenerated mirror
* lowers the core loop's crossover, so M4 runs at about 2 uA, 1.4 times its
* former current, to win part of it back. With a three-unit drop, 1.5 uA
* left the start-up at 23.6 us at ss, 125 C and 1.62 V, and a stronger bias
* made VREF overshoot after a start at ff, 125 C and 1.62 V.
XRS4_8 VDD    S4     VSS  poly_string8                  $ about 2 uA

* ============================================================================
* Cascodes and M3 drain regulation
* ============================================================================
* At 1.62 V and 125 C only 0.42 V at code 32, and 0.3 V at code 63, lies
* across M3, its source resistor and its cascode, so VDD reached VBG through
* M3's output conductance (PSRR at VBG 25.6 dB at ff) before the cascodes.
* Node A moves from 0.50 to 0.82 V with temperature, so neither resistors in
* the drains of M1 and M2 nor one passive cascode on all four outputs could
* follow it. M1 and M2 get passive cascodes from PC, and the amplifier XMRA
* to XMRF holds C3 at CA, so M3A and M3B see the VSD of M1 at every code,
* supply and temperature, even where their cascodes run into triode. The
* cascodes are wide, so their VSG stays small and the second stage can reach
* their gate at ss and -40 C.
XM1C   NA     PC     CA     VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=1     ad=27.84   as=27.84   pd=192.58  ps=192.58
XM2C   NB     PC     CB     VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=1     ad=27.84   as=27.84   pd=192.58  ps=192.58
XM3AC  VBG    PC3    C3     VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=1     ad=27.84   as=27.84   pd=192.58  ps=192.58
XM3BC  VBG    PC3    C3     VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=1     ad=27.84   as=27.84   pd=192.58  ps=192.58

* Cascode bias
* XMCB is a cascode unit at 3.5 to 6 uA, so PC sits the drop of RT below
* VDD less a cascode's VSG. M1's VSD gives up the source resistors' drop,
* and at 1.62 V it is 0.15 V at ss and -40 C and 0.28 V at ff and 125 C,
* 1.1 to 1.2 times the model's VDsat. A lower PC would give it back but take
* the room of M3's cascode, which at ff, 125 C and 1.62 V holds little more
* than its VDsat. The bias runs from resistors alone, so the cascodes
* conduct before the core starts.
XMCB   PC     PC     SC     VDD  sky130_fd_pr__pfet_01v8_lvt w=96    l=1     ad=27.84   as=27.84   pd=192.58  ps=192.58
XRT_8  VDD    SC     VSS  poly_string8                  $ 8 units
XRPB_16 PC    NPB1   VSS  poly_string16                 $ 28 units
XRPB_8 NPB1   NPB2   VSS  poly_string8
XRPB_4 NPB2   VSS    VSS  poly_string4

* Regulation amplifier, two stages
* The NMOS pair's tail sits a VGS below C3, so one stage could not pull PC3
* down to C3 less the cascode's VSG at ss and -40 C (PSRR at VBG 29 dB there).
* The PMOS second stage swings to the rail.
XMRA   RM     C3     RT     VSS  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 16 um^2 a device
XMRB   AO     CA     RT     VSS  sky130_fd_pr__nfet_01v8  w=2     l=8     ad=0.58    as=0.58    pd=4.58    ps=4.58
XMRD   RM     RM     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ RM clears the pair at ss and -40 C
XMRC   AO     RM     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16    as=1.16    pd=8.58    ps=8.58
XMRT   RT     OPBIAS VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ tail, half the op-amp bias
XMRF1  PC3    AO     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16    as=1.16    pd=8.58    ps=8.58    $ three load units against the sink
XMRF2  PC3    AO     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16    as=1.16    pd=8.58    ps=8.58
XMRF3  PC3    AO     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=4     l=4     ad=1.16    as=1.16    pd=8.58    ps=8.58
XMRS   PC3    OPBIAS VSS    VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58    ps=4.58    $ sink, half the op-amp bias
XRZ_2  AO     NZ1    VSS  poly_string2                  $ 3 units
XRZ_1  NZ1    RZ     VSS  poly_string1
XCRC   RZ     PC3         sky130_fd_pr__cap_mim_m3_1 w=30 l=30   $ 1.8 pF: the local loop crosses at 3 to 5 MHz with 57 degrees or more

* ============================================================================
* Op-amp, holding node A equal to node B
* ============================================================================
* A rising branch current lifts B above A, so B drives the non-inverting input.
* Node A and the op-amp bias are pins for the start-up.
XAMP   VDD    VSS    NB     NA     OPOUT  OPBIAS bg_opamp

* ============================================================================
* Bipolar array, 7 x 31 centroid in a ring of 80 dummies, one at the centre
* ============================================================================
* Q1 is eight units, because the kit draws each emitter's XTI with its IS:
* a single Q1 bent VBG by 7.9 ppm/C sigma and three units by 5.3 ppm/C
* with the degenerated mirror. Q2 is 200 units, and a ratio of 25 (ln 25
* against ln 8) divides the mirror's and the pnps' PTAT errors by 1.55.
* Every Q1 and Q3 unit pairs with its own kind mirrored through the array's
* centre, one unit a column, so both centroids are the array's. Q1's lower
* current density lowers VEB, which R4 and M7's source resistor follow.
XQ1_1  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_2  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_3  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_4  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_5  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_6  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_7  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_8  VSS    VSS    NA     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1   E2     VSS    pnp_bank5
XQ2_2   E2     VSS    pnp_bank5
XQ2_3   E2     VSS    pnp_bank5
XQ2_4   E2     VSS    pnp_bank5
XQ2_5   E2     VSS    pnp_bank5
XQ2_6   E2     VSS    pnp_bank5
XQ2_7   E2     VSS    pnp_bank5
XQ2_8   E2     VSS    pnp_bank5
XQ2_9   E2     VSS    pnp_bank5
XQ2_10  E2     VSS    pnp_bank5
XQ2_11  E2     VSS    pnp_bank5
XQ2_12  E2     VSS    pnp_bank5
XQ2_13  E2     VSS    pnp_bank5
XQ2_14  E2     VSS    pnp_bank5
XQ2_15  E2     VSS    pnp_bank5
XQ2_16  E2     VSS    pnp_bank5
XQ2_17  E2     VSS    pnp_bank5
XQ2_18  E2     VSS    pnp_bank5
XQ2_19  E2     VSS    pnp_bank5
XQ2_20  E2     VSS    pnp_bank5
XQ2_21  E2     VSS    pnp_bank5
XQ2_22  E2     VSS    pnp_bank5
XQ2_23  E2     VSS    pnp_bank5
XQ2_24  E2     VSS    pnp_bank5
XQ2_25  E2     VSS    pnp_bank5
XQ2_26  E2     VSS    pnp_bank5
XQ2_27  E2     VSS    pnp_bank5
XQ2_28  E2     VSS    pnp_bank5
XQ2_29  E2     VSS    pnp_bank5
XQ2_30  E2     VSS    pnp_bank5
XQ2_31  E2     VSS    pnp_bank5
XQ2_32  E2     VSS    pnp_bank5
XQ2_33  E2     VSS    pnp_bank5
XQ2_34  E2     VSS    pnp_bank5
XQ2_35  E2     VSS    pnp_bank5
XQ2_36  E2     VSS    pnp_bank5
XQ2_37  E2     VSS    pnp_bank5
XQ2_38  E2     VSS    pnp_bank5
XQ2_39  E2     VSS    pnp_bank5
XQ2_40  E2     VSS    pnp_bank5
XQD_1  VSS    pnp_dummy8
XQD_2  VSS    pnp_dummy8
XQD_3  VSS    pnp_dummy8
XQD_4  VSS    pnp_dummy8
XQD_5  VSS    pnp_dummy8
XQD_6  VSS    pnp_dummy8
XQD_7  VSS    pnp_dummy8
XQD_8  VSS    pnp_dummy8
XQD_9  VSS    pnp_dummy8
XQD_10 VSS    pnp_dummy8
XQD_11 VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40

* ============================================================================
* Curvature correction
* ============================================================================
* Q3 runs at a temperature-flat current from M7, and the difference between
* its VEB and node A's drives a VT ln(T/T0) current through R5A and R5B into
* nodes A and B. At 2.5 mirror units M7 puts Q3 near e times Q1's current
* density, where a step of the curvature code moves the bow and the level
* but not the slope. The slope moves by about 2.6 ppm/C for each percent of
* M7's current, so M7's 4000 um^2 of gate holds its share of the slope
* spread near an estimated 1 ppm/C sigma.
* M7 takes its gate from PG through RF7 (14 units, about 97 kohm), which
* with M7's gate filters PG7 by about 3 us. Without it the fast path from PG
* through M7 and Q3 into nodes A and B made the core and the start-up cycle
* after a start at 1.98 V. M7A and M7B share a source resistor of 1.15
* units (3, 3 and 5 units in parallel), a little more than the mirror's drop
* at 2.5 mirror currents, which sets the slope. At 1.0 and 1.2 units VBG
* sloped by -7 and +9 uV/C at tt. VBG rises slightly with temperature here,
* because the buffer's offset falls by about 1 mV from -40 to 125 C, so
* VREF comes out flat.
XM7A   C7     PG7    S7     VDD  sky130_fd_pr__pfet_01v8_lvt w=100   l=20    ad=29      as=29      pd=200.58  ps=200.58
XM7B   C7     PG7    S7     VDD  sky130_fd_pr__pfet_01v8_lvt w=100   l=20    ad=29      as=29      pd=200.58  ps=200.58
XRF7_8 PG     NF71   VSS  poly_string8
XRF7_4 NF71   NF72   VSS  poly_string4
XRF7_2 NF72   PG7    VSS  poly_string2
XRS7A_2 VDD   NS7A   VSS  core_string2
XRS7A_1 NS7A  S7     VSS  core_string1
XRS7B_2 VDD   NS7B   VSS  core_string2
XRS7B_1 NS7B  S7     VSS  core_string1
XRS7C_4 VDD   NS7C   VSS  core_string4
XRS7C_1 NS7C  S7     VSS  core_string1
XM7C   E3     PC     C7     VDD  sky130_fd_pr__pfet_01v8_lvt w=240   l=1     ad=69.6    as=69.6    pd=480.58  ps=480.58  $ M1C's current density, so M7 keeps M1's VSD
XQ3_1  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_2  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_3  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_4  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_5  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_6  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_7  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3_8  VSS    VSS    E3     sky130_fd_pr__pnp_05v5_W3p40L3p40
XR5A_4 NA     N5A1   VSS  core_string4
XR5A_2 N5A1   N5A2   VSS  core_string2
XR5A_1 N5A2   NJ     VSS  core_string1                  $ 7 units: R4/R5 sets the weight
XR5B_4 NB     N5B1   VSS  core_string4
XR5B_2 N5B1   N5B2   VSS  core_string2
XR5B_1 N5B2   NJ     VSS  core_string1

* Curvature trim
* A set CURV bit shorts its segment (XRC1A and XRC1B for bit 1, XRC0 for
* bit 0, each a third of a unit), so NJ to E3 steps 1, 2/3, 1/3 and 0 units
* over codes 0 to 3 and a higher code corrects more. A step moves the bow by
* 0.2 to 0.6 mV and the level by 10 to 15 mV, which the search absorbs. The switches sit near node A's level, where
* narrow gates had little overdrive at 1.62 V and -40 C and changed the
* correction's weight with temperature.
XRC1A  NJ     NC2    VSS  core_third
XRC1B  NC2    NC1    VSS  core_third
XRC0   NC1    E3     VSS  core_third
XSC1N  NJ     CURV1  NC1    VSS  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15  ad=58    as=58    pd=400.58 ps=400.58
XSC1P  NJ     CB1    NC1    VDD  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35  ad=116   as=116   pd=800.58 ps=800.58
XSC0N  NC1    CURV0  E3     VSS  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15  ad=58    as=58    pd=400.58 ps=400.58
XSC0P  NC1    CB0    E3     VDD  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35  ad=116   as=116   pd=800.58 ps=800.58
XIC1N  CB1    CURV1  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIC1P  CB1    CURV1  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XIC0N  CB0    CURV0  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XIC0P  CB0    CURV0  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

* ============================================================================
* Resistors
* ============================================================================
* R1, R4, R5 and the curvature trim are one row of 1.41 x 30 um units (about
* 7.2 kohm), whose 42 um^2 draw a fifth of the spread of the 0.35 x 6 um
* unit. R1's error is a PTAT error that the trim scales but can't remove, and
* it took 12 ppm/C of slope sigma as four small units.
* R1 is 11 units in series, twice in parallel (5.5 units), for VT ln 25 near
* 2.1 uA. R4 (42 units a side) against R1 sets the zero temperature
* coefficient, and takes back the slope of about -140 ppm/C that the
* correction adds. R1, R4 and R5 stand 15 % below their values without the
* correction, which takes about 0.5 uA from each branch, so the mirror and
* the bias outputs M4 to M6 keep their current.
XR1A_8 NB     N1A1   VSS  core_string8
XR1A_2 N1A1   N1A2   VSS  core_string2
XR1A_1 N1A2   E2     VSS  core_string1
XR1B_8 NB     N1B1   VSS  core_string8
XR1B_2 N1B1   N1B2   VSS  core_string2
XR1B_1 N1B2   E2     VSS  core_string1
XR4A_32 NA    N4A1   VSS  core_string32
XR4A_8 N4A1   N4A2   VSS  core_string8
XR4A_2 N4A2   VSS    VSS  core_string2
XR4B_32 NB    N4B1   VSS  core_string32
XR4B_8 N4B1   N4B2   VSS  core_string8
XR4B_2 N4B2   VSS    VSS  core_string2

* Rout, 42 pairs and a quad of 0.35 x 6 um units and the trim, sets the level
* near code 32 at the production curvature code. Two units a step and two mirror outputs
* halve VBG's source resistance, so a trim step settles with 0.7 us on the
* 5 pF at VBG. With single units a 16-LSB step was 0.75 mV short of its
* final value at the next trim decision.
XROUT_32 VBG  NOUT1  VSS  rout_string32
XROUT_8 NOUT1 NOUT2  VSS  rout_string8
XROUT_2 NOUT2 NOUT3  VSS  rout_string2
XROUT_Q NOUT3 TRIM   VSS  rout_quad
XTRIM  VDD    VSS    TRIM   CODE0  CODE1  CODE2  CODE3  CODE4  CODE5  HALF   bg_trim

.ends bg_core

* ============================================================================
* Bipolar banks
* ============================================================================
.subckt pnp_bank5 E VSS
XQ1    VSS    VSS    E      sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2    VSS    VSS    E      sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3    VSS    VSS    E      sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4    VSS    VSS    E      sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5    VSS    VSS    E      sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_bank5

.subckt pnp_dummy8 VSS
XQ1    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8    VSS    VSS    VSS    sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_dummy8

* ============================================================================
* Core resistor strings, 1.41 x 30 um units
* ============================================================================
.subckt core_string1 TOP BOTTOM VSS
XR     TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_1p41 l=30
.ends core_string1

* A third of a unit, for the curvature trim's segments
.subckt core_third TOP BOTTOM VSS
XRA    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_1p41 l=30
XRB    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_1p41 l=30
XRC    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_1p41 l=30
.ends core_third

.subckt core_string2 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  core_string1
XLOWER MID    BOTTOM VSS  core_string1
.ends core_string2

.subckt core_string4 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  core_string2
XLOWER MID    BOTTOM VSS  core_string2
.ends core_string4

.subckt core_string8 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  core_string4
XLOWER MID    BOTTOM VSS  core_string4
.ends core_string8

.subckt core_string16 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  core_string8
XLOWER MID    BOTTOM VSS  core_string8
.ends core_string16

.subckt core_string32 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  core_string16
XLOWER MID    BOTTOM VSS  core_string16
.ends core_string32

* ============================================================================
* Rout strings, pairs of 0.35 x 6 um units
* ============================================================================
.subckt rout_string1 TOP BOTTOM VSS
XRA    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
XRB    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
.ends rout_string1

.subckt rout_quad TOP BOTTOM VSS
XRA    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
XRB    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
XRC    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
XRD    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
.ends rout_quad

.subckt rout_string2 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  rout_string1
XLOWER MID    BOTTOM VSS  rout_string1
.ends rout_string2

.subckt rout_string4 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  rout_string2
XLOWER MID    BOTTOM VSS  rout_string2
.ends rout_string4

.subckt rout_string8 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  rout_string4
XLOWER MID    BOTTOM VSS  rout_string4
.ends rout_string8

.subckt rout_string16 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  rout_string8
XLOWER MID    BOTTOM VSS  rout_string8
.ends rout_string16

.subckt rout_string32 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  rout_string16
XLOWER MID    BOTTOM VSS  rout_string16
.ends rout_string32

* ============================================================================
* Bias strings, 0.35 x 6 um units of about 7 kohm
* ============================================================================
.subckt poly_string1 TOP BOTTOM VSS
XR     TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_0p35 l=6
.ends poly_string1

.subckt poly_string2 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  poly_string1
XLOWER MID    BOTTOM VSS  poly_string1
.ends poly_string2

.subckt poly_string4 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  poly_string2
XLOWER MID    BOTTOM VSS  poly_string2
.ends poly_string4

.subckt poly_string8 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  poly_string4
XLOWER MID    BOTTOM VSS  poly_string4
.ends poly_string8

.subckt poly_string16 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  poly_string8
XLOWER MID    BOTTOM VSS  poly_string8
.ends poly_string16
