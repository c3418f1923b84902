curv_op: operating point of the curvature correction at -40 and 125 C
* ----------------------------------------------------------------------------
* curv_op.sp  Curvature correction's operating point at both temperature ends
* ----------------------------------------------------------------------------
* Prints, at -40 and 125 C and mid code, node A's VEB (Q1), Q3's VEB, their
* difference and the drop across each resistor of the correction's pair
* (node A or B to NJ), in mV. Each end is a transient from a supply ramp, read
* once the core has settled, as in core_tc.sp.

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bg_opamp.spice
.include ../cells/bg_trim.spice
.include ../cells/bg_core.spice
.include ../cells/bg_startup.spice
.include ../cells/ref_buffer.spice
.include ../cells/ref_decap.spice
.include ../cells/tap_divider.spice

.include core_setup.inc

.control
save vbg na xcore.nb xcore.nj xcore.e3
foreach degrees -40 125
  option temp = $degrees
  tran 50n 40u 0 0.5u
  meas tran vbg_s avg v(vbg) from=39u to=40u
  meas tran na_s avg v(na) from=39u to=40u
  meas tran nb_s avg v(xcore.nb) from=39u to=40u
  meas tran nj_s avg v(xcore.nj) from=39u to=40u
  meas tran e3_s avg v(xcore.e3) from=39u to=40u
  if $degrees < 0
    set end = m40
  else
    set end = 125
  end
  let veb1_mv = na_s * 1000
  let veb3_mv = e3_s * 1000
  let dveb_mv = (e3_s - na_s) * 1000
  let r5a_mv = (na_s - nj_s) * 1000
  let r5b_mv = (nb_s - nj_s) * 1000
  echo "vbg_v_$end = $&vbg_s"
  echo "veb1_mv_$end = $&veb1_mv"
  echo "veb3_mv_$end = $&veb3_mv"
  echo "dveb_mv_$end = $&dveb_mv"
  echo "r5a_mv_$end = $&r5a_mv"
  echo "r5b_mv_$end = $&r5b_mv"
  destroy all
end
.endc

.end
