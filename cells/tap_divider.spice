* ----------------------------------------------------------------------------
* tap_divider.spice  Unit res_high_po divider for VREF/2 to VREF/32
* ----------------------------------------------------------------------------

.subckt tap_divider VREF VSS VREF2 VREF4 VREF8 VREF16 VREF32

* 32 equal units of about 1.18 kohm draw about 32 uA at 1.2 V and leave
* 9.4 kohm at VREF2.
* The taps carry no decoupling, because this low resistance holds them. A
* discharged 0.5 pF DAC capacitor on VREF2 recovers with a time constant of
* about 5 ns. A MIM capacitor on the tap would share charge with that load and
* then recover through the same 9.4 kohm, and 5 pF on VREF2 leaves it about
* 15 mV low after 70 ns.
XR1    VREF   VREF2  VSS  tap_string16
XR2    VREF2  VREF4  VSS  tap_string8
XR3    VREF4  VREF8  VSS  tap_string4
XR4    VREF8  VREF16 VSS  tap_string2
XR5    VREF16 VREF32 VSS  tap_string1
XR6    VREF32 VSS    VSS  tap_string1

.ends tap_divider

* ============================================================================
* Unit strings
* ============================================================================
* A unit is 5.73 x 19.5 um, so its W L of 111.7 um^2 sets the tap matching.
.subckt tap_string1 TOP BOTTOM VSS
XR     TOP    BOTTOM VSS  sky130_fd_pr__res_high_po_5p73 l=19.5
.ends tap_string1

.subckt tap_string2 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  tap_string1
XLOWER MID    BOTTOM VSS  tap_string1
.ends tap_string2

.subckt tap_string4 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  tap_string2
XLOWER MID    BOTTOM VSS  tap_string2
.ends tap_string4

.subckt tap_string8 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  tap_string4
XLOWER MID    BOTTOM VSS  tap_string4
.ends tap_string8

.subckt tap_string16 TOP BOTTOM VSS
XUPPER TOP    MID    VSS  tap_string8
XLOWER MID    BOTTOM VSS  tap_string8
.ends tap_string16
