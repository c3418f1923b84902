* Three mirror units on C3 (one with drain and source swapped), a cascode and
* a bias output, with a resistor and a second cell that must be passed over
.subckt other VDD C3
X7 C3 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends other
.subckt bg_core VDD VSS PG IBUF
X12 c3 PG s12 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20
X7 s7 PG c3 VDD sky130_fd_pr__pfet_01v8_lvt
+ w=40 l=20
X3 VBG pc3 c3 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1
X5 IBUF PG s5 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=6
X9 c3 PG VSS sky130_fd_pr__res_high_po_1p41 l=30
.ends bg_core
