#!/usr/bin/env bash
# ==============================================================================
# run_tb.sh         adder4 bench on one gate netlist
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
bench=$root/tests/block/adder4_tb.v
models=${MODELS:-$root/build/verilog}   # MODELS overrides
pass_line="adder4_tb: 512 vectors passed"

fail() {
  echo "run_tb: $*" >&2
  exit 1
}

# ---- inputs -------------------------------------------------------------------

[ $# -ge 1 ] && [ $# -le 2 ] || fail "usage: run_tb.sh NETLIST [OUTDIR]"
netlist=$1
[ -f "$netlist" ] || fail "no netlist at $netlist"
[ -f "$bench" ] || fail "no bench at $bench"
[ -d "$models" ] || fail "no cell models at $models (make verilog)"
shopt -s nullglob
model_files=("$models"/*.v)
shopt -u nullglob
[ ${#model_files[@]} -gt 0 ] || fail "no .v files in $models (make verilog)"

name=$(basename "$netlist" .v)
out=${2:-$root/build/block_tb/$name}      # second argument overrides
mkdir -p "$out" || fail "cannot make $out"

# ---- compile ------------------------------------------------------------------
# The bench goes first so that its timescale also covers the netlist, which
# has none of its own.

if ! iverilog -g2012 -gspecify -s adder4_tb -o "$out/adder4_tb.vvp" \
    "$bench" "$netlist" "${model_files[@]}" > "$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  fail "compile of $netlist failed"
fi

# ---- simulate -----------------------------------------------------------------

start=$(date +%s%N)
vvp -n "$out/adder4_tb.vvp" > "$out/sim.log" 2>&1
status=$?
ms=$(( ($(date +%s%N) - start) / 1000000 ))
cat "$out/sim.log"

[ "$status" -eq 0 ] || fail "$name: vvp exited with $status after $ms ms"
grep -qxF "$pass_line" "$out/sim.log" || fail "$name: no pass line from the bench"
echo "run_tb: $name passed in $ms ms"
