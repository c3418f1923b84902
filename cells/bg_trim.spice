* ----------------------------------------------------------------------------
* bg_trim.spice  Six-bit and half-LSB trim segments below Rout
* ----------------------------------------------------------------------------
* Junction areas are W x 0.29 um per side with 2 (W + 0.29) um of perimeter.

.subckt bg_trim VDD VSS TOP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 HALF

* Segments
* Bit k holds 2^k units of about 440 ohm in series, and a unit is one LSB
* (about 3.1 mV of VBG, for a reach near plus and minus 100 mV). The
* correction raises the op-amp offset's share of the untrimmed level to
* about 20 mV sigma, so the reach must hold 3 sigma beyond the corners'
* 30 mV. The half
* segment, two units in parallel, hangs from TOP, bit 0 starts at S0 and
* bit 5 ends at VSS, and TOP stays below 0.15 V at every code.
XRHA   TOP    S0     VSS  trim_string1
XRHB   TOP    S0     VSS  trim_string1
XR0    S0     S1     VSS  trim_string1
XR1    S1     S2     VSS  trim_string2
XR2    S2     S3     VSS  trim_string4
XR3    S3     S4     VSS  trim_string8
XR4    S4     S5     VSS  trim_string16
XR5    S5     VSS    VSS  trim_string32

* Bypass switches
* A set bit turns its switch off and puts its segment in, so code 63 gives the
* highest VBG. Switch k is 512/2^k um wide, which makes its on-resistance
* about 0.5 % of its segment at every bit and keeps the code monotonic for any
* such share. The share is kept small because it does not follow the
* temperature coefficient of the resistors. At half these widths codes 0 and
* 63 drifted 5.0 ppm/C apart at ff, against 2.8 ppm/C at this width.
* The half segment's switches are 128 um each, 2 % of the segment: at 512 um
* their drain junctions leaked into TOP at 125 C and set codes 0 and 63
* 0.7 ppm/C further apart at ff.
XMSHA  TOP    GH     S0     VSS  sky130_fd_pr__nfet_01v8  w=128   l=0.15  ad=37.12   as=37.12   pd=256.58  ps=256.58
XMSHB  TOP    GH     S0     VSS  sky130_fd_pr__nfet_01v8  w=128   l=0.15  ad=37.12   as=37.12   pd=256.58  ps=256.58
XMS0   S0     G0     S1     VSS  sky130_fd_pr__nfet_01v8  w=512   l=0.15  ad=148.48  as=148.48  pd=1024.58 ps=1024.58
XMS1   S1     G1     S2     VSS  sky130_fd_pr__nfet_01v8  w=256   l=0.15  ad=74.24   as=74.24   pd=512.58  ps=512.58
XMS2   S2     G2     S3     VSS  sky130_fd_pr__nfet_01v8  w=128   l=0.15  ad=37.12   as=37.12   pd=256.58  ps=256.58
XMS3   S3     G3     S4     VSS  sky130_fd_pr__nfet_01v8  w=64    l=0.15  ad=18.56   as=18.56   pd=128.58  ps=128.58
XMS4   S4     G4     S5     VSS  sky130_fd_pr__nfet_01v8  w=32    l=0.15  ad=9.28    as=9.28    pd=64.58   ps=64.58
XMS5   S5     G5     VSS    VSS  sky130_fd_pr__nfet_01v8  w=16    l=0.15  ad=4.64    as=4.64    pd=32.58   ps=32.58

* Gate inverters
XMNH   GH     HALF   VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMPH   GH     HALF   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMN0   G0     CODE0  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP0   G0     CODE0  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMN1   G1     CODE1  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP1   G1     CODE1  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMN2   G2     CODE2  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP2   G2     CODE2  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMN3   G3     CODE3  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP3   G3     CODE3  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMN4   G4     CODE4  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP4   G4     CODE4  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26
XMN5   G5     CODE5  VSS    VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XMP5   G5     CODE5  VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26    ps=2.26

.ends bg_trim

* ============================================================================
* Trim strings
* ============================================================================
* A unit is four 2.85 x 13.3 um legs in parallel. Legs of 9.4 um or more
* follow the temperature coefficient of the 0.35 x 6 um Rout units within
* about 5 ppm/C at ff (2.85 x 6 um legs read 19 ppm/C lower), so codes 0 and
* 63 drift alike. The legs are kept as
* separate instances, because each needs its own mismatch draw.
.subckt trim_string1 TOP BOTTOM VSS
XRA    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_2p85 l=13.3
XRB    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_2p85 l=13.3
XRC    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_2p85 l=13.3
XRD    TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_2p85 l=13.3
.ends trim_string1

.subckt trim_string2 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  trim_string1
XLOWER MID    BOTTOM VSS  trim_string1
.ends trim_string2

.subckt trim_string4 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  trim_string2
XLOWER MID    BOTTOM VSS  trim_string2
.ends trim_string4

.subckt trim_string8 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  trim_string4
XLOWER MID    BOTTOM VSS  trim_string4
.ends trim_string8

.subckt trim_string16 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  trim_string8
XLOWER MID    BOTTOM VSS  trim_string8
.ends trim_string16

.subckt trim_string32 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  trim_string16
XLOWER MID    BOTTOM VSS  trim_string16
.ends trim_string32
