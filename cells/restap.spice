* ----------------------------------------------------------------------------
* restap.spice  Analog top of the restap reference macro
* ----------------------------------------------------------------------------
* The trim search logic sits outside this level: it drives CODE, SWAP and
* CMP_EN and reads CMP_OUT. Leaf blocks are included for hand runs; the
* sign-off run supplies its own copies of them.

.include bg_core.spice
.include bg_opamp.spice
.include bg_trim.spice
.include bg_startup.spice
.include ref_buffer.spice
.include ref_decap.spice
.include tap_divider.spice
.include trim_cmp.spice

.subckt restap VDD VSS VREF VREF2 VREF4 VREF8 VREF16 VREF32 PAD_TRIM CLK CMP_EN SWAP
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 CMP_OUT

* Reference path
xcore   VDD VSS VBG PG PG NA OPBIAS IBUF ICMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF CURV0 CURV1 bg_core
xstart  VDD VSS VBG PG OPBIAS NA                                      bg_startup
xbuffer VDD VSS VBG VREF IBUF                                         ref_buffer
xdecap  VREF VBG VSS                                                  ref_decap
xtaps   VREF VSS VREF2 VREF4 VREF8 VREF16 VREF32                      tap_divider

* Trim comparator, strobed on the falling clock edge
xcmp    VDD VSS VREF PAD_TRIM CMP_EN SWAP STROBE CMP_OUT ICMP        trim_cmp
xstrobe CLK VSS VSS VDD VDD STROBE                                    sky130_fd_sc_hd__inv_2

* Estimated wire loads
cwire_vbg    VBG     VSS  40f   $ core to buffer, about 150 um of met2
cwire_vref   VREF    VSS  120f  $ buffer to the DAC edge and the comparator
cwire_pad    PAD_TRIM VSS 80f   $ pad to comparator
cwire_strobe STROBE  VSS  10f

.ends restap
