#!/usr/bin/env bash
# ==============================================================================
# test_fault.sh     adder4 bench against the overflow test bug
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fault=$root/tests/faults/adder4_overflow.patch

fail() {
  echo "test_fault: $*" >&2
  exit 1
}

# ---- faulty netlist -----------------------------------------------------------

source "$root/tests/block/patched_copy.sh"
patched_copy "$fault" fault

start=$(date +%s%N)
(cd "$scratch" && TMPDIR=/tmp yosys -q -s flow/adder4/synth.ys) > "$scratch/synth.log" 2>&1 || {
  tail -n 20 "$scratch/synth.log" >&2
  fail "synthesis of the patched adder4 failed (see $scratch)"
}
synth_ms=$(( ($(date +%s%N) - start) / 1000000 ))

# ---- bench must catch it ------------------------------------------------------

start=$(date +%s%N)
bash "$root/tests/block/run_tb.sh" "$scratch/build/block/adder4_synth.v" "$scratch/tb" \
  > "$scratch/tb.log" 2>&1
status=$?
tb_ms=$(( ($(date +%s%N) - start) / 1000000 ))

[ "$status" -ne 0 ] || fail "bench passed the patched adder4 (see $scratch)"
grep -q "adder4_tb: mismatch" "$scratch/tb.log" || {
  cat "$scratch/tb.log" >&2
  fail "bench failed without reporting a mismatch (see $scratch)"
}

grep "^adder4_tb:" "$scratch/tb.log"
echo "test_fault: overflow fault caught (synthesis $synth_ms ms, bench $tb_ms ms)"
rm -rf "$scratch"
