* ----------------------------------------------------------------------------
* bg_opamp.spice  Two-stage Miller op-amp of the bandgap core
* ----------------------------------------------------------------------------
* Junction areas are W x 0.29 um per side with 2 (W + 0.29) um of perimeter.

.subckt bg_opamp VDD VSS INP INM OUT NBIAS

* Bias from the core mirror's degenerated M4, about 3 uA
XMB   NBIAS  NBIAS  VSS    VSS sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ diode
* The tail takes 0.375 of the bias and sets the loop bandwidth. At half the
* bias the forced starts from the R4-only state at ss, -40 C and 1.98 V ended
* in a 0.56 to 1.47 V cycle of VBG with the start-up.
XMT   TAIL   NBIAS  VSS    VSS sky130_fd_pr__nfet_01v8     w=1.5  l=2    ad=0.435 as=0.435 pd=3.58   ps=3.58

* Second-stage sink
* Six times the bias, scaled with the tail so that XM5 keeps the load's current
* per square. The gm of XM5 sets the second pole.
XMS   OUT    NBIAS  VSS    VSS sky130_fd_pr__nfet_01v8     w=48   l=4    ad=13.92 as=13.92 pd=96.58  ps=96.58

* Input pair
* lvt devices of 320 um^2 hold their share of the offset to an estimated
* 0.4 mV sigma and leave the tail 0.15 V of headroom at the 0.50 V common mode
* of 125 C. Keep the gate area here: at 80/16 um XM2's gate-to-tail capacitance
* carried node B into the tail near the crossover, the core loop lost about
* 10 degrees, and core and start-up cycled at -40 C in most mismatch samples.
XM1   MIR    INM    TAIL   VSS sky130_fd_pr__nfet_01v8_lvt w=40   l=8    ad=11.6  as=11.6  pd=80.58  ps=80.58
XM2   FIRST  INP    TAIL   VSS sky130_fd_pr__nfet_01v8_lvt w=40   l=8    ad=11.6  as=11.6  pd=80.58  ps=80.58

* Mirror load
* lvt, so that the load's VSG leaves the input pair room above the tail at 1.62 V
* and -40 C. At W/L of 0.5 the load runs in strong inversion, so its gm is a
* fraction of the pair's and its threshold mismatch reaches the input that much
* smaller. At a fixed W/L and current that part falls as 1/L, so 10/20 um
* halves it against 5/10 um. A larger load slowed the start: two 14/14 um
* devices in series took it from 17 to 22 us at ss, 125 C and 1.62 V.
XM3   MIR    MIR    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=10   l=20   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 200 um^2
XM4   FIRST  MIR    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=10   l=20   ad=2.9   as=2.9   pd=20.58  ps=20.58

* Second stage from VDD, so OUT follows VDD above the dominant pole
* XM5 runs at the load's current per square (18 uA in W/L 16 against 0.56 uA in
* W/L 0.5), so FIRST sits at MIR's voltage and the systematic offset is 0.26 mV
* at tt. With a weak-inversion XM5 against this load the offset reached -4.9 mV
* at ff and 125 C. Its full-on current is still
* many times what XMS sinks, so the core can't latch with its mirror fully on,
* and the short channel keeps its gate off the first-stage pole.
XM5   OUT    FIRST  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=32   l=2    ad=9.28  as=9.28  pd=64.58  ps=64.58

* Miller compensation with nulling resistor
* 16 units (about 116 kohm) put a left-half-plane zero inside the crossover.
* The mirror's 6400 um^2 of gate load on PG sets a second pole near the
* crossover: 4.0 pF left 17 to 32 degrees at ff over the range on the
* schematic, and a stronger second stage only raised the loop gain's
* high-frequency shelf through the nulling resistor to a crossing at 1.5 to
* 2.3 MHz. 6.0 pF gives 51 degrees or more on the schematic. 8.0 pF gave
* 61 degrees, but its slower first stage held the mirror off for 60 us after
* a start from the all-off state at 1.62 V, and a stronger start-up kick to
* make up for it set core and start-up cycling at 1.98 V. 19 units flattened
* the loop gain about 0 dB at ff and -40 C.
XRZ1  FIRST  NZ1    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ2  NZ1    NZ2    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ3  NZ2    NZ3    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ4  NZ3    NZ4    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ5  NZ4    NZ5    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ6  NZ5    NZ6    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ7  NZ6    NZ7    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ8  NZ7    NZ8    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ9  NZ8    NZ9    VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ10 NZ9    NZ10   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ11 NZ10   NZ11   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ12 NZ11   NZ12   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ13 NZ12   NZ13   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ14 NZ13   NZ14   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ15 NZ14   NZ15   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XRZ16 NZ15   ZERO   VSS        sky130_fd_pr__res_high_po_0p35   l=6
XCC   ZERO   OUT               sky130_fd_pr__cap_mim_m3_1  w=30   l=100                                        $ 6.0 pF

.ends bg_opamp
