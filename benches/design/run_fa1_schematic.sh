#!/usr/bin/env bash
# ==============================================================================
# run_fa1_schematic.sh   design run of the fa_1 schematic
# ==============================================================================
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/benches/design/fa1_schematic.sp
run=$root/build/design/fa1_schematic
models=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
status=0

run_corner() {
  local corner=$1 supply=$2 temp=$3
  local folder=$run/$corner
  mkdir -p "$folder"

  # The kit's g5v0d10v5 devices are subcircuits, which ngspice refuses on an
  # M line, so the copy calls every device as an X instance instead.
  sed -E 's/^([Mm])/X\1/' "$root/cells/fa_1.cdl" > "$folder/fa_1.cdl"

  printf '.lib "%s" %s\n.param supply = %s\n.temp %s\n' \
    "$models" "$corner" "$supply" "$temp" > "$folder/corner.sp"

  echo "corner $corner, $supply V, $temp C"
  (cd "$folder" && ngspice -b "$deck" > ngspice.log 2>&1) || status=1
  grep -E '^(vector|[0-9] |worst|CIN to COUT|FAIL|fa_1 schematic)' "$folder/ngspice.log" || status=1
  grep -q '^fa_1 schematic PASS' "$folder/ngspice.log" || status=1
  echo
}

# corners     name  supply  temp
run_corner    tt    3.3     25
run_corner    ss    3.0     100

exit $status
