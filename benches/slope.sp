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
set wr_singlescale
set wr_vecnames
save vref vbg

* The core must be at its working point before the sweep
op
let vbg_op = v(vbg)
if (vbg_op < 1.1) | (vbg_op > 1.3)
  echo "slope.sp: error: VBG is $&vbg_op V, so the core is not at its working point"
  quit 1
end

* The trim bench's grid, twelve points 15 C apart
dc temp -40 125 15
wrdata slope.txt v(vref)
.endc

.end
