buffer_ol: reference buffer operating point
* ----------------------------------------------------------------------------
* buffer_ol.sp  Reference buffer operating point and input gm
* ----------------------------------------------------------------------------

.param vdd=1.8
.param ibias=5u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ref_buffer.spice
.include ../cells/ref_decap.spice
.include ../cells/tap_divider.spice

* ---------------------------------------------------------------------------
* Supply, core output and core current
* ---------------------------------------------------------------------------
VSUP   VDD    0      {vdd}
VSENSE VDD    VDDBUF 0
VSS    VSS    0      0
VCORE  VSRC   0      1.2
RCORE  VSRC   VBG    200k
ICORE  VDD    IBIAS  {ibias}

* ---------------------------------------------------------------------------
* Buffer and its loads
* ---------------------------------------------------------------------------
XBUF   VDDBUF VSS VBG VREF IBIAS ref_buffer
XDECAP VREF   VBG VSS ref_decap
XTAPS  VREF   VSS VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider

.control
op
let gm_in_ms       = @m.xbuf.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let idd_buffer_ua  = i(vsense) * 1e6
let vout_offset_mv = (v(vref) - v(vbg)) * 1e3
echo "gm_in_ms = $&gm_in_ms"
echo "idd_buffer_ua = $&idd_buffer_ua"
echo "vout_offset_mv = $&vout_offset_mv"
.endc

.end
