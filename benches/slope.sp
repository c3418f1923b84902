slope: VREF's end-to-end slope over temperature at mid code
* ----------------------------------------------------------------------------
* slope.sp  VREF against temperature at mid code, for the slope spread
* ----------------------------------------------------------------------------
* The trim scales VREF, so VREF's slope against its own 27 C level is the
* slope after trim, less the small drift difference between codes. The
* decomposition run reads it over mismatch samples, far faster than a search.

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
save vref

* The trim bench's grid, twelve points 15 C apart. Each point is a transient
* from a supply ramp, read once the core has settled, as in core_tc.sp: a dc
* sweep solves each point afresh under the sign-off's HSPICE compatibility
* mode, and with the curvature correction in, gmin stepping can land on DC
* solutions that no start reaches.
echo "temp-sweep v(vref)" > slope.txt
set point = 0
while $point < 12
  let temperature = $point * 15 - 40
  set degrees = "$&temperature"
  option temp = $degrees
  tran 50n 40u 0 0.5u
  meas tran vref_t avg v(vref) from=39u to=40u
  if (vref_t < 1.1) | (vref_t > 1.3)
    echo "slope.sp: error: VREF is $&vref_t V at $degrees C, so the core is not at its working point"
    quit 1
  end
  echo "$degrees $&vref_t" >> slope.txt
  destroy all
  let next = $point + 1
  set point = "$&next"
end
.endc

.end
