* ----------------------------------------------------------------------------
* normal_mode.inc  Macro in normal mode with a fixed code
* ----------------------------------------------------------------------------
* In normal mode the trim logic passes FUSE straight to the core, so these
* benches drive the code pins through kit buffers from fixed levels. Icarus
* co-simulation runs once a process and does not settle in an operating
* point, which rules it out for .op, .ac and .dc benches.

.param code=32
.param bit0={vdd*(floor(code/1)  - 2*floor(code/2))}
.param bit1={vdd*(floor(code/2)  - 2*floor(code/4))}
.param bit2={vdd*(floor(code/4)  - 2*floor(code/8))}
.param bit3={vdd*(floor(code/8)  - 2*floor(code/16))}
.param bit4={vdd*(floor(code/16) - 2*floor(code/32))}
.param bit5={vdd*(floor(code/32) - 2*floor(code/64))}
.param half=0

* Code and control drivers
vfuse0 fuse0 0 {bit0}
vfuse1 fuse1 0 {bit1}
vfuse2 fuse2 0 {bit2}
vfuse3 fuse3 0 {bit3}
vfuse4 fuse4 0 {bit4}
vfuse5 fuse5 0 {bit5}
xdrive0 fuse0  0 0 vdd vdd code0  sky130_fd_sc_hd__buf_2
xdrive1 fuse1  0 0 vdd vdd code1  sky130_fd_sc_hd__buf_2
xdrive2 fuse2  0 0 vdd vdd code2  sky130_fd_sc_hd__buf_2
xdrive3 fuse3  0 0 vdd vdd code3  sky130_fd_sc_hd__buf_2
xdrive4 fuse4  0 0 vdd vdd code4  sky130_fd_sc_hd__buf_2
xdrive5 fuse5  0 0 vdd vdd code5  sky130_fd_sc_hd__buf_2
vfuseh fuseh 0 {vdd*half}
xdriveh fuseh  0 0 vdd vdd half   sky130_fd_sc_hd__buf_2
xdriveen   0   0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xdriveswap 0   0 0 vdd vdd swap   sky130_fd_sc_hd__buf_2
xdriveclk  0   0 0 vdd vdd clk    sky130_fd_sc_hd__buf_2

* Curvature code
.include curv.inc

* Idle trim pad, left to its ESD leakage
rpad pad_trim 0 10meg

* Macro
xmacro vdd 0 vref vref2 vref4 vref8 vref16 vref32 pad_trim clk cmp_en swap
+ code0 code1 code2 code3 code4 code5 half curv0 curv1 cmp_out restap
