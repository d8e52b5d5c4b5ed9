#!/usr/bin/env bash
# sram_seq through the kit's stock OpenROAD flow, then timed at each corner alone
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "usage: seq_flow.sh WORK_FOLDER (or SIGNOFF_DIR set)" >&2
    exit 2
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "seq_flow: missing tool $tool" >&2; exit 1; }
done
for folder in "${FLOW_HOME:-}" "${PDK_ROOT:-}"; do
    [ -n "$folder" ] && [ -d "$folder" ] || { echo "seq_flow: FLOW_HOME or PDK_ROOT missing" >&2; exit 1; }
done

# a variable of flow/config.mk, so the corners are named once
config_value() {
    make -s --no-print-directory -f "$root/flow/config.mk" -f - value <<<"value: ; @echo \$($1)"
}

# the stock flow
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
export TMPDIR=/tmp
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        NUM_CORES="${NUM_CORES:-4}" finish >"$work/orfs.log" 2>&1; then
    tail -40 "$work/orfs.log" >&2
    echo "seq_flow: the flow failed, log in $work/orfs.log" >&2
    exit 1
fi
echo "seq_flow: flow took $(( $(date +%s) - start )) s with NUM_CORES=${NUM_CORES:-4}"

# each corner alone: slow with maximum wiring RC, fast with minimum
results=$orfs/results/sky130hd/sram_seq/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for corner in slow:max fast:min; do
    name=${corner%%:*}
    lib=$(config_value "$(echo "$name" | tr a-z A-Z)_LIB_FILES")
    TIMING_LIB=$lib TIMING_RCX=$rules.${corner##*:}.calibre TIMING_ODB=$results/6_final.odb \
        TIMING_SDC=$root/flow/constraint.sdc TIMING_SPEF=$work/$name.spef \
        openroad -no_init -exit "$root/flow/timing.tcl" >"$work/timing_$name.rpt" 2>&1 || {
        tail -20 "$work/timing_$name.rpt" >&2
        echo "seq_flow: timing at $name failed" >&2
        exit 1
    }
done

python3 "$root/flow/figures.py" "$work/timing_slow.rpt" "$work/timing_fast.rpt"
