psrr: supply rejection at VREF
* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection at VREF
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

vsupply vdd 0 dc {vdd} ac 1
cdac vref 0 2p   $ DAC top plates at rest

.control
op
let vref_op = v(vref)
let vbg_op = v(xmacro.vbg)
print vref_op vbg_op
* The rejection counts only at the working point
if (vref_op > 1.1) & (vref_op < 1.3)
  ac dec 20 10 1meg
  meas ac gain_1k find vdb(vref) at=1k
  let psrr_db = -gain_1k
  print psrr_db
  let rejection = -vdb(vref)
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt rejection
end
.endc
.end
