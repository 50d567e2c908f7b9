# ==============================================================================
# patched_copy.sh   copy of flow/adder4 with a test bug applied
# ==============================================================================
# Sourced by the block tests. patched_copy PATCH NAME sets scratch to a fresh
# root under build/block_tb that holds flow/adder4 with PATCH applied and a
# link to build/lib, so that synth.ys runs there unchanged. The root is left
# behind on failure for a look at its logs.

patched_copy() {
  local patch=$1 name=$2
  [ -f "$patch" ] || fail "no patch at $patch"
  [ -d "$root/build/lib" ] || fail "no Liberty at $root/build/lib (make lib)"
  mkdir -p "$root/build/block_tb" || fail "cannot make $root/build/block_tb"
  scratch=$(mktemp -d "$root/build/block_tb/$name.XXXXXX") || fail "mktemp failed"

  mkdir -p "$scratch/flow" "$scratch/build/block"
  cp -r "$root/flow/adder4" "$scratch/flow/adder4" || fail "copy of flow/adder4 failed"
  ln -s "$root/build/lib" "$scratch/build/lib"

  patch -p1 --batch --forward -d "$scratch" < "$patch" > "$scratch/patch.log" 2>&1 || {
    cat "$scratch/patch.log" >&2
    fail "$(basename "$patch") does not apply to flow/adder4 (see $scratch)"
  }
}
