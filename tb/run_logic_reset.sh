#!/usr/bin/env bash
# The logic's reset test: compiles tb/logic_reset_tb.sv with the logic in Icarus (-g2012) into $SIGNOFF_DIR (a
# temporary folder when run by hand) and runs it; it prints unknown_outputs = N. A compile or run that fails
# exits non-zero.
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-$(mktemp -d)}/logic_reset_build"
mkdir -p "$work"
iverilog -g2012 -o "$work/logic_reset_tb.vvp" tb/logic_reset_tb.sv rtl/pll_regs.sv rtl/pll_ctrl.sv
vvp -n "$work/logic_reset_tb.vvp" | tee "$work/run.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$work/run.log" || { echo "error: the reset test printed no count" >&2; exit 1; }
