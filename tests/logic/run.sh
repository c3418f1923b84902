#!/bin/bash
# ----------------------------------------------------------------------------
# run.sh  Icarus runs of the trim search, RTL and gate level
# ----------------------------------------------------------------------------
# usage: tests/logic/run.sh logic|reset [--netlist FILE] [--parameters FILE]
#
# Each bench runs on rtl/trim_search.sv and then on the gate-level netlist,
# and prints its figures once for each. A missing netlist is an error.

set -u

bench=${1:-}
shift || true
netlist=build/flow/trim_search_final.v
parameters=
while [ $# -gt 0 ]; do
    case $1 in
        --netlist)    netlist=${2:?--netlist needs a file}; shift 2 ;;
        --parameters) parameters=${2:?--parameters needs a file}; shift 2 ;;
        *) echo "run.sh: unknown option $1" >&2; exit 2 ;;
    esac
done

case $bench in
    logic) testbench=tests/logic/tb_trim.sv;  model=rtl/restap_model.sv; figures='^(checks|failures) = ' ;;
    reset) testbench=tests/logic/tb_reset.sv; model=;                    figures='^unknown_outputs = ' ;;
    *) echo "usage: tests/logic/run.sh logic|reset [--netlist FILE] [--parameters FILE]" >&2; exit 2 ;;
esac

work=${SIGNOFF_DIR:-build/logic}/$bench
mkdir -p "$work"
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
plusargs=
[ -n "$parameters" ] && plusargs=+parameters=$parameters

# ---- one compile and run ----
run() {
    local view=$1; shift
    local image=$work/$view.vvp log=$work/$view.log
    echo "---- $bench, $view ----"
    if ! iverilog -g2012 -o "$image" "$@" > "$work/$view.compile.log" 2>&1; then
        cat "$work/$view.compile.log"
        echo "run.sh: $view does not compile" >&2
        exit 1
    fi
    timeout 600 vvp -n "$image" $plusargs > "$log" 2>&1
    local status=$?
    cat "$log"
    if [ $status -ne 0 ]; then
        echo "run.sh: $view simulation ended with status $status" >&2
        exit 1
    fi
    if ! grep -Eq "$figures" "$log"; then
        echo "run.sh: $view printed no figures" >&2
        exit 1
    fi
}

# ---- RTL ----
for file in $testbench $model rtl/trim_search.sv ${parameters:-}; do
    [ -f "$file" ] || { echo "run.sh: $file is missing" >&2; exit 1; }
done
run rtl $testbench $model rtl/trim_search.sv

# ---- gate level ----
if [ ! -f "$netlist" ]; then
    echo "run.sh: gate-level netlist $netlist is missing; the flow writes it" >&2
    exit 1
fi
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || { echo "run.sh: cell models $file are missing" >&2; exit 1; }
done
run gate -DFUNCTIONAL -DUNIT_DELAY=#1 $testbench $model "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist"
