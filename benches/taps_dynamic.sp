taps_dynamic: tap error 70 ns after a discharged capacitor switches on
* ----------------------------------------------------------------------------
* taps_dynamic.sp  Tap recovery under a switched DAC capacitor
* ----------------------------------------------------------------------------

.param vdd=1.8
.param ibias=5u
.param active=2
.param cload=0.5p
.param side={sqrt(cload / 2f) - 0.15}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/ref_buffer.spice
.include ../cells/ref_decap.spice
.include ../cells/tap_divider.spice

* ---------------------------------------------------------------------------
* Supply, core output and core current
* ---------------------------------------------------------------------------
VSUP   VDD    0      {vdd}
VSS    VSS    0      0
VCORE  VSRC   0      1.2
RCORE  VSRC   VBG    200k
ICORE  VDD    IBIAS  {ibias}

* ---------------------------------------------------------------------------
* Reference and divider
* ---------------------------------------------------------------------------
XBUF   VDD    VSS VBG VREF IBIAS ref_buffer
XDECAP VREF   VBG VSS ref_decap
XTAPS  VREF   VSS VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider

* ---------------------------------------------------------------------------
* Switch drivers
* ---------------------------------------------------------------------------
* Reset opens at 50 ns. Only the gate of the active tap closes, at 100 ns.
VRST   RSTIN  0      pwl(0 0 50n 0 50.2n {vdd})
XINVR  RSTIN  VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_1

.subckt tap_gate SELIN VDD VSS SEL SELB
XINVS  SELIN  VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_1
XINVP  SELB   VSS VSS VDD VDD SEL  sky130_fd_sc_hd__inv_1
.ends tap_gate

VSEL2  SELIN2  0 pwl(0 0 100n 0 100.2n {vdd * (active == 2)})
VSEL4  SELIN4  0 pwl(0 0 100n 0 100.2n {vdd * (active == 4)})
VSEL8  SELIN8  0 pwl(0 0 100n 0 100.2n {vdd * (active == 8)})
VSEL16 SELIN16 0 pwl(0 0 100n 0 100.2n {vdd * (active == 16)})
VSEL32 SELIN32 0 pwl(0 0 100n 0 100.2n {vdd * (active == 32)})
XGATE2  SELIN2  VDD VSS SEL2  SELB2  tap_gate
XGATE4  SELIN4  VDD VSS SEL4  SELB4  tap_gate
XGATE8  SELIN8  VDD VSS SEL8  SELB8  tap_gate
XGATE16 SELIN16 VDD VSS SEL16 SELB16 tap_gate
XGATE32 SELIN32 VDD VSS SEL32 SELB32 tap_gate

* ---------------------------------------------------------------------------
* DAC capacitors, one per tap
* ---------------------------------------------------------------------------
.subckt dac_unit TAP VDD VSS RST SEL SELB
XCUNIT LOAD VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XMRST  LOAD RST  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTGN  TAP  SEL  LOAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTGP  TAP  SELB LOAD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_unit

XDAC2  VREF2  VDD VSS RST SEL2  SELB2  dac_unit
XDAC4  VREF4  VDD VSS RST SEL4  SELB4  dac_unit
XDAC8  VREF8  VDD VSS RST SEL8  SELB8  dac_unit
XDAC16 VREF16 VDD VSS RST SEL16 SELB16 dac_unit
XDAC32 VREF32 VDD VSS RST SEL32 SELB32 dac_unit

.control
* The load size goes through alterparam, which takes effect only after a reset,
* so every run reloads the netlist.
set limit_mv = 1
set steps = 8

foreach tap 2 4 8 16 32

* error with the 0.5 pF unit
  alterparam active = $tap
  alterparam cload = 0.5p
  reset
  save vref$tap sel$tap
  tran 0.05n 180n
  let half = vecmax(v(sel$tap)) / 2
  meas tran t_edge when v(sel$tap)=half rise=1
  meas tran v_before find v(vref$tap) at=95n
  let t_read = t_edge + 70n
  meas tran v_read find v(vref$tap) at=t_read
  let err70 = (v_read - v_before) * 1e3
  echo "tap{$tap}_err70_mv = $&err70"
  let size70 = abs(err70)
  echo "tap_err70_mv = $&size70"

* largest load back within the limit, bisection on log C
* The bounds are kept as variables because every run makes a new current plot.
* They start at ln(50 fF) and ln(50 pF).
  set low = -30.63
  set high = -23.72
  repeat $steps
    let c_try = exp(($low + $high) / 2)
    alterparam cload = $&c_try
    reset
    save vref$tap sel$tap
    tran 0.05n 180n
    let half = vecmax(v(sel$tap)) / 2
    meas tran t_edge when v(sel$tap)=half rise=1
    meas tran v_before find v(vref$tap) at=95n
    let t_read = t_edge + 70n
    meas tran v_read find v(vref$tap) at=t_read
    let middle = ($low + $high) / 2
    if abs(v_read - v_before) * 1e3 > $limit_mv
      set high = "$&middle"
    else
      set low = "$&middle"
    end
  end
  let max_ff = exp($low) * 1e15
  echo "tap{$tap}_max_load_ff = $&max_ff"
end
.endc

.end
