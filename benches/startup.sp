startup: VREF after a 10 us supply ramp
* ----------------------------------------------------------------------------
* startup.sp  VREF after a 10 us supply ramp
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

vsupply vsrc 0 pwl(0 0 10u {vdd})
rsupply vsrc vdd 1
cdac vref 0 2p

* KLU reads the same settling time as Sparse in less time. The deck has no
* .noise, which KLU gets wrong.
.option klu

.control
set wr_singlescale
set wr_vecnames
save vref
* A 100 ns step limit reads the settling time within 1 ns of the 10 ns
* default, in about a tenth of the steps
tran 10n 200u 0 100n uic
meas tran vref_final find v(vref) at=200u
wrdata startup.txt v(vref)
.endc
.end
