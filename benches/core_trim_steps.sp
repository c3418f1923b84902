core_trim_steps: VBG at every trim code
* ----------------------------------------------------------------------------
* core_trim_steps.sp  VBG at each of the 64 trim codes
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
VSUP   VDD    0      {vdd}
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      0
VHALF  HALF   0      0
.include curv.inc

* ============================================================================
* Core and the reference path that loads it
* ============================================================================
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
XBUF   VDD 0 VBG VREF IBUF ref_buffer
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f

.control
* Each op makes a new plot, so the loop keeps its state in variables
save vbg vdd

* Every operating point comes from a 50 us start with the supply on. Gmin
* stepping found states at ss and 125 C that no start reaches, and the
* steps read -8.6 and 10.4 LSB.
optran 0 0 0 100n 50u 0
op
let level = v(vdd)
set level = "$&level"
echo "code vbg" > steps.txt
set code = 0
while $code < 64
  let value = $code
  let bit0 = $level * (value - 2 * floor(value / 2))
  let bit1 = $level * (floor(value / 2) - 2 * floor(value / 4))
  let bit2 = $level * (floor(value / 4) - 2 * floor(value / 8))
  let bit3 = $level * (floor(value / 8) - 2 * floor(value / 16))
  let bit4 = $level * (floor(value / 16) - 2 * floor(value / 32))
  let bit5 = $level * floor(value / 32)
  alter VC0 dc=$&bit0
  alter VC1 dc=$&bit1
  alter VC2 dc=$&bit2
  alter VC3 dc=$&bit3
  alter VC4 dc=$&bit4
  alter VC5 dc=$&bit5
  op
  let vbg_code = v(vbg)
  echo "$code $&vbg_code" >> steps.txt
  let next = $code + 1
  set code = "$&next"
end
.endc

.end
