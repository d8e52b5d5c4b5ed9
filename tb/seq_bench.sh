#!/usr/bin/env bash
# Sequencer reset test on the RTL and the routed gates, then its bench around the model
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_bench}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "seq_bench: missing tool $tool" >&2; exit 1; }
done
kit_verilog=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=$root/build/seq/sram_seq_gates.v
if [ ! -f "$gates" ]; then
    echo "seq_bench: $gates is missing (make seq-cells writes it)" >&2
    exit 1
fi

# reset test: the kit's functional cell models, with 1 ps on each register against races
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.001 -o "$work/reset.vvp" \
    "$root/tb/sram_seq_reset_tb.sv" "$root/rtl/sram_seq.sv" "$gates" \
    "$kit_verilog/primitives.v" "$kit_verilog/sky130_fd_sc_hd.v"
vvp -n "$work/reset.vvp"

# bench around the model
iverilog -g2012 -o "$work/bench.vvp" \
    "$root/tb/sram_seq_tb.sv" "$root/rtl/sram32x8_model.sv" "$root/rtl/sram_seq.sv"
vvp -n "$work/bench.vvp"
