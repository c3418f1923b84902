core: drawn bandgap core alone, drift of VBG at mid code
* ----------------------------------------------------------------------------
* core.sp  Bandgap core alone, drift of VBG at mid code
* ----------------------------------------------------------------------------
* The macro's own start-up starts the core. A resistor into the op-amp bias
* that stood in for it left the degenerated core off below 50 C at ff_hot.
* Each temperature is a transient of its own from a supply ramp, read once
* the core has settled. Operating points fail here: a dc sweep of the
* temperature fell back to gmin and source stepping under ngspice's HSPICE
* compatibility mode and landed in the off state or near 1.46 V, and one
* operating point a temperature from a nodeset at the typical working point
* landed in the off state at 5 C at ss once the core was resized.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bg_opamp.spice
.include ../cells/bg_trim.spice
.include ../cells/bg_core.spice
.include ../cells/bg_startup.spice

* ============================================================================
* Supply and code
* ============================================================================
VSUP   VDD    0      pwl(0 0 2u {vdd})
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      {vdd}
VHALF  HALF   0      0
.include curv.inc

* ============================================================================
* Core, with the loads that the macro puts on its pins
* ============================================================================
* OPOUT and PG are joined as in the macro. IBUF feeds the buffer's bias
* diode, ICMP sees the comparator's bias switch turned off, and VBG carries
* its 4 pF of decoupling and the wire to the buffer. With ICMP on no device
* at all, the dc sweeps fell back to gmin and source stepping at every step.
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XMB0   IBUF   IBUF   0      0   sky130_fd_pr__nfet_01v8      w=8  l=1    ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBSW  ICMP   0      0      0   sky130_fd_pr__nfet_01v8_lvt  w=4  l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCVBG  VBG    0      sky130_fd_pr__cap_mim_m3_1  w=44.6 l=44.6
CWVBG  VBG    0      40f
XSTART VDD    0      VBG    PG     OPBIAS NA     bg_startup

.control
save vbg

* Level at the corner's own temperature
tran 50n 30u 0 0.5u
meas tran vbg_v avg v(vbg) from=29u to=30u

* Twelve points, 15 C apart, as in the trim bench
echo "temperature vbg" > core_drift.txt
set point = 0
while $point < 12
  let temperature = $point * 15 - 40
  set degrees = "$&temperature"
  option temp = $degrees
  tran 50n 30u 0 0.5u
  meas tran vbg_t avg v(vbg) from=29u to=30u
  echo "$degrees $&vbg_t" >> core_drift.txt
  let next = $point + 1
  set point = "$&next"
end
.endc

.end
