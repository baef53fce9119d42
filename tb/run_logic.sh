#!/usr/bin/env bash
# The logic bench: builds tb/logic_tb.sv with the real-number model (model/) and the logic (rtl/) in Verilator,
# into $SIGNOFF_DIR/logic_build (a temporary folder when run by hand; never into the tree), and runs its cases
# (start, locked, drift, slew, sat on the typical parameter set tests/cases/model_typical.params; hop on the same set
# with a narrow comparator window, tests/cases/model_hop.params), each its own simulation, two at a time.
# Prints each case's checks, then the sums: failures = N and checks = N. A build or a case that fails to run,
# or a case that prints no count, exits non-zero and prints no figure. With --build-only it stops after the build.
set -euo pipefail
cd "$(dirname "$0")/.."
work="${SIGNOFF_DIR:-$(mktemp -d)}/logic_build"
rm -rf "$work"
mkdir -p "$work"

# the model's files: its parameter package and the packages that others use first, its own bench left out
model=(model/pll_params.sv model/pll_lpf.sv model/pll_vco_div.sv)
for f in model/pll_*.sv; do
  case "$f" in model/pll_params.sv|model/pll_lpf.sv|model/pll_vco_div.sv|model/pll_bench.sv) ;; *) model+=("$f");; esac
done

if ! verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module logic_tb -Mdir "$work/obj" \
     "${model[@]}" rtl/pll_regs.sv rtl/pll_ctrl.sv tb/logic_tb.sv -o logic_tb >"$work/build.log" 2>&1; then
  tail -n 30 "$work/build.log" >&2
  echo "error: the logic bench did not build" >&2
  exit 1
fi

[ "${1:-}" = "--build-only" ] && exit 0

# the cases, each its own simulation, two at a time (the longest first)
runs="drift:tests/cases/model_typical.params slew:tests/cases/model_typical.params sat:tests/cases/model_typical.params \
locked:tests/cases/model_typical.params start:tests/cases/model_typical.params hop:tests/cases/model_hop.params"
run_case() {
  local name=${1%%:*} params=${1#*:}
  if "$work/obj/logic_tb" +params="$params" +case="$name" >"$work/$name.log" 2>&1; then
    echo 0 >"$work/$name.rc"
  else
    echo 1 >"$work/$name.rc"
  fi
}
export -f run_case
export work
printf '%s\n' $runs | xargs -P 2 -I{} bash -c 'run_case "$1"' _ {}

fails=0
checks=0
for run in $runs; do
  name=${run%%:*}
  params=${run#*:}
  log="$work/$name.log"
  if [ "$(cat "$work/$name.rc" 2>/dev/null)" != 0 ]; then
    cat "$log" >&2
    echo "error: logic bench case '$name' stopped" >&2
    exit 1
  fi
  sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" >"$work/$name.failures"
  sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log" >"$work/$name.checks"
  if [ "$(wc -l <"$work/$name.failures")" -ne 1 ] || [ "$(wc -l <"$work/$name.checks")" -ne 1 ]; then
    cat "$log" >&2
    echo "error: logic bench case '$name' printed no single count of failures and checks" >&2
    exit 1
  fi
  echo "== case $name ($params)"
  grep -E '^(pass|FAIL|logic bench)' "$log" || true
  fails=$((fails + $(cat "$work/$name.failures")))
  checks=$((checks + $(cat "$work/$name.checks")))
done
echo "failures = $fails"
echo "checks = $checks"
