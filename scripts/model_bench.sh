#!/usr/bin/env bash
# ==============================================================================
# model_bench.sh    width, rlimit and wall time of every cell source
# ==============================================================================
# A benchmark: it prints and gates nothing. Arguments are .cell files.
set -u
avid=${AVID:-build/cmake/avid}
out=build/bench
mkdir -p "$out"

printf '%-18s %6s %6s %12s %12s %9s\n' cell bound sites rlimit wire_rlimit ms
for cell in "$@"; do
  name=$(sed -n 's/^name *= *"\(.*\)"/\1/p' "$cell")
  start=$(date +%s%N)
  "$avid" cell "$cell" --out "$out" > "$out/$name.out" 2>&1
  status=$?
  ms=$(( ($(date +%s%N) - start) / 1000000 ))
  report="$out/$name.report"
  field() { sed -n "s/^$1 *//p" "$report" 2>/dev/null | head -n 1; }
  sites=$(field found_sites)
  [ "$status" -eq 0 ] || sites="failed"
  printf '%-18s %6s %6s %12s %12s %9s\n' "$name" "$(field bound_sites)" "${sites:--}" \
    "$(field rlimit_used)" "$(field wire_rlimit | cut -d' ' -f1)" "$ms"
done
exit 0
