load: VREF recovery after a discharged 0.5 pF load switches on
* ----------------------------------------------------------------------------
* load.sp  VREF recovery after a discharged 0.5 pF load switches on
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/restap.spice
.param vdd=1.8
.include normal_mode.inc

vsupply vdd 0 {vdd}

* KLU solves the macro in less time than Sparse, with the same steps. The
* deck has no .noise, which KLU gets wrong.
.option klu

* Load capacitor, 0.5 pF of MIM
xcload load 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* Discharge device, on until 1.5 us
vdis_in dis_in 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0)
xdis_inv dis_in 0 0 vdd vdd dis_n sky130_fd_sc_hd__inv_1
xdis_inv2 dis_n 0 0 vdd vdd dis sky130_fd_sc_hd__inv_1
xmdis load dis 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DAC switch, a transmission gate closing at 2 us
vsw_in sw_in 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
xsw_inv sw_in 0 0 vdd vdd sw sky130_fd_sc_hd__inv_2
xsw_invb sw 0 0 vdd vdd sw_n sky130_fd_sc_hd__inv_2
xmsw_n vref sw load 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsw_p vref sw_n load vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set wr_singlescale
set wr_vecnames
save vref

* The operating point comes from a 50 us start with the supply on. Gmin
* stepping found a state near 1.13 V at ss, 125 C and 1.62 V that no start
* reaches, and VREF crept back from it for 750 ns.
optran 0 0 0 100n 50u 0
* A 0.5 ns step limit reads the recovery within 0.01 ns of a 0.2 ns limit
* at tt, in less than half the time
tran 0.1n 3u 0 0.5n
meas tran vref_before find v(vref) at=1.99u
meas tran vref_dip min v(vref) from=2u to=2.2u
let dip_mv = (vref_before - vref_dip)*1e3
print dip_mv
* Recovery counts only from the working point
if (vref_before > 1.1) & (vref_before < 1.3)
  wrdata load.txt v(vref)
end
.endc
.end
