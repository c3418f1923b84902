core_tc: bandgap core drift at codes 32, 0 and 63 and at curvature codes 0 and 3
* ----------------------------------------------------------------------------
* core_tc.sp  Core drift at three codes and two curvature codes
* ----------------------------------------------------------------------------
* Each temperature is a transient of its own from a supply ramp, read once
* the core has settled, as in core.sp. A dc sweep solves each temperature
* afresh under the sign-off's HSPICE compatibility mode, and with the
* curvature correction in, gmin stepping landed on DC solutions that no
* start reaches (VBG 1.06 to 1.59 V at ss_cold against 1.179 V from a start).
* Twelve points, 15 C apart, as in the trim bench.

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
save vbg

* Settings: 1 code 32, 2 code 0, 3 code 63, 4 code 32 at curvature code 0,
* 5 code 32 at curvature code 3
foreach setting 1 2 3 4 5
  if $setting = 1
    set table = core_code32.txt
  end
  if $setting = 2
    alter VC5 dc=0
    set table = core_code0.txt
  end
  if $setting = 3
    alter VC0 dc=$&level
    alter VC1 dc=$&level
    alter VC2 dc=$&level
    alter VC3 dc=$&level
    alter VC4 dc=$&level
    alter VC5 dc=$&level
    set table = core_code63.txt
  end
  if $setting = 4
    alter VC0 dc=0
    alter VC1 dc=0
    alter VC2 dc=0
    alter VC3 dc=0
    alter VC4 dc=0
    alter vcurv0 dc=0
    alter vcurv1 dc=0
    set table = core_curv0.txt
  end
  if $setting = 5
    alter vcurv0 dc=$&level
    alter vcurv1 dc=$&level
    set table = core_curv3.txt
  end
  echo "temperature v(vbg)" > $table
  set point = 0
  while $point < 12
    let temperature = $point * 15 - 40
    set degrees = "$&temperature"
    option temp = $degrees
    tran 50n 40u 0 0.5u
    meas tran vbg_t avg v(vbg) from=39u to=40u
    echo "$degrees $&vbg_t" >> $table
    destroy all
    let next = $point + 1
    set point = "$&next"
  end
end
.endc

.end
