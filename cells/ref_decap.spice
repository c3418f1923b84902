* ----------------------------------------------------------------------------
* ref_decap.spice  MIM decoupling on VREF and VBG
* ----------------------------------------------------------------------------

.subckt ref_decap VREF VBG VSS

* Units of 22.21 um square give 1.00 pF each, at 2 fF/um^2 over
* (W + 0.15) (L + 0.15).

* VREF, 20 x 1 pF
XCVREF1   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF2   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF3   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF4   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF5   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF6   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF7   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF8   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF9   VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF10  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF11  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF12  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF13  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF14  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF15  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF16  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF17  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF18  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF19  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVREF20  VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* VBG, 3 x 1 pF
* 3 pF holds the coupling of the buffer's gate capacitance to about 3 %. With
* 4 pF and the trim's 3.1 mV LSB, the first trial's 100 mV step left VREF
* 0.33 mV short of its settled value at the slow corner's first decision,
* against 0.23 mV; 3 pF reads 0.09 mV, and the load recovery stays 54.8 ns.
XCVBG1    VBG  VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVBG2    VBG  VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCVBG3    VBG  VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends ref_decap
