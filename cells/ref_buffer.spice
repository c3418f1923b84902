* ----------------------------------------------------------------------------
* ref_buffer.spice  Folded-cascode unity-gain reference buffer
* ----------------------------------------------------------------------------
* Junction areas are W x 0.29 um per side with 2 (W + 0.29) um of perimeter.

.subckt ref_buffer VDD VSS VIN VOUT IBIAS

* ---------------------------------------------------------------------------
* Bias from the core current
* ---------------------------------------------------------------------------
* Every NMOS mirror device has L = 1 um and W of 8 um or more, so all sit in one model bin.
XMB0  IBIAS  IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ diode, 5 uA
XMB1  NBP    IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=16    l=1    ad=4.64    as=4.64    pd=32.58   ps=32.58   $ 10 uA into the PMOS bias stack
XMB2  NBCP   IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=8     l=1    ad=2.32    as=2.32    pd=16.58   ps=16.58   $ 5 uA into the cascode diode

* PMOS source bias, a replica of the output stack so that the copies see its drain voltage
XMPB1 NBPS   NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=14    l=0.5  ad=4.06    as=4.06    pd=28.58   ps=28.58   $ 1/14 of XM3
XMPB2 NBP    NBCP   NBPS   VDD sky130_fd_pr__pfet_01v8_lvt w=10    l=0.5  ad=2.9     as=2.9     pd=20.58   ps=20.58   $ 1/4 of XM5

* PMOS cascode gate, about 0.24 V below a cascode VSG from VDD
* The cascodes are lvt because a standard pfet needs 1.4 V of VSG at ss and -40 C,
* which leaves their gates no room above VSS at 1.62 V.
XMPC  NBCP   NBCP   VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=1.5   l=1    ad=0.435   as=0.435   pd=3.58    ps=3.58    $ sets VSD of XM3 near 0.24 V

* NMOS cascode gate
XMPB3 NBCN   NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=4     l=0.5  ad=1.16    as=1.16    pd=8.58    ps=8.58    $ 5 uA
XMNC  NBCN   NBCN   VSS    VSS sky130_fd_pr__nfet_01v8  w=1     l=6    ad=0.29    as=0.29    pd=2.58    ps=2.58    $ one VGS plus about 0.3 V

* ---------------------------------------------------------------------------
* Input pair and tail
* ---------------------------------------------------------------------------
* XM2 takes VOUT, which closes the unity-gain loop inside the cell.
XMT   TAIL   IBIAS  VSS    VSS sky130_fd_pr__nfet_01v8  w=320   l=1    ad=92.8    as=92.8    pd=640.58  ps=640.58  $ 40 x XMB0, 200 uA
XM1   FOLDA  VIN    TAIL   VSS sky130_fd_pr__nfet_01v8  w=40    l=0.3  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ gm 1.2 mS or more at 100 uA
XM2   FOLDB  VOUT   TAIL   VSS sky130_fd_pr__nfet_01v8  w=40    l=0.3  ad=11.6    as=11.6    pd=80.58   ps=80.58  

* ---------------------------------------------------------------------------
* PMOS sources and cascodes
* ---------------------------------------------------------------------------
XM3   FOLDA  NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=196   l=0.5  ad=56.84   as=56.84   pd=392.58  ps=392.58  $ 140 uA at 0.11 V of VDSAT
XM4   FOLDB  NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=196   l=0.5  ad=56.84   as=56.84   pd=392.58  ps=392.58

* The tap divider draws about 32 uA from VOUT, which would take I/gm = 16 mV of input
* offset. XM4L supplies that current instead. The core current is VBG/Rout and the
* divider current VREF/Rdiv, both of res_high_po, so the two track in process and
* temperature and the rest is trimmed out.
XM4L  FOLDB  NBP    VDD    VDD sky130_fd_pr__pfet_01v8  w=44.5  l=0.5  ad=12.905  as=12.905  pd=89.58   ps=89.58   $ divider current, 32 uA

XM5   MIRA   NBCP   FOLDA  VDD sky130_fd_pr__pfet_01v8_lvt w=40    l=0.5  ad=11.6    as=11.6    pd=80.58   ps=80.58   $ 40 uA
XM6   VOUT   NBCP   FOLDB  VDD sky130_fd_pr__pfet_01v8_lvt w=72    l=0.5  ad=20.88   as=20.88   pd=144.58  ps=144.58  $ 72 uA at the density of XM5

* ---------------------------------------------------------------------------
* NMOS cascode mirror
* ---------------------------------------------------------------------------
XM9   MIRA   NBCN   LOWA   VSS sky130_fd_pr__nfet_01v8  w=32    l=0.5  ad=9.28    as=9.28    pd=64.58   ps=64.58  
XM10  VOUT   NBCN   LOWB   VSS sky130_fd_pr__nfet_01v8  w=32    l=0.5  ad=9.28    as=9.28    pd=64.58   ps=64.58  
XM7   LOWA   MIRA   VSS    VSS sky130_fd_pr__nfet_01v8  w=64    l=1    ad=18.56   as=18.56   pd=128.58  ps=128.58  $ 8 x XMB0, 40 uA
XM8   LOWB   MIRA   VSS    VSS sky130_fd_pr__nfet_01v8  w=64    l=1    ad=18.56   as=18.56   pd=128.58  ps=128.58 

.ends ref_buffer
