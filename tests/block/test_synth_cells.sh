#!/usr/bin/env bash
# ==============================================================================
# test_synth_cells.sh   synthesis refuses a netlist without aoi21_1
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fault=$root/tests/faults/adder4_overflow_one_piece.patch

fail() {
  echo "test_synth_cells: $*" >&2
  exit 1
}

# ---- scratch root -------------------------------------------------------------

[ -f "$fault" ] || fail "no patch at $fault"
[ -d "$root/build/lib" ] || fail "no Liberty at $root/build/lib (make lib)"
mkdir -p "$root/build/block_tb" || fail "cannot make $root/build/block_tb"
scratch=$(mktemp -d "$root/build/block_tb/cells.XXXXXX") || fail "mktemp failed"

mkdir -p "$scratch/flow" "$scratch/build/block"
cp -r "$root/flow/adder4" "$scratch/flow/adder4" || fail "copy of flow/adder4 failed"
ln -s "$root/build/lib" "$scratch/build/lib"

patch -p1 --batch --forward -d "$scratch" < "$fault" > "$scratch/patch.log" 2>&1 || {
  cat "$scratch/patch.log" >&2
  fail "$(basename "$fault") does not apply to flow/adder4 (see $scratch)"
}

# ---- synthesis must stop --------------------------------------------------------

(cd "$scratch" && TMPDIR=/tmp yosys -q -s flow/adder4/synth.ys) > "$scratch/synth.log" 2>&1 &&
  fail "synthesis passed a netlist built from the one-piece overflow flag (see $scratch)"
grep -q "t:aoi21_1" "$scratch/synth.log" || {
  tail -n 20 "$scratch/synth.log" >&2
  fail "synthesis failed, but not on the aoi21_1 check (see $scratch)"
}

echo "test_synth_cells: a netlist without aoi21_1 is refused"
rm -rf "$scratch"
