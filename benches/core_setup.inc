* ----------------------------------------------------------------------------
* core_setup.inc  Bandgap core with its start-up, buffer and taps, fixed code
* ----------------------------------------------------------------------------
* Shared by core_block.sp (level and supply rejection) and core_tc.sp (drift
* at three codes), so that both judge the same circuit.

* ============================================================================
* Supply and code
* ============================================================================
* The ramp serves core_tc.sp's transients; op and ac take the dc value.
VSUP   VDD    0      dc {vdd} ac 1 pwl(0 0 2u {vdd})
.csparam level={vdd}
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      {vdd}
VHALF  HALF   0      0
.include curv.inc

* ============================================================================
* Core, start-up and the reference path that loads it
* ============================================================================
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
XBUF   VDD 0 VBG VREF IBUF ref_buffer
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f

