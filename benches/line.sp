line: VREF against supply at -40, 27 and 125 C
* ----------------------------------------------------------------------------
* line.sp  Line regulation of VREF over the supply range
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

vsupply vdd 0 {vdd}
cdac vref 0 2p

.control
save vref
* The sweep starts at the corner's supply, so each step starts from a solved point
set names = ( cold room hot )
set index = 1
foreach celsius -40 27 125
  set name = $names[$index]
  option temp=$celsius
  op
  let vref_op = v(vref)
  if (vref_op < 1.1) | (vref_op > 1.3)
    echo "line.sp: error: VREF is $&vref_op V at $celsius C, so the core is not at its working point"
    quit 1
  end
  dc vsupply 1.62 1.98 0.01
  let low = v(vref)[0]
  let high = v(vref)[length(v(vref)) - 1]
  let line_mv = (high - low) * 1e3
  let line_size = abs(line_mv)
  echo "line_{$name}_mv = $&line_mv"
  echo "line_reg_mv = $&line_size"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
