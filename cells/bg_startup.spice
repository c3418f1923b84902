* ----------------------------------------------------------------------------
* bg_startup.spice  Self-biased start-up of the bandgap core
* ----------------------------------------------------------------------------
* Junction areas are W x 0.29 um per side with 2 (W + 0.29) um of perimeter.

.subckt bg_startup VDD VSS VBG PG OPBIAS NA

* VBG sense
* A long-channel inverter on VBG trips between 0.71 and 0.87 V over tt, ss and
* ff, 1.62 to 1.98 V and -40 to 125 C (0.66 to 0.92 V with sf and fs). That lies
* above the false state (VBG near 0.6 V, seen at ss, -20 C and 1.62 V) and below the 1.2 V
* working point. A node-A threshold can't do both, because VEB spans 0.50 to
* 0.82 V. The pull-up is lvt, because a standard pfet left the trip at 0.57 V
* at ss, -40 C and 1.62 V, below the false state. XMSN at 1 um keeps the trip
* below the dip that follows the overshoot of a start at 1.98 V: at 0.5 um the
* trip reached 0.97 V there, and core and start-up cycled.
XMSP  START  VBG    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=20 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.1 to 0.25 uA through the sense at 1.98 V
XMSN  START  VBG    VSS    VSS sky130_fd_pr__nfet_01v8  w=1    l=20  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mobility ratio against XMSP, and the ss model of w=0.42 l=20 fails its parameter check

* Kick
* While START is high, XMK pulls the mirror gates down, XMI feeds the op-amp's
* bias diode, and XMA lifts node A onto its pnp. Node B stays low, so the op-amp
* sees A well above B and turns the mirror on whatever the sign of its offset.
* Without XMA both op-amp inputs sit at VSS, the input pair is dead, and the
* second stage can hold the mirror off against XMK.
* KICKB falls fast and rises slowly, so XMA and XMI fade out over a few us once
* VBG has passed the trip, slowly enough for the core loop to follow. Released
* at once, the kick left the core over its working current, the op-amp turned
* the mirror off, the core fell below the trip, and core and start-up
* oscillated with a period near 1.3 us at tt and ff.
XMIN  KICKB  START  VSS    VSS sky130_fd_pr__nfet_01v8  w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ kick on within 0.1 us
XMIP  KICKB  START  VDD    VDD sky130_fd_pr__pfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58  $ kick off over a few us into XCK
XCK   KICKB  VSS               sky130_fd_pr__cap_mim_m3_1  w=22.36 l=22.36                                $ 1 pF
XMK   PG     START  VSS    VSS sky130_fd_pr__nfet_01v8  w=0.5  l=20  ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMI   OPBIAS KICKB  VDD    VDD sky130_fd_pr__pfet_01v8  w=0.42 l=6   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ about 1 uA: the 6 pF Miller capacitor slews on it. l=7 left the all-off start at 1.10 V after 50 us at ss, -40 C and 1.62 V with the curvature correction in; l=6 cycled at tt, -40 C and 1.98 V before RF7 and the 1 um XMSN, and starts cleanly with them
XMA   NA     KICKB  VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 uA or more, so node A reaches its pnp at -40 C through R4

.ends bg_startup
