stability: loop gain of the bandgap core and of the reference buffer
* ----------------------------------------------------------------------------
* stability.sp  Core and buffer loop gain and phase margin
* ----------------------------------------------------------------------------
* The core loop is broken between the op-amp output and the mirror gates.
* The op-amp output is not stiff against the gate load near crossover, so the
* loop gain is taken from a voltage and a current injection at the break,
* which fixes the driving and loading impedances of both sides. The buffer
* loop is broken between its output and the decoupling, as in its block
* bench, where the folded cascode's output is a current source.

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
.csparam level={vdd}
.include curv.inc

* ============================================================================
* Reference path with both loops broken
* ============================================================================
XCORE  VDD 0 VBG OPOUT PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
VCORE  PG     OPOUT  dc 0 ac 1
ICORE  0      PG     dc 0 ac 0
XBUF   VDD 0 VBG VOUT IBUF ref_buffer
VBUF   VOUT   VREF   dc 0 ac 0
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f
CWVREF VREF   0      120f
CDAC   VREF   0      2p

.control
save vbg vref vout pg opout vcore#branch

* Every operating point comes from a 50 us start with the supply on. Gmin
* stepping found a state near 1.13 V at ss, 125 C and 1.62 V that no start
* reaches.
optran 0 0 0 100n 50u 0
op
let vbg_op = v(vbg)
let vref_op = v(vref)
set vbg_mid = "$&vbg_op"
echo "vbg_op_v = $&vbg_op"
echo "vref_op_v = $&vref_op"
if (vbg_op < 1.1) | (vbg_op > 1.3)
  echo "stability: the core is not at its working point"
  quit 1
end

* Core loop, voltage then current injection
ac dec 40 10 100meg
let vx1 = v(opout)
let vy1 = v(pg)
let ix1 = -i(vcore)
alter @vcore[acmag]=0
alter @icore[acmag]=1
ac dec 40 10 100meg
let vx2 = v(pg)
let ix2 = -i(vcore)
let zy = ac1.vy1 / ac1.ix1
let det = ac1.ix1 * vx2 - ac1.vy1 * ix2
let drive = (ac1.ix1 * vx2 - ac1.vx1 * ix2) / det
let zx = (ac1.vy1 - ac1.vx1) * vx2 / det
let core = -drive * zy / (zx + zy)
let core_db = db(core)
let core_phase = cph(core) * 180 / pi
meas ac ugf_core_hz when core_db=0
meas ac core_phase_ugf find core_phase at=ugf_core_hz
let pm_core_deg = 180 + core_phase_ugf
echo "ugf_core_hz = $&ugf_core_hz"
echo "pm_core_deg = $&pm_core_deg"

* Buffer loop
alter @icore[acmag]=0
alter @vbuf[acmag]=1
ac dec 40 1k 1g
let buffer = -v(vref) / v(vout)
let buffer_db = db(buffer)
let buffer_phase = cph(buffer) * 180 / pi
meas ac ugf_buffer_hz when buffer_db=0
meas ac buffer_phase_ugf find buffer_phase at=ugf_buffer_hz
let pm_buffer_deg = 180 + buffer_phase_ugf
echo "ugf_buffer_hz = $&ugf_buffer_hz"
echo "pm_buffer_deg = $&pm_buffer_deg"
* Mirror headroom and bias currents
* The devices are read at the code that trims VBG nearest 1.200 V. The step
* is taken from codes 0 and 32, because at 1.62 V the upper codes lift VBG
* against the supply and bend the trim's line.
alter vc5 dc = 0
op
let vbg_low = v(vbg)
let lsb = ($vbg_mid - vbg_low) / 32
let trim_code = floor(32 + (1.2 - $vbg_mid) / lsb + 0.5)
set lsb_v = "$&lsb"
set pass = 0
while $pass < 2
  let trim_code = (trim_code gt 0) * trim_code - (trim_code gt 63) * (trim_code - 63)
  let code0 = (trim_code - 2 * floor(trim_code / 2)) * level
  let code1 = (floor(trim_code / 2) - 2 * floor(trim_code / 4)) * level
  let code2 = (floor(trim_code / 4) - 2 * floor(trim_code / 8)) * level
  let code3 = (floor(trim_code / 8) - 2 * floor(trim_code / 16)) * level
  let code4 = (floor(trim_code / 16) - 2 * floor(trim_code / 32)) * level
  let code5 = floor(trim_code / 32) * level
  set headroom_code = "$&trim_code"
  alter vc0 dc = $&code0
  alter vc1 dc = $&code1
  alter vc2 dc = $&code2
  alter vc3 dc = $&code3
  alter vc4 dc = $&code4
  alter vc5 dc = $&code5
  op
  let vbg_trimmed = v(vbg)
  let trim_code = floor($headroom_code + (1.2 - vbg_trimmed) / $lsb_v + 0.5)
  let next = $pass + 1
  set pass = "$&next"
end
echo "headroom_code = $headroom_code"
echo "vbg_headroom_v = $&vbg_trimmed"
if (vbg_trimmed < 1.1955) | (vbg_trimmed > 1.2045)
  echo "stability: VBG is $&vbg_trimmed V at code $headroom_code, not within 1.5 LSB of 1.200 V"
  quit 1
end
set width = 1000
show m : vds vdsat id > devices.txt
.endc

.end
