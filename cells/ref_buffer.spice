* ----------------------------------------------------------------------------
* ref_buffer.spice  Folded-cascode unity-gain reference buffer
* ----------------------------------------------------------------------------
* Junction areas are W x 0.29 um per side with 2 (W + 0.29) um of perimeter.

.subckt ref_buffer VDD VSS VIN VOUT IBIAS

* ---------------------------------------------------------------------------
* Bias from the core current
* ---------------------------------------------------------------------------
* Every NMOS mirror device but the start leg has L = 1 um and W of 8 um or more,
* so all sit in one model bin.
XMB0  IBIAS  IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode, 5 uA

* The two bias sinks are cascoded, because their drains follow VDD and their
* output conductance was the largest path from VDD to VREF at -40 C.
XMB1  NB1    IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=14    l=1    ad=4.06    as=4.06    pd=28.58   ps=28.58   $ 7/4 of XMB0 into the PMOS bias stack
XMB1C NBP    NBCN   NB1    VSS sky130_fd_pr__nfet_01v8  w=14    l=0.5  ad=4.06    as=4.06    pd=28.58   ps=28.58  
XMB2  NB2    IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 5 uA into the cascode diode
XMB2C NBCP   NBCN   NB2    VSS sky130_fd_pr__nfet_01v8  w=8     l=0.5  ad=2.32    as=2.32    pd=16.58   ps=16.58  

* NBCN is made from NBP, so with XMB1C alone the bias has a second state with
* no current. XMB1S pulls NBP down whenever IBIAS flows. It is long, so its
* output conductance stays small.
XMB1S NBP    IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=8     l=8    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ start leg, about 1.3 uA

* PMOS source bias, a replica of the output stack so that the copies see its drain voltage
XMPB1 NBPS   NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=40    l=1    ad=11.6    as=11.6    pd=80.58   ps=80.58   $ 1/17 of XM3
XMPB2 NBP    NBCP   NBPS   VDD sky130_fd_pr__pfet_01v8_lvt w=75    l=1.5  ad=21.75   as=21.75   pd=150.58  ps=150.58  $ 1/4 of XM5

* PMOS cascode gate
* XMPC runs at the current density of XM5 with its body at VDD, so its VSG
* matches XM5's and the drop across XRC1 to XRC6 sets VSD of XM3 and XM4. IBIAS is VBG over
* the core's res_high_po, so that drop holds near 0.18 V over process and
* temperature. A diode alone let VSD of XM4 move from 0.16 to 0.27 V and put
* XM6 in triode at ff, 125 C and 1.62 V.
* The cascodes are lvt because a standard pfet needs 1.4 V of VSG at ss and -40 C,
* which leaves their gates no room above VSS at 1.62 V.
XRC1  VDD    NRC1   VSS sky130_fd_pr__res_high_po_0p35 l=6
XRC2  NRC1   NRC2   VSS sky130_fd_pr__res_high_po_0p35 l=6
XRC3  NRC2   NRC3   VSS sky130_fd_pr__res_high_po_0p35 l=6
XRC4  NRC3   NRC4   VSS sky130_fd_pr__res_high_po_0p35 l=6
XRC5  NRC4   NRC5   VSS sky130_fd_pr__res_high_po_0p35 l=6
XRC6  NRC5   NRC    VSS sky130_fd_pr__res_high_po_0p35 l=6
XMPC  NBCP   NBCP   NRC    VDD sky130_fd_pr__pfet_01v8_lvt w=37.5  l=1.5  ad=10.875  as=10.875  pd=75.58   ps=75.58   $ 1/8 of XM5

* NMOS cascode gate
XMPB3 NBCN   NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=12    l=1    ad=3.48    as=3.48    pd=24.58   ps=24.58   $ about 3 uA
XMNC  NBCN   NBCN   VSS    VSS sky130_fd_pr__nfet_01v8  w=1     l=6    ad=0.29    as=0.29    pd=2.58    ps=2.58    $ one VGS plus about 0.3 V

* ---------------------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------------------
* XM2 takes VOUT, which closes the unity-gain loop inside the cell.
* From -40 to 125 C the core current falls by 8 % and the pair's gm by a third,
* so the tail and the pair are sized for the load recovery at ss and 125 C.
XMT   TAIL   IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=384   l=1    ad=111.36  as=111.36  pd=768.58  ps=768.58  $ 48 x XMB0, 240 uA
XM1   FOLDA  VIN    TAIL   VSS sky130_fd_pr__nfet_01v8  w=64    l=0.3  ad=18.56   as=18.56   pd=128.58  ps=128.58  $ gm 1.6 mS at ss and 125 C
XM2   FOLDB  VOUT   TAIL   VSS sky130_fd_pr__nfet_01v8  w=64    l=0.3  ad=18.56   as=18.56   pd=128.58  ps=128.58 

* ---------------------------------------------------------------------------
* PMOS sources and cascodes
* ---------------------------------------------------------------------------
* VDD - VREF is about 0.42 V at 1.62 V and must hold XM4 and XM6, so both run at a
* low current density. L is long in both, because the supply reaches VREF
* through the output conductance of XM4 times that of XM6 over its gm.
XM3   FOLDA  NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=680   l=1    ad=197.2   as=197.2   pd=1360.58 ps=1360.58 $ 160 uA, VDSAT 0.11 V at 125 C
XM4   FOLDB  NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=680   l=1    ad=197.2   as=197.2   pd=1360.58 ps=1360.58

* The tap divider draws about 32 uA from VOUT, which would take I/gm = 16 mV of input
* offset. XM4L supplies that current instead. The core current is VBG/Rout and the
* divider current VREF/Rdiv, both of res_high_po, so the two track in process and
* temperature and the rest is trimmed out.
XM4L  FOLDB  NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=136   l=1    ad=39.44   as=39.44   pd=272.58  ps=272.58  $ divider current, 32 uA

XM5   MIRA   NBCP   FOLDA  VDD sky130_fd_pr__pfet_01v8_lvt w=300   l=1.5  ad=87      as=87      pd=600.58  ps=600.58  $ 40 uA
XM6   VOUT   NBCP   FOLDB  VDD sky130_fd_pr__pfet_01v8_lvt w=540   l=1.5  ad=156.6   as=156.6   pd=1080.58 ps=1080.58 $ 72 uA at the density of XM5

* ---------------------------------------------------------------------------
* NMOS cascode mirror
* ---------------------------------------------------------------------------
XM9   MIRA   NBCN   LOWA   VSS sky130_fd_pr__nfet_01v8  w=32    l=0.5  ad=9.28    as=9.28    pd=64.58   ps=64.58  
XM10  VOUT   NBCN   LOWB   VSS sky130_fd_pr__nfet_01v8  w=32    l=0.5  ad=9.28    as=9.28    pd=64.58   ps=64.58  
XM7   LOWA   MIRA   VSS    VSS sky130_fd_pr__nfet_01v8  w=64    l=1    ad=18.56   as=18.56   pd=128.58  ps=128.58  $ 8 x XMB0, 40 uA
XM8   LOWB   MIRA   VSS    VSS sky130_fd_pr__nfet_01v8  w=64    l=1    ad=18.56   as=18.56   pd=128.58  ps=128.58 

.ends ref_buffer
