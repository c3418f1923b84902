core_loop_lc: core loop gain through an inductor break
* ----------------------------------------------------------------------------
* core_loop_lc.sp  Core loop phase margin by an LC break
* ----------------------------------------------------------------------------
* The loop is broken between the op-amp output and the mirror gates by an
* inductor of 1 GH, which closes the loop at DC, so the operating point is the
* closed loop's own. The test signal enters the gates through 1 F. The inductor
* exists only in this bench, as a probe, outside the macro.
* The op-amp output is left without the gate load above a few hertz, so this
* figure runs 10 to 19 degrees above that of stability.sp, where the load sets
* the second pole. With 12 pF added on OPOUT it came within 1 degree of
* stability.sp at ff, 125 C, 1.62 V and at tt, -40 C, 1.62 V.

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
* Supply and mid code
* ============================================================================
VSUP   VDD    0      {vdd}
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      {vdd}
VHALF  HALF   0      0
.include curv.inc

* ============================================================================
* Reference path with the core loop broken
* ============================================================================
XCORE  VDD 0 VBG OPOUT PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
XBUF   VDD 0 VBG VREF IBUF ref_buffer
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f
CWVREF VREF   0      120f
CDAC   VREF   0      2p

* Break
LBREAK OPOUT  PG     1e9
CINJ   INJ    PG     1
VINJ   INJ    0      dc 0 ac 1

.control
save vbg pg opout
op
let vbg_op = v(vbg)
echo "vbg_op_v = $&vbg_op"
if (vbg_op < 1.1) | (vbg_op > 1.3)
  echo "core_loop_lc: the core is not at its working point"
  quit 1
end

ac dec 40 10 100meg
let loop = -v(opout) / v(pg)
let loop_db = db(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac ugf_core_lc_hz when loop_db=0
meas ac loop_phase_ugf find loop_phase at=ugf_core_lc_hz
let pm_core_lc_deg = 180 + loop_phase_ugf
echo "ugf_core_lc_hz = $&ugf_core_lc_hz"
echo "pm_core_lc_deg = $&pm_core_lc_deg"
.endc

.end
