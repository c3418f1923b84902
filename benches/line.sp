line: VREF against supply at -40, 27 and 125 C
* ----------------------------------------------------------------------------
* line.sp  Line regulation of VREF over the supply range
* ----------------------------------------------------------------------------
* The supply moves slowly in a transient, from the corner's own level down to
* 1.62 V and then up to 1.98 V, and VREF is read after each hold. A DC sweep
* of the supply re-solves each step from scratch under the sign-off's
* simulator settings, and on the extracted core some steps land off the
* working point, which no slow supply change on a chip does.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

* 9 mV/us ramps, each followed by a 20 us hold
vsupply vdd 0 pwl(0 {vdd} 5u {vdd} 25u 1.62 45u 1.62 85u 1.98 105u 1.98)
cdac vref 0 2p

.control
save vref
set names = ( cold room hot )
set index = 1
foreach celsius -40 27 125
  set name = $names[$index]
  option temp=$celsius
  tran 20n 105u 0 0.2u
  meas tran vref_start avg v(vref) from=3u to=5u
  meas tran low avg v(vref) from=40u to=45u
  meas tran high avg v(vref) from=100u to=105u
  if (vref_start < 1.1) | (vref_start > 1.3)
    echo "line.sp: error: VREF is $&vref_start V at $celsius C, so the core is not at its working point"
    quit 1
  end
  let line_mv = (high - low) * 1e3
  let line_size = abs(line_mv)
  echo "line_{$name}_mv = $&line_mv"
  echo "line_reg_mv = $&line_size"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
