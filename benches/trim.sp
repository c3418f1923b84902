trim: whole macro trimmed by its own search, then held through FUSE over temperature
* ----------------------------------------------------------------------------
* trim.sp  On-chip trim search and drift of the whole macro
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice

* The default trtol lets the comparator's SR latch flip on a long step.
.option trtol=1

* KLU takes the same steps as Sparse on this netlist in about two thirds of
* the time. The deck has no .noise, which KLU gets wrong.
.option klu

.param vdd = 1.8
* The tester forces the target itself: the half-LSB segment, shorted during
* the search, centres the result on the pad.
.param pad = 1.2
.param tester = 1k

* ============================================================================
* Supply and tester pins
* ============================================================================
vsupply  vsrc     0      pwl(0 0 10u {vdd})
rsupply  vsrc     vdd    1

* CLK rises at 5 us + n 10 us, RST_N is released at 38 us
vclk     clksrc   0      pulse(0 {vdd} 5u 2n 2n 5u 10u)
rclk     clksrc   clk    1k
vrst     rstsrc   0      pwl(0 0 38u 0 38.002u {vdd})
rrst     rstsrc   rst_n  1k
vten     tensrc   0      {vdd}
rten     tensrc   trim_en 1k
vfuse0   fusesrc0 0      pwl(0 0 1 0)
vfuse1   fusesrc1 0      pwl(0 0 1 0)
vfuse2   fusesrc2 0      pwl(0 0 1 0)
vfuse3   fusesrc3 0      pwl(0 0 1 0)
vfuse4   fusesrc4 0      pwl(0 0 1 0)
vfuse5   fusesrc5 0      pwl(0 0 1 0)
vfuseh   fusesrch 0      pwl(0 0 1 0)
rfuse0   fusesrc0 fuse0  1k
rfuse1   fusesrc1 fuse1  1k
rfuse2   fusesrc2 fuse2  1k
rfuse3   fusesrc3 fuse3  1k
rfuse4   fusesrc4 fuse4  1k
rfuse5   fusesrc5 fuse5  1k
rfuseh   fusesrch fuse_half 1k

* Tester's target through 1 kohm. A run with tester=1T leaves the pad floating.
vpad     padsrc   0      {pad}
rpad     padsrc   pad_trim {tester}

* ============================================================================
* Trim logic
* ============================================================================
* Verilator's bridge reorders ports, so the logic sees one input and one
* output vector (rtl/trim_cosim.v). A bridge with an unknown band makes 0-x-1
* on a clock edge, so the input bridge switches at one threshold.
abin     [clk rst_n trim_en fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 fuse_half cmp_out]
+        [dclk drst dten df5 df4 df3 df2 df1 df0 dfh dcmp]  tobit
.model tobit adc_bridge in_low={vdd/2} in_high={vdd/2}

adut     [dclk drst dten df5 df4 df3 df2 df1 df0 dfh dcmp]
+        [dc5 dc4 dc3 dc2 dc1 dc0 dhalf dswap den dt5 dt4 dt3 dt2 dt1 dt0 dth ddone dfail
+         da5 da4 da3 da2 da1 da0 db5 db4 db3 db2 db1 db0]  logic
.model logic d_cosim simulation="$ROOT/build/rtl/trim_cosim.so"

aout     [dc5 dc4 dc3 dc2 dc1 dc0 dhalf dswap den dt5 dt4 dt3 dt2 dt1 dt0 dth ddone dfail]
+        [bc5 bc4 bc3 bc2 bc1 bc0 bhalf bswap ben bt5 bt4 bt3 bt2 bt1 bt0 bth bdone bfail]  tovolt
aread    [da5 da4 da3 da2 da1 da0 db5 db4 db3 db2 db1 db0]
+        [a5 a4 a3 a2 a1 a0 b5 b4 b3 b2 b1 b0]  tovolt
.model tovolt dac_bridge out_low=0 out_high={vdd}

* Every output reaches its pin through a kit buffer, for real edges
xbc5     bc5   0 0 vdd vdd code5     sky130_fd_sc_hd__buf_2
xbc4     bc4   0 0 vdd vdd code4     sky130_fd_sc_hd__buf_2
xbc3     bc3   0 0 vdd vdd code3     sky130_fd_sc_hd__buf_2
xbc2     bc2   0 0 vdd vdd code2     sky130_fd_sc_hd__buf_2
xbc1     bc1   0 0 vdd vdd code1     sky130_fd_sc_hd__buf_2
xbc0     bc0   0 0 vdd vdd code0     sky130_fd_sc_hd__buf_2
xbhalf   bhalf 0 0 vdd vdd half      sky130_fd_sc_hd__buf_2
xbswap   bswap 0 0 vdd vdd swap      sky130_fd_sc_hd__buf_2
xben     ben   0 0 vdd vdd cmp_en    sky130_fd_sc_hd__buf_2
xbt5     bt5   0 0 vdd vdd trim_code5 sky130_fd_sc_hd__buf_2
xbt4     bt4   0 0 vdd vdd trim_code4 sky130_fd_sc_hd__buf_2
xbt3     bt3   0 0 vdd vdd trim_code3 sky130_fd_sc_hd__buf_2
xbt2     bt2   0 0 vdd vdd trim_code2 sky130_fd_sc_hd__buf_2
xbt1     bt1   0 0 vdd vdd trim_code1 sky130_fd_sc_hd__buf_2
xbt0     bt0   0 0 vdd vdd trim_code0 sky130_fd_sc_hd__buf_2
xbth     bth   0 0 vdd vdd trim_half sky130_fd_sc_hd__buf_2
xbdone   bdone 0 0 vdd vdd trim_done sky130_fd_sc_hd__buf_2
xbfail   bfail 0 0 vdd vdd trim_fail sky130_fd_sc_hd__buf_2

