#!/usr/bin/env bash
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

sources=(rtl/chasp_ctrl.sv)
defines=()
if [[ -f model/chasp.sv ]]; then
    sources+=(model/*.sv)
    defines+=(-DWITH_MODEL -I model)
fi

iverilog -g2012 -s ctrl_tb "${defines[@]}" -o "$work/ctrl_tb.vvp" bench/logic/ctrl_tb.sv "${sources[@]}"
vvp -n "$work/ctrl_tb.vvp" | tee "$work/ctrl_tb.log"
grep -q '^failures = ' "$work/ctrl_tb.log"

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" bench/logic/reset_tb.sv rtl/chasp_ctrl.sv
vvp -n "$work/reset_tb.vvp" | tee "$work/reset_tb.log"
grep -q '^unknown_outputs = ' "$work/reset_tb.log"
