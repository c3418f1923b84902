opamp_block: core op-amp gain and input offset
* ----------------------------------------------------------------------------
* opamp_block.sp  Core op-amp DC gain and input offset
* ----------------------------------------------------------------------------
* The input is swept about the common mode of 27 C. The offset is the input
* difference that puts the output at about the mirror-gate level it holds in
* the core, and the gain is the slope there.

.param vdd=1.8
.param common=0.7
.param gate={vdd-0.9}
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bg_opamp.spice

VSUP   VDD    0      {vdd}
VINM   INM    0      {common}
.csparam common={common}
.csparam gate={gate}
VINP   INP    0      {common}
IBIAS  VDD    NBIAS  3u   $ as the degenerated core mirror gives
XAMP   VDD 0 INP INM OUT NBIAS bg_opamp
CGATE  OUT    0      20p  $ mirror gates

.control
save out
let low = common - 0.01
let high = common + 0.01
dc VINP $&low $&high 10u
let slope = deriv(v(out))
meas dc crossing when v(out)=$&gate
meas dc gain find slope at=crossing
let opamp_offset_mv = (crossing - common) * 1e3
let opamp_gain_db = db(gain)
echo "opamp_offset_mv = $&opamp_offset_mv"
echo "opamp_gain_db = $&opamp_gain_db"
.endc

.end
