taps: tap voltages against VREF at DC
* ----------------------------------------------------------------------------
* taps.sp  Tap voltages against VREF at DC
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

* KLU reads the same levels as Sparse in less time. The deck has no .noise,
* which KLU gets wrong.
.option klu

vsupply vdd 0 {vdd}
* A one-point sweep gives wrdata a table with a scale
vpoint point 0 0
rpoint point 0 1meg

.control
set wr_singlescale
set wr_vecnames
dc vpoint 0 0 1
wrdata taps.txt v(vref) v(vref2) v(vref4) v(vref8) v(vref16) v(vref32)
.endc
.end
