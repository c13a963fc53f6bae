#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh    reset test and self-checking bench of pll_ctrl
# ------------------------------------------------------------------------------
# Prints reset_unknowns and failures. A figure that was printed is the verdict
# of its run; a missing tool, a failed build, a crash or a missing figure ends
# the script with a non-zero status instead.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

fail() { echo "logic.sh: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
for file in rtl/pll_ctrl.sv tb/pll_ctrl_reset_tb.sv; do
  [[ -f $file ]] || fail "$file is missing"
done

# Run one program, keep its output in LOG, and print the line of FIGURE.
# A non-zero status passes only with a non-zero figure, the program's own
# report of failed checks.
figure_of() {
  local figure=$1 log=$2 status value
  shift 2
  status=0
  "$@" > "$log" 2>&1 || status=$?
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
  [[ -n $value ]] || { cat "$log" >&2; fail "$(basename "$1") printed no $figure (status $status)"; }
  if (( status != 0 && value == 0 )); then
    cat "$log" >&2
    fail "$(basename "$1") ended with status $status"
  fi
  grep -E '^(unknown|calibrated|case|miss|cpu_)' "$log" || true
  echo "$figure = $value"
}

# ==============================================================================
# Icarus reset test
# ==============================================================================

iverilog -g2012 -Wall -o "$work/reset_tb.vvp" tb/pll_ctrl_reset_tb.sv rtl/pll_ctrl.sv \
  > "$work/reset_build.log" 2>&1 || { cat "$work/reset_build.log" >&2; fail "iverilog failed"; }
figure_of reset_unknowns "$work/reset.log" vvp -n "$work/reset_tb.vvp"

# ==============================================================================
# Logic bench around the loop model
# ==============================================================================

bench=$root/build/bin/logic_bench
[[ -x $bench ]] || fail "build/bin/logic_bench is missing (make build)"
figure_of failures "$work/bench.log" "$bench" --cases "$root/tests/cases"
