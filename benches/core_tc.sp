core_tc: bandgap core drift at codes 32, 0 and 63
* ----------------------------------------------------------------------------
* core_tc.sp  Bandgap core drift at three codes, -40 to 125 C in 5 C steps
* ----------------------------------------------------------------------------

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
save vbg

* The core must be at its working point before the sweeps
op
let vbg_op = v(vbg)
if (vbg_op < 1.1) | (vbg_op > 1.3)
  echo "core_tc.sp: error: VBG is $&vbg_op V, so the core is not at its working point"
  quit 1
end

* Drift at codes 32, 0 and 63
dc temp -40 125 5
wrdata core_code32.txt v(vbg)
alter VC5 dc=0
dc temp -40 125 5
wrdata core_code0.txt v(vbg)
alter VC0 dc=$&level
alter VC1 dc=$&level
alter VC2 dc=$&level
alter VC3 dc=$&level
alter VC4 dc=$&level
alter VC5 dc=$&level
dc temp -40 125 5
wrdata core_code63.txt v(vbg)
.endc

.end
