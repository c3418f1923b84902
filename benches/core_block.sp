core_block: bandgap core level and supply rejection at VBG
* ----------------------------------------------------------------------------
* core_block.sp  Bandgap core level and PSRR at VBG, mid code
* ----------------------------------------------------------------------------
* The drift at three codes is core_tc.sp: this bench is run for each mismatch
* sample and at every supply and temperature end, where only the level and
* the rejection are judged.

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

* The operating point comes from a 50 us start with the supply held at its
* level. Gmin stepping found a state near 1.13 V at ss, 125 C and 1.62 V
* that no start reaches.
alter @vsup[pwl] = [ 0 $&level 1 $&level ]
optran 0 0 0 100n 50u 0

* Level and rejection at mid code
op
let vbg_op = v(vbg)
echo "vbg_v = $&vbg_op"
if (vbg_op > 1.1) & (vbg_op < 1.3)
  ac dec 10 100 10k
  meas ac vbg_gain_1k find vdb(vbg) at=1k
  let psrr_vbg_db = -vbg_gain_1k
  echo "psrr_vbg_db = $&psrr_vbg_db"
end
.endc
.end
