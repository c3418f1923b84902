trim_cmp block bench: offset, swap convention, current and kickback
* ----------------------------------------------------------------------------
* cmp_block.sp  Trim comparator offset, current and kickback
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/trim_cmp.spice

* With the default trtol the time step through the latch regeneration is too
* long and 2 mV decisions come out inverted. trtol=1 agrees with a 0.2 ns step.
.option trtol=1

.param vdd  = 1.8
.param pad  = 1.2011
.param span = 4m
.csparam pad = {pad}
.csparam vdd = {vdd}

* ============================================================================
* Supplies
* ============================================================================

* the comparator has its own supply so its current is read alone
vddc     vddc   0     {vdd}
vdda     vdda   0     {vdd}

* ============================================================================
* Bias as from the core PMOS mirror
* ============================================================================

iref     pref   0     5u
xmpref   pref   pref  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpout   ibias  pref  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
* Control pins through kit cells
* ============================================================================

* STROBE is the inverted 100 kHz clock, rising at 5 us + n 10 us
vclk     clk    0     pulse(0 {vdd} 0 2n 2n 5u 10u)
xstb     clk    0 0 vdda vdda strobe   sky130_fd_sc_hd__inv_2

* SWAP rises at 800 us, EN falls at 1600 us
vswap    swapd  0     pwl(0 0 800u 0 800.002u {vdd})
ven      end    0     pwl(0 {vdd} 1600u {vdd} 1600.002u 0)
xswp     swapd  0 0 vdda vdda swap     sky130_fd_sc_hd__buf_2
xen      end    0 0 vdda vdda en       sky130_fd_sc_hd__buf_2

* logic input load on OUT
xload    out    0 0 vdda vdda outb     sky130_fd_sc_hd__inv_2

* ============================================================================
* Inputs
* ============================================================================

* pad through the tester's 1 kohm, with the pad wire
vpad     padsrc 0     {pad}
rpad     padsrc inm   1k
cpad     inm    0     80f

* INP ramps 10 uV per us (0.1 mV per strobe) across the pad, once per SWAP state
vinp     inpsrc 0     pwl(0 {pad-span} 800u {pad+span} 801u {pad-span} 1600u {pad+span})
rinp     inpsrc inp   100
cinp     inp    0     20p

* ============================================================================
* Comparator
* ============================================================================

xdut     vddc 0 inp inm en swap strobe out ibias  trim_cmp

.control
save v(inp) v(inm) v(out) i(vddc)
tran 20n 1700u 0 0.5u

* trip points, SWAP low then SWAP high
meas tran trip_a find v(inp) when v(out)=0.9 rise=1 td=20u
meas tran trip_b find v(inp) when v(out)=0.9 fall=1 td=820u
let offset_a_mv = (trip_a - pad)*1e3
let offset_b_mv = (trip_b - pad)*1e3

* OUT 3 us after the strobes where INP is 2 mV off the pad
meas tran out_low_minus  find v(out) at=208u
meas tran out_low_plus   find v(out) at=608u
meas tran out_high_minus find v(out) at=1008u
meas tran out_high_plus  find v(out) at=1408u
let high = vdd/2
let cmp_swap_errors = (out_low_minus gt high) + (out_low_plus lt high)
let cmp_swap_errors = cmp_swap_errors + (out_high_minus lt high) + (out_high_plus gt high)

* supply current on and off
meas tran ion  avg i(vddc) from=400u  to=500u
meas tran ioff avg i(vddc) from=1650u to=1700u
meas tran out_off_v max v(out) from=1650u to=1700u
let cmp_idd_ua = -ion*1e6
let cmp_off_na = -ioff*1e9

* kickback on INM over ten periods in each SWAP state
meas tran inm_max_a max v(inm) from=400u  to=500u
meas tran inm_min_a min v(inm) from=400u  to=500u
meas tran inm_max_b max v(inm) from=1200u to=1300u
meas tran inm_min_b min v(inm) from=1200u to=1300u
let kick_up_a = (inm_max_a - pad) * 1e3
let kick_down_a = (pad - inm_min_a) * 1e3
let kick_up_b = (inm_max_b - pad) * 1e3
let kick_down_b = (pad - inm_min_b) * 1e3

* Each offset and kick is printed under one name, so every one is judged
let offset_a = abs(offset_a_mv)
let offset_b = abs(offset_b_mv)
echo "cmp_offset_mv = $&offset_a"
echo "cmp_offset_mv = $&offset_b"
echo "cmp_kickback_mv = $&kick_up_a"
echo "cmp_kickback_mv = $&kick_down_a"
echo "cmp_kickback_mv = $&kick_up_b"
echo "cmp_kickback_mv = $&kick_down_b"
print offset_a_mv offset_b_mv cmp_swap_errors
print cmp_idd_ua cmp_off_na out_off_v
.endc

.end
