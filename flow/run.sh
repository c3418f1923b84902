#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Stock ORFS flow of trim_search and its corner timing
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root="$(pwd)"
out="$root/build/flow"
work="$out/orfs"
results="$work/results/sky130hd/trim_search/base"
logs="$work/logs/sky130hd/trim_search/base"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

orfs() {
    (cd "$work" && make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@")
}

# ---- Clean start ----
# The gate-level netlist is kept until the new one replaces it, because the
# logic benches may read it while this flow runs beside them.
rm -rf "$work"
rm -f "$out"/route.json "$out"/final.json "$out"/sta_*.txt "$out"/sta_*.log "$out"/elapsed.txt
mkdir -p "$work"

# ---- Stock flow, synthesis to final report ----
start=$(date +%s)
orfs finish > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log"; echo "run.sh: the flow failed" >&2; exit 1; }
echo "flow_seconds = $(( $(date +%s) - start ))" > "$out/elapsed.txt"

# ---- Timing with one corner loaded, 5 % derate ----
for corner in slow fast; do
    name="${corner^^}_LIB_FILES"
    lib=$(orfs -s "print-$name" | sed -n "s/^$name: *//p")
    [ -f "$lib" ] || { echo "run.sh: no Liberty for the $corner corner" >&2; exit 1; }
    LIB="$lib" RESULTS="$results" REPORT="$out/sta_$corner.txt" \
        sta -no_init -no_splash -exit flow/corner_sta.tcl > "$out/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$out/sta_$corner.log"; echo "run.sh: STA failed at the $corner corner" >&2; exit 1; }
done

# ---- Hand-off files ----
cp "$logs/5_2_route.json" "$out/route.json"
cp "$logs/6_report.json" "$out/final.json"
cp "$results/6_final.v" "$out/trim_search_final.v.new"
mv -f "$out/trim_search_final.v.new" "$out/trim_search_final.v"
