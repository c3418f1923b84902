taps_switched: average tap error with a DAC unit switched on every tap at 1 MS/s
* ----------------------------------------------------------------------------
* taps_switched.sp  Average tap error under DAC switching at 1 MS/s
* ----------------------------------------------------------------------------

.param vdd=1.8
.param ibias=5u
.param period=1u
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

* Test currents for the source resistance, idle in the transient
IPROBE2  VREF2  0 0
IPROBE4  VREF4  0 0
IPROBE8  VREF8  0 0
IPROBE16 VREF16 0 0
IPROBE32 VREF32 0 0

* ---------------------------------------------------------------------------
* Conversion timing
* ---------------------------------------------------------------------------
* Each 1 us conversion resets the units to VSS for the first 100 ns, then
* closes every tap gate from 120 ns to 980 ns. Every tap takes its unit in
* every conversion, which is the heaviest code sequence.
VRST   RSTIN  0 pulse({vdd} 0 0 0.2n 0.2n 100n {period})
XINVR  RSTIN  VSS VSS VDD VDD RST  sky130_fd_sc_hd__inv_2

VSEL   SELIN  0 pulse(0 {vdd} 120n 0.2n 0.2n 860n {period})
XINVS  SELIN  VSS VSS VDD VDD SELB sky130_fd_sc_hd__inv_2
XINVP  SELB   VSS VSS VDD VDD SEL  sky130_fd_sc_hd__inv_2

* ---------------------------------------------------------------------------
* DAC units, one per tap
* ---------------------------------------------------------------------------
* The unit is the 24.6 fF of the 12-bit capacitance-reduced array in Kvalo,
* Design of an Analog to Digital Converter with Superior Accuracy/Bandwidth
* vs. Power Ratio (NTNU, 2011), appendix A.2. Its netlist (appendix C.1) puts
* one unit on each of REF2 to REF32. With 2 fF/um^2 and 0.19 fF/um of edge
* the MIM side is 3.32 um.
.subckt dac_unit TAP VDD VSS RST SEL SELB
XCUNIT LOAD VSS sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
XMRST  LOAD RST  VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the unit well within the 100 ns reset
XMTGN  TAP  SEL  LOAD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the tap resistance, a time constant near 0.3 ns
XMTGP  TAP  SELB LOAD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for the hole mobility
.ends dac_unit

XDAC2  VREF2  VDD VSS RST SEL SELB dac_unit
XDAC4  VREF4  VDD VSS RST SEL SELB dac_unit
XDAC8  VREF8  VDD VSS RST SEL SELB dac_unit
XDAC16 VREF16 VDD VSS RST SEL SELB dac_unit
XDAC32 VREF32 VDD VSS RST SEL SELB dac_unit

.control
* Source resistance of each tap
* The tap gates are open at the operating point, so this is the divider and
* buffer alone.
foreach tap 2 4 8 16 32
  dc iprobe$tap 0 1u 1u
  let rsrc = (v(vref$tap)[0] - v(vref$tap)[1]) / 1u / 1e3
  echo "rsrc{$tap}_kohm = $&rsrc"

* Largest average load that moves the tap by 1 mV
  let iavg_max = 1e-3 / (rsrc * 1e3) * 1e9
  echo "tap{$tap}_max_avg_na = $&iavg_max"
end

* Switched transient
* The average is read over the last 5 conversions and compared with the 5
* before them.
save vref vref2 vref4 vref8 vref16 vref32
tran 0.2n 20u
meas tran vref_late avg v(vref) from=15u to=20u
meas tran vref_early avg v(vref) from=10u to=15u

foreach tap 2 4 8 16 32
  meas tran tap_late avg v(vref$tap) from=15u to=20u
  meas tran tap_early avg v(vref$tap) from=10u to=15u
  let err = (tap_late - vref_late / $tap) * 1e3
  let move = ((tap_late - vref_late / $tap) - (tap_early - vref_early / $tap)) * 1e3
  echo "tap{$tap}_avg_err_mv = $&err"
  echo "tap{$tap}_avg_move_mv = $&move"
  let size = abs(err)
  echo "tap_avg_err_mv = $&size"
end
.endc

.end
