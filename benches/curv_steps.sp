curv_steps: VBG at each curvature code, the trim's reach and the half-LSB step
* ----------------------------------------------------------------------------
* curv_steps.sp  Curvature codes, trim reach and half-LSB step of the core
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
* Supply, code and curvature code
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
* Core and the reference path that loads it
* ============================================================================
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
XBUF   VDD 0 VBG VREF IBUF ref_buffer
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f

.control
* Each op makes a new plot, so the loop keeps its state in variables. The
* first op reads the production code from curv.inc's drivers, and the loop
* then moves those drivers through every code.
save vbg vdd curvsrc0 curvsrc1
op
let value = v(vdd)
set level = "$&value"
let value = floor(v(curvsrc1) / v(vdd) + 0.5) * 2 + floor(v(curvsrc0) / v(vdd) + 0.5)
set production = "$&value"
set step_min = 1
set reach_low = 1
set reach_high = 1
set previous = 0
set half_step = 0

* Level at code 32 and the reach at codes 0 and 63, every curvature code
set curv = 0
while $curv < 4
  let value = $curv
  let high0 = $level * (value - 2 * floor(value / 2))
  let high1 = $level * floor(value / 2)
  alter vcurv0 dc=$&high0
  alter vcurv1 dc=$&high1

  alter VC5 dc=$level
  op
  let value = v(vbg)
  set middle = "$&value"
  alter VC5 dc=0
  op
  let value = v(vbg)
  set lowest = "$&value"
  alter VC0 dc=$level
  alter VC1 dc=$level
  alter VC2 dc=$level
  alter VC3 dc=$level
  alter VC4 dc=$level
  alter VC5 dc=$level
  op
  let value = v(vbg)
  set highest = "$&value"
  alter VC0 dc=0
  alter VC1 dc=0
  alter VC2 dc=0
  alter VC3 dc=0
  alter VC4 dc=0
  alter VC5 dc=0
  echo "curv $curv: code 0 $lowest, code 32 $middle, code 63 $highest V"

  if $curv > 0
    let value = min($step_min, $previous - $middle)
    set step_min = "$&value"
  end
  let value = min($reach_low, 1.2 - $lowest)
  set reach_low = "$&value"
  let value = min($reach_high, $highest - 1.2)
  set reach_high = "$&value"

  * Half-LSB step at the production code, against that code's mean LSB
  if $curv = $production
    alter VC5 dc=$level
    alter VHALF dc=$level
    op
    let value = (v(vbg) - $middle) / (($highest - $lowest) / 63)
    set half_step = "$&value"
    alter VHALF dc=0
    alter VC5 dc=0
  end

  set previous = "$middle"
  let value = $curv + 1
  set curv = "$&value"
end

let curv_step_min_mv = $step_min * 1000
let reach_low_mv = $reach_low * 1000
let reach_high_mv = $reach_high * 1000
let half_step_lsb = $half_step
echo "curv_step_min_mv = $&curv_step_min_mv"
echo "reach_low_mv = $&reach_low_mv"
echo "reach_high_mv = $&reach_high_mv"
echo "half_step_lsb = $&half_step_lsb"
.endc

.end
