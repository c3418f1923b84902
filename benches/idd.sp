idd: supply current in normal mode
* ----------------------------------------------------------------------------
* idd.sp  Supply current in normal mode
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

vsupply vdd 0 {vdd}
cdac vref 0 2p

.control
save vref vsupply#branch
tran 20n 60u
meas tran idd_avg avg i(vsupply) from=50u to=60u
meas tran vref_v find v(vref) at=60u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
