trim_cmp preamp noise
* ----------------------------------------------------------------------------
* cmp_noise.sp  Trim comparator input noise estimate
* ----------------------------------------------------------------------------
* The kit devices make no noise in a transient run, so the comparator's noise
* is estimated from a .noise run of the preamp with the latch held in reset.
* The latch noise is divided by the preamp gain and is left out.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/trim_cmp.spice

* KLU gives wrong .noise results here
.option sparse

.param vdd = 1.8
.param pad = 1.2011
.csparam vdd = {vdd}

vddc     vddc   0     {vdd}
vdda     vdda   0     {vdd}

* bias as from the core PMOS mirror
iref     pref   0     5u
xmpref   pref   pref  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpout   ibias  pref  vdda  vdda  sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enabled, unswapped, latch in reset
ven      en     0     {vdd}
vswap    swap   0     0
vstb     strobe 0     0

* VREF from the buffer and decoupling, the pad through the tester's 1 kohm
vinp     inpsrc 0     dc {pad} ac 1
rinp     inpsrc inp   100
cinp     inp    0     20p
vpad     padsrc 0     {pad}
rpad     padsrc inm   1k
cpad     inm    0     80f

xdut     vddc 0 inp inm en swap strobe out ibias  trim_cmp

.control
* working point, checked because a failed one would run the .ac on a wrong bias
op
let vap  = v(xdut.ap)
let van  = v(xdut.an)
let tail = v(xdut.tail)
print vap van tail
if (vap gt vdd - 0.15) or (vap lt 0.7) or (abs(vap - van) gt 0.05) or (tail lt 0.05)
  echo "cmp_noise.sp: error: the preamp is not biased, so no noise figure is given"
  quit
end

ac dec 20 1k 10g
let gain = abs((v(xdut.ap) - v(xdut.an))/(v(inp) - v(inm)))
meas ac gain_dc find gain at=1k
meas ac f3db when gain=gain_dc/sqrt(2)
set gain_dc = $&gain_dc
set f3db = $&f3db

* Noise below 1 kHz changes little over a whole search (two passes of six
* trials at 100 kHz), so it acts as offset and the swap removes it.
noise v(xdut.ap, xdut.an) vinp dec 20 1k 10g 1
setplot noise2

* ngspice gives the integrated noise in V rms, not V^2
let cmp_noise_uv = onoise_total/$gain_dc*1e6
let preamp_gain_db = 20*log10($gain_dc)
let preamp_f3db_mhz = $f3db/1e6
print cmp_noise_uv preamp_gain_db preamp_f3db_mhz
.endc

.end
