core: drawn bandgap core alone, drift of VBG at mid code
* ----------------------------------------------------------------------------
* core.sp  Bandgap core alone, drift of VBG at mid code
* ----------------------------------------------------------------------------
* The start-up is left out. RKICK stands in for its kick into the op-amp
* bias, so that the op-amp's sink pulls the mirror gates down when the core
* is off. Its 0.12 uA is 4 % of the op-amp bias, and the extracted operating
* point at tt gave VBG = 1.2179 V with and without it. Without it, some of the
* operating points at every corner landed in the state in which the op-amp's
* second stage holds the mirror off.
* Each temperature has an operating point of its own, started from the
* nodeset, which holds the working point of 27 C at tt. A dc sweep of the
* temperature, which starts each point from the one before, fell back to gmin
* and source stepping at most points under ngspice's HSPICE compatibility
* mode and landed in the off state, or in one near 1.46 V, at some of them.
* A nodeset on the pins alone let the points from -20 to 5 C land in the off
* state at tt.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bg_opamp.spice
.include ../cells/bg_trim.spice
.include ../cells/bg_core.spice

* ============================================================================
* Supply and code
* ============================================================================
VSUP   VDD    0      {vdd}
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      {vdd}

* ============================================================================
* Core, with the loads that the macro puts on its pins
* ============================================================================
* OPOUT and PG are joined as in the macro. IBUF feeds the buffer's bias
* diode, ICMP sees the comparator's bias switch turned off, and VBG carries
* its 5 pF of decoupling and the wire to the buffer. With ICMP on no device
* at all, the dc sweeps fell back to gmin and source stepping at every step.
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 bg_core
XMB0   IBUF   IBUF   0      0   sky130_fd_pr__nfet_01v8      w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBSW  ICMP   0      0      0   sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCVBG  VBG    0      sky130_fd_pr__cap_mim_m3_1  w=50  l=50
CWVBG  VBG    0      40f
RKICK  VDD    OPBIAS 10meg

.nodeset v(vbg)=1.218 v(na)=0.697 v(pg)=1.105 v(opbias)=0.627
.nodeset v(xcore.nb)=0.698 v(xcore.e2)=0.643 v(xcore.s4)=1.711 v(xcore.trim)=0.066
.nodeset v(xcore.ca)=1.499 v(xcore.cb)=1.499 v(xcore.c3)=1.500 v(xcore.sc)=1.511
.nodeset v(xcore.pc)=1.011 v(xcore.pc3)=1.000 v(xcore.rm)=1.230 v(xcore.ao)=1.263
.nodeset v(xcore.rz)=1.263 v(xcore.rt)=0.706

.control
save vbg

op
let vbg_op = v(vbg)
echo "vbg_v = $&vbg_op"

* One operating point a temperature, each from the nodeset
set wr_singlescale
set wr_vecnames
foreach degrees -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $degrees
  op
  let temperature = $degrees
  let vbg = v(vbg)
  setscale temperature
  wrdata core_drift.txt vbg
  set appendwrite
  unset wr_vecnames
end
.endc

.end
