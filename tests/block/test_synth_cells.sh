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

source "$root/tests/block/patched_copy.sh"
patched_copy "$fault" cells

# ---- synthesis must stop --------------------------------------------------------

(cd "$scratch" && TMPDIR=/tmp yosys -q -s flow/adder4/synth.ys) > "$scratch/synth.log" 2>&1 &&
  fail "synthesis passed a netlist built from the one-piece overflow flag (see $scratch)"
grep -q "t:aoi21_1" "$scratch/synth.log" || {
  tail -n 20 "$scratch/synth.log" >&2
  fail "synthesis failed, but not on the aoi21_1 check (see $scratch)"
}

echo "test_synth_cells: a netlist without aoi21_1 is refused"
rm -rf "$scratch"