* ============================================================================
* Macro and its loads
* ============================================================================
xmacro   vdd 0 vref vref2 vref4 vref8 vref16 vref32 pad_trim clk cmp_en swap
+        code0 code1 code2 code3 code4 code5 half curv0 curv1 cmp_out restap
.include curv.inc
cdac     vref  0  2p
cfuse    trim_done 0 20f

.control
set wr_singlescale
set wr_vecnames
save vref vdd code0 code1 code2 code3 code4 code5 trim_code0 trim_code1 trim_code2
+ trim_code3 trim_code4 trim_code5 trim_half trim_done trim_fail a0 a1 a2 a3 a4 a5 b0 b1 b2 b3 b4 b5

* ---------------------------------------------------------------------------
* Search at the corner's temperature
* ---------------------------------------------------------------------------
tran 20n 190u 0 0.2u
let midlevel = v(vdd)[length(v(vdd)) - 1] / 2
let code_a = (a5 gt midlevel)*32 + (a4 gt midlevel)*16 + (a3 gt midlevel)*8 + (a2 gt midlevel)*4 + (a1 gt midlevel)*2 + (a0 gt midlevel)
let code_b = (b5 gt midlevel)*32 + (b4 gt midlevel)*16 + (b3 gt midlevel)*8 + (b2 gt midlevel)*4 + (b1 gt midlevel)*2 + (b0 gt midlevel)
let code_tc = (trim_code5 gt midlevel)*32 + (trim_code4 gt midlevel)*16 + (trim_code3 gt midlevel)*8
+ + (trim_code2 gt midlevel)*4 + (trim_code1 gt midlevel)*2 + (trim_code0 gt midlevel)
let half_tc = trim_half gt midlevel
let fail_v = trim_fail gt midlevel
let done_v = trim_done gt midlevel
meas tran code_a find code_a at=185u
meas tran code_b find code_b at=185u
meas tran code find code_tc at=185u
meas tran code_half find half_tc at=185u
meas tran fail find fail_v at=185u
meas tran done find done_v at=185u
meas tran vref_v avg v(vref) from=180u to=190u

* VREF at each decision and just before the next trial, for decisions.txt.
* Decisions fall on CLK's falling edges from 50 us, one per period.
echo "decision strobe later" > decisions.txt
let decision = 0
while decision < 12
  let strobe = 50u + decision * 10u
  let before = strobe + 4.9u
  meas tran vref_strobe find v(vref) at=$&strobe
  meas tran vref_later find v(vref) at=$&before
  echo "$&decision $&vref_strobe $&vref_later" >> decisions.txt
  let decision = decision + 1
end

* ---------------------------------------------------------------------------
* Found code held through FUSE from -40 to 125 C
* ---------------------------------------------------------------------------
* A d_cosim output is not evaluated in an operating point, and the logic
* only sees FUSE when a bridge input moves, so FUSE steps at 1 us and each
* temperature is a short transient that settles on the found code by 14 us.
let level = v(vdd)[length(v(vdd)) - 1]
let fuse0 = level * (code - 2 * floor(code / 2))
let fuse1 = level * (floor(code / 2) - 2 * floor(code / 4))
let fuse2 = level * (floor(code / 4) - 2 * floor(code / 8))
let fuse3 = level * (floor(code / 8) - 2 * floor(code / 16))
let fuse4 = level * (floor(code / 16) - 2 * floor(code / 32))
let fuse5 = level * floor(code / 32)
alter @vfuse0[pwl] = [ 0 0 1u 0 1.002u $&fuse0 ]
alter @vfuse1[pwl] = [ 0 0 1u 0 1.002u $&fuse1 ]
alter @vfuse2[pwl] = [ 0 0 1u 0 1.002u $&fuse2 ]
alter @vfuse3[pwl] = [ 0 0 1u 0 1.002u $&fuse3 ]
alter @vfuse4[pwl] = [ 0 0 1u 0 1.002u $&fuse4 ]
alter @vfuse5[pwl] = [ 0 0 1u 0 1.002u $&fuse5 ]
let fuseh = level * code_half
alter @vfuseh[pwl] = [ 0 0 1u 0 1.002u $&fuseh ]
alter vten dc=0
alter @vsupply[pwl] = [ 0 $&level 1 $&level ]

* Loop state is kept in variables, because each tran makes a new plot.
* Twelve points, 15 C apart: against 5 C steps the 34 runs of the CI run of
* 41589e0 read the box drift at most 0.15 ppm/C and the headline error at
* most 0.02 mV lower, for a third of the time.
echo "temperature vref" > drift.txt
set point = 0
while $point < 12
  let temperature = $point * 15 - 40
  set celsius = "$&temperature"
  option temp=$celsius
  tran 50n 15u 0 0.5u
  meas tran vref_t avg v(vref) from=14u to=15u
  echo "$celsius $&vref_t" >> drift.txt
  let next = $point + 1
  set point = "$&next"
end
.endc

.end
