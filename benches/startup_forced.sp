startup_forced: core start-up from its degenerate states with the op-amp offset forced
* ----------------------------------------------------------------------------
* startup_forced.sp  Core start-up from forced states and a slow ramp
* ----------------------------------------------------------------------------
* Three starts, each with the op-amp's input offset forced to plus and minus
* 4 sigma (2.8 mV): the all-off state (mirror gates at VDD), the state in
* which current flows only through R4 (both op-amp inputs at 0.3 V, pnps
* dark), and a 1 ms supply ramp. Each start prints vbg_started_v, the lowest
* VBG over its last 10 us, so a start that ends in a cycle with the start-up
* reads low.

.param vdd=1.8
.param state=0
.param supply_start={state == 2 ? 0 : vdd}
.param ramp={state == 2 ? 1m : 1u}
.param gates={state == 0 ? vdd : vdd - 0.55}
.param nodes={state == 1 ? 0.3 : 0}
.param offset=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bg_opamp.spice
.include ../cells/bg_trim.spice
.include ../cells/bg_core.spice
.include ../cells/bg_startup.spice
.include ../cells/ref_buffer.spice
.include ../cells/ref_decap.spice
.include ../cells/tap_divider.spice

* KLU reads the same levels as Sparse in less time. The deck has no .noise,
* which KLU gets wrong.
.option klu

* ============================================================================
* Supply and mid code
* ============================================================================
VSUP   VSRC   0      pwl(0 {supply_start} {ramp} {vdd})
RSUP   VSRC   VDD    1
VC0    CODE0  0      0
VC1    CODE1  0      0
VC2    CODE2  0      0
VC3    CODE3  0      0
VC4    CODE4  0      0
VC5    CODE5  0      {vdd}
VHALF  HALF   0      0
.include curv.inc

* ============================================================================
* Core, start-up and the reference path that loads it
* ============================================================================
XCORE  VDD 0 VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
XSTART VDD 0 VBG PG OPBIAS NA bg_startup
XBUF   VDD 0 VBG VREF IBUF ref_buffer
XDECAP VREF VBG 0 ref_decap
XTAPS  VREF 0 VREF2 VREF4 VREF8 VREF16 VREF32 tap_divider
CWVBG  VBG    0      40f

* Forced offset
* 10 nA into or out of node A moves it 2.8 mV against node B while the pnps
* are dark and R4 (about 277 kohm) alone loads it, as an op-amp offset of that
* size would. The extracted core has no single input device whose threshold
* could be shifted instead. The resistors are sized for node A near 0.3 V.
RPULLUP   VDD NA {offset > 0 ? (vdd - 0.3) / 10n : 1e15}
RPULLDOWN NA  0  {offset < 0 ? 0.3 / 10n : 1e15}

.ic v(pg)={gates} v(na)={nodes} v(xcore.nb)={nodes} v(vbg)={nodes} v(vref)={nodes}

.control
save vbg

* States: 0 all off, 1 current through R4 only, 2 the 1 ms ramp
foreach state 0 1 2
  foreach offset 1 -1
    alterparam state=$state
    alterparam offset=$offset
    reset
    if $state = 2
      tran 0.5u 1.1m uic
      meas tran vbg_started_v min v(vbg) from=1.09m to=1.1m
    else
      tran 50n 60u uic
      meas tran vbg_started_v min v(vbg) from=50u to=60u
    end
  end
end
.endc

.end
