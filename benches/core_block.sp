core_block: bandgap core level, drift at three codes and supply rejection at VBG
* ----------------------------------------------------------------------------
* core_block.sp  Bandgap core level, drift and PSRR at VBG
* ----------------------------------------------------------------------------

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bg_opamp.spice
.include ../cells/bg_trim.spice
.include ../cells/bg_core.spice
.include ../cells/bg_startup.spice
.include ../cells/ref_buffer.spice
.include ../cells/ref_decap.spice
.include ../cells/tap_divider.spice

* ============================================================================
* Supply and code
* ============================================================================
VSUP   VDD    0      dc {vdd} ac 1
.csparam level={vdd}
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      {vdd}

* ============================================================================
* Core, start-up and the reference path that loads it
* ============================================================================
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
XBUF   VDD 0 VBG VREF IBUF ref_buffer
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f

.control
set wr_singlescale
set wr_vecnames
save vbg vref

* Level and rejection at mid code
op
let vbg_op = v(vbg)
echo "vbg_v = $&vbg_op"
if (vbg_op > 1.1) & (vbg_op < 1.3)
  ac dec 10 100 10k
  meas ac vbg_gain_1k find vdb(vbg) at=1k
  let psrr_vbg_db = -vbg_gain_1k
  echo "psrr_vbg_db = $&psrr_vbg_db"
end

* Drift at codes 32, 0 and 63
dc temp -40 125 5
wrdata core_code32.txt v(vbg)
alter VC5 dc=0
dc temp -40 125 5
wrdata core_code0.txt v(vbg)
alter VC0 dc=$&level
alter VC1 dc=$&level
alter VC2 dc=$&level
alter VC3 dc=$&level
alter VC4 dc=$&level
alter VC5 dc=$&level
dc temp -40 125 5
wrdata core_code63.txt v(vbg)
.endc

.end
