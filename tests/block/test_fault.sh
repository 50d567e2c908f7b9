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

# ---- scratch root -------------------------------------------------------------
# The copy keeps the flow's relative paths, so synth.ys runs there unchanged.
# It is left behind on failure for a look at its logs.

[ -f "$fault" ] || fail "no patch at $fault"
[ -d "$root/build/lib" ] || fail "no Liberty at $root/build/lib (make lib)"
mkdir -p "$root/build/block_tb" || fail "cannot make $root/build/block_tb"
scratch=$(mktemp -d "$root/build/block_tb/fault.XXXXXX") || fail "mktemp failed"

mkdir -p "$scratch/flow" "$scratch/build/block"
cp -r "$root/flow/adder4" "$scratch/flow/adder4" || fail "copy of flow/adder4 failed"
ln -s "$root/build/lib" "$scratch/build/lib"

# ---- faulty netlist -----------------------------------------------------------

patch -p1 --batch --forward -d "$scratch" < "$fault" > "$scratch/patch.log" 2>&1 || {
  cat "$scratch/patch.log" >&2
  fail "$(basename "$fault") does not apply to flow/adder4 (see $scratch)"
}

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
