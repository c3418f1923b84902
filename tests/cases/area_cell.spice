* Two units of a leaf under a top cell, beside kit devices of every kind
.subckt leaf A B VSS
XR     A      B      VSS  sky130_fd_pr__res_high_po_1p41 l=10
XM     A      B      VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=3
+      ad=0.58 as=0.58
.ends leaf

.subckt top A B VSS
XU1    A      B      VSS  leaf
XU2    A      B      VSS  leaf
XQ     VSS    VSS    A    sky130_fd_pr__pnp_05v5_W3p40L3p40
XC     A      B           sky130_fd_pr__cap_mim_m3_1 w=10 l=5   $ comment
* XOFF A B VSS sky130_fd_pr__res_high_po_1p41 l=1000
.ends top
