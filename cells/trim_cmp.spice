* ----------------------------------------------------------------------------
* trim_cmp.spice  Trim comparator with input swap
* ----------------------------------------------------------------------------

.subckt trim_cmp VDD VSS INP INM EN SWAP STROBE OUT IBIAS

* ============================================================================
* Control inverters and strobe gate
* ============================================================================

* enable
xmenbn   enb   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmenbp   enb   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swap
xmswbn   swb   SWAP  VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmswbp   swb   SWAP  VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe gated by EN, so the latch stays in reset when off
xmsgn1   stn   STROBE sgm  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsgn2   sgm   EN    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsgp1   stn   STROBE VDD  VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsgp2   stn   EN    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstn    sti   stn   VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmstp    sti   stn   VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Bias
* ============================================================================

* IBIAS is left open when off, and the core's PMOS output then rises to VDD
* The switch is lvt because its source sits at the diode's gate, and a standard
* device starved the mirror at ss_cold (3 uA of 5 uA).
xmbsw    IBIAS EN    nb    VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbd     nb    nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA unit
xmboff   nb    enb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp tail, 16 units for 80 uA
* One wide device ran 15 % above 16 units because of the narrow-width shift
* of the unit's threshold, so the tail is built of unit instances.
xmtail1  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail2  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail3  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail4  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail5  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail6  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail7  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail8  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail9  tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail10 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail11 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail12 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail13 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail14 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail15 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtail16 tail  nb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=2 l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Swap switches
* ============================================================================

* straight pair, on with SWAP low
xms1n    INP   swb   gp    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms1p    INP   SWAP  gp    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2n    INM   swb   gn    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2p    INM   SWAP  gn    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crossed pair, on with SWAP high
xms3n    INP   SWAP  gn    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3p    INP   swb   gn    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4n    INM   SWAP  gp    VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms4p    INM   swb   gp    VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Preamp
* ============================================================================

* input pair of 96 um^2 each for the offset budget, near weak inversion
xmin1    an    gp    tail  VSS  sky130_fd_pr__nfet_01v8 w=48 l=2  ad=13.92 as=13.92 pd=96.58 ps=96.58
xmin2    ap    gn    tail  VSS  sky130_fd_pr__nfet_01v8 w=48 l=2  ad=13.92 as=13.92 pd=96.58 ps=96.58

* 15 kohm loads set a gain of about 10 and a 1.2 V output level
xrl1     VDD   an    VSS        sky130_fd_pr__res_high_po_1p41 l=65
xrl2     VDD   ap    VSS        sky130_fd_pr__res_high_po_1p41 l=65

* 200 fF on each output narrows the noise band to about 30 MHz, for the noise
* budget at ff_hot, and soaks up the latch kickback
xcap     ap    VSS              sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcan     an    VSS              sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ============================================================================
* Regenerative latch
* ============================================================================

* input pair of 16 um^2, so its offset over the preamp gain fits the budget
xml1     p     ap    lt    VSS  sky130_fd_pr__nfet_01v8 w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
xml2     q     an    lt    VSS  sky130_fd_pr__nfet_01v8 w=16 l=1  ad=4.64 as=4.64 pd=32.58 ps=32.58
xmlt     lt    sti   VSS   VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pairs, 2 um^2 each for offset
xmln1    x     y     p     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmln2    y     x     q     VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp1    x     y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlp2    y     x     VDD   VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset to VDD while the strobe is low
xmrx     x     sti   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmry     y     sti   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp     p     sti   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrq     q     sti   VDD   VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
* SR latch and output
* ============================================================================

* Both latch outputs fall together before they split, so these inverters
* have a weak PMOS and a low threshold, and only the losing side sets the SR latch.
xmsn     set   x     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp     set   x     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn     rst   y     VSS   VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsp    rst   y     VDD   VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.12 as=0.12 pd=1.42 ps=1.42

* qb = nor(set, qh)
xmqbn1   qb    set   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqbn2   qb    qh    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqbp1   qbm   set   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqbp2   qb    qh    qbm   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* qh = nor(rst, qb, enb), so OUT is held low while off
xmqn1    qh    rst   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn2    qh    qb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqn3    qh    enb   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqp1    qm1   enb   VDD   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqp2    qm2   rst   qm1   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmqp3    qh    qb    qm2   VDD  sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output inverter
xmon     OUT   qb    VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop     OUT   qb    VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ============================================================================
* Estimated wire loads
* ============================================================================

cwgp     gp    VSS   10f
cwgn     gn    VSS   10f
cwap     ap    VSS   5f
cwan     an    VSS   5f
cwp      p     VSS   2f
cwq      q     VSS   2f
cwx      x     VSS   2f
cwy      y     VSS   2f
cwset    set   VSS   2f
cwrst    rst   VSS   2f
cwqb     qb    VSS   2f
cwqh     qh    VSS   2f
cwsti    sti   VSS   5f
cwout    OUT   VSS   5f

.ends trim_cmp
