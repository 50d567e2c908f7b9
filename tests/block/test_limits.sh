#!/usr/bin/env bash
# ==============================================================================
# test_limits.sh    limit stop and inputs of the block's timing.tcl
# ==============================================================================
set -uo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
corner=tt_025C_3v30
rc=nom
liberty=$root/build/lib/avid_hv__$corner.lib
netlist=$root/build/block/adder4_routed.v
spef=$root/build/block/adder4_$rc.spef
sdc=$root/flow/adder4/adder4.sdc
timing=$root/flow/adder4/timing.tcl
probe=$root/tests/block/limits_probe.tcl
python=$root/build/venv/bin/python
stop_line="nets of the block break the Liberty's max_transition or max_capacitance at $corner"

# the output that is loaded, the input that is slowed, and the step to either side of each limit
load_port=cout
slew_port=cin
cap_step=0.0001      # pF
slew_step=0.001      # ns

count=0
failures=0

fail() {
  echo "test_limits: $*" >&2
  exit 1
}

# ---- inputs -------------------------------------------------------------------

for path in "$liberty" "$netlist" "$spef" "$sdc" "$timing" "$probe" "$python"; do
  [ -f "$path" ] || fail "no input at $path (make block)"
done
command -v sta > /dev/null || fail "sta is not on PATH"

mkdir -p "$root/build/block_tb" || fail "cannot make $root/build/block_tb"
scratch=$(mktemp -d "$root/build/block_tb/limits.XXXXXX") || fail "mktemp failed"

# ---- helpers ------------------------------------------------------------------

# A root of links to the built inputs, under the name given, with the
# committed SDC followed by the lines of standard input.
case_root() {
  local dir=$scratch/$1
  mkdir -p "$dir/build/lib" "$dir/build/block" "$dir/flow/adder4"
  ln -s "$liberty" "$dir/build/lib/"
  ln -s "$netlist" "$dir/build/block/"
  ln -s "$spef" "$dir/build/block/"
  { cat "$sdc"; cat; } > "$dir/flow/adder4/adder4.sdc"
  echo "$dir"
}

# timing.tcl as the Makefile runs it; the status is that of sta
run_timing() {
  (cd "$1" && CORNER=$corner RC=$rc sta -exit "$timing") > "$1/timing.log" 2>&1
}

run_probe() {
  (cd "$1" && CORNER=$corner RC=$rc PROBE_NETS="$load_port $slew_port" sta -exit "$probe") > "$1/probe.log" 2>&1
}

# a field of the first probe line that begins with the words given
probe_field() {
  local log=$1 field=$2
  shift 2
  awk -v key="probe $*" -v field="$field" 'index($0, key " ") == 1 { print $field; exit }' "$log"
}

# An attribute of the library with one argument, or of a cell pin with the
# cell, the pin and the attribute, through the project's own Liberty reader.
liberty_value() {
  "$python" - "$root/scripts" "$liberty" "$@" <<'PY'
import sys
scripts, path, *names = sys.argv[1:]
sys.path.insert(0, scripts)
from liberty_to_verilog import Failure, attribute, read_liberty, text
try:
    group = read_liberty(path)
    if len(names) == 3:
        cells = [cell for cell in group.get_groups("cell") if text(cell.args[0]) == names[0]]
        pins = [pin for cell in cells for pin in cell.get_groups("pin") if text(pin.args[0]) == names[1]]
        if len(pins) != 1:
            sys.exit(f"{path}: pin {names[1]} of {names[0]} found {len(pins)} times")
        group = pins[0]
    value = attribute(group, names[-1], path)
except Failure as error:
    sys.exit(str(error))
if value is not None:
    print(value)
PY
}

# awk arithmetic on decimal figures
calc() {
  awk "BEGIN { $1 }"
}

# report one case: name, then the reason for a failure or nothing
result() {
  count=$((count + 1))
  if [ -z "$2" ]; then
    echo "ok    $1"
  else
    failures=$((failures + 1))
    echo "FAIL  $1: $2"
  fi
}

# Judges one side of a limit from the run and the probe. side is past or
# within, check is max_capacitance or max_slew, and other is the check that
# must stay met. Prints the figures of the worst pin, or the failure.
judge_limit() {
  local dir=$1 side=$2 check=$3 other=$4 pins=$5 step=$6 status=$7
  local log=$dir/timing.log
  local worst value limit slack other_slack logged
  worst=$(probe_field "$dir/probe.log" 4 worst "$check")
  value=$(probe_field "$dir/probe.log" 5 worst "$check")
  limit=$(probe_field "$dir/probe.log" 6 worst "$check")
  slack=$(probe_field "$dir/probe.log" 7 worst "$check")
  other_slack=$(probe_field "$dir/probe.log" 7 worst "$other")
  [ -n "$slack" ] && [ -n "$other_slack" ] || { echo "no $check or $other figures from the probe (see $dir)"; return; }
  if [ "$side" = past ]; then
    [ "$status" -ne 0 ] || { echo "timing.tcl passed, worst $check slack $slack at $worst"; return; }
    grep -qF "$stop_line" "$log" || { echo "timing.tcl stopped without the limit message (see $log)"; return; }
  else
    [ "$status" -eq 0 ] || { echo "timing.tcl stopped with status $status (see $log)"; return; }
  fi
  [[ " $pins " == *" $worst "* ]] || { echo "worst $check pin is $worst, not one of $pins"; return; }
  calc "exit !($other_slack >= 0)" || { echo "$other is broken too, slack $other_slack"; return; }
  if [ "$side" = past ]; then
    calc "exit !($slack < 0 && $slack >= -2 * $step)" ||
      { echo "slack $slack of $worst is not within $step of the limit past it"; return; }
  else
    calc "exit !($slack >= 0 && $slack <= 2 * $step)" ||
      { echo "slack $slack of $worst is not within $step of the limit inside it"; return; }
  fi
  logged=$(sed -n "s/^$check worst slack: \([-0-9.]*\) .*/\1/p" "$log")
  [ -n "$logged" ] || { echo "no $check worst slack in the run (see $log)"; return; }
  calc "exit !($logged == $slack)" || { echo "run gives slack $logged, probe $slack"; return; }
  echo "$worst $value against $limit, slack $slack"
}

# ---- limits of the Liberty ------------------------------------------------------

slew_limit=$(liberty_value default_max_transition)

# ---- unloaded nets --------------------------------------------------------------
# The wire and pin load of the output's net, and the slew that the input's
# net adds, are read at no port load and at an input slew of the limit.

dir=$(case_root base <<EOF
set_load 0 [get_ports $load_port]
set_input_transition ${slew_limit:-0} [get_ports $slew_port]
EOF
)
run_probe "$dir"
net_cap=$(probe_field "$dir/probe.log" 4 net "$load_port")
driver=$(probe_field "$dir/probe.log" 5 net "$load_port")
driver_cell=$(probe_field "$dir/probe.log" 6 net "$load_port")
cap_limit=$(liberty_value "$driver_cell" "${driver#*/}" max_capacitance)
slew_pins=$(awk -v port="$slew_port" '$1 == "probe" && $2 == "net" { net = $3 }
  $1 == "probe" && $2 == "slew" && net == port { print $3 }' "$dir/probe.log" | tr '\n' ' ')
slew_max=$(awk -v port="$slew_port" '$1 == "probe" && $2 == "net" { net = $3 }
  $1 == "probe" && $2 == "slew" && net == port && $4 > max { max = $4 } END { if (max != "") print max }' \
  "$dir/probe.log")

problem=""
[ -n "$slew_limit" ] || problem="no default_max_transition in $liberty"
[ -n "$problem" ] || { [ -n "$net_cap" ] && [ -n "$driver_cell" ]; } || problem="net $load_port unread by the probe (see $dir)"
[ -n "$problem" ] || [ "$driver_cell" != port ] || problem="$load_port is driven by a port, not a cell"
[ -n "$problem" ] || [ -n "$cap_limit" ] || problem="no max_capacitance of $driver_cell ${driver#*/} in $liberty"
[ -n "$problem" ] || [ -n "$slew_max" ] || problem="no slews of net $slew_port from the probe (see $dir)"
result "unloaded nets read: $load_port $net_cap pF driven by $driver ($driver_cell, max_capacitance $cap_limit pF),\
 $slew_port $slew_max ns at most for $slew_limit ns" "$problem"
[ -z "$problem" ] || fail "$failures of $count cases failed, and the limit cases cannot run (see $scratch)"

slew_added=$(calc "printf \"%.6f\", $slew_max - $slew_limit")

# ---- committed constraints ------------------------------------------------------

dir=$(case_root committed < /dev/null)
run_timing "$dir"
status=$?
problem=""
[ "$status" -eq 0 ] || problem="timing.tcl stopped with status $status (see $dir/timing.log)"
[ -n "$problem" ] || grep -qx "max_slew violations: 0" "$dir/timing.log" || problem="no clean max_slew count"
[ -n "$problem" ] || grep -qx "max_capacitance violations: 0" "$dir/timing.log" || problem="no clean max_capacitance count"
result "committed constraints pass" "$problem"

# ---- load either side of max_capacitance ---------------------------------------

for side in past within; do
  sign=$([ "$side" = past ] && echo + || echo -)
  load=$(calc "printf \"%.6f\", $cap_limit - $net_cap $sign $cap_step")
  dir=$(case_root "load_$side" <<< "set_load $load [get_ports $load_port]")
  run_timing "$dir"
  status=$?
  run_probe "$dir"
  verdict=$(judge_limit "$dir" "$side" max_capacitance max_slew "$driver" "$cap_step" "$status")
  if [[ "$verdict" == "$driver "* ]]; then
    result "$load_port load $load pF $side max_capacitance: $verdict" ""
  else
    result "$load_port load $load pF $side max_capacitance" "$verdict"
  fi
done

# ---- input slew either side of default_max_transition -------------------------

for side in past within; do
  sign=$([ "$side" = past ] && echo + || echo -)
  slew=$(calc "printf \"%.6f\", $slew_limit - $slew_added $sign $slew_step")
  dir=$(case_root "slew_$side" <<< "set_input_transition $slew [get_ports $slew_port]")
  run_timing "$dir"
  status=$?
  run_probe "$dir"
  verdict=$(judge_limit "$dir" "$side" max_slew max_capacitance "$slew_pins" "$slew_step" "$status")
  if [[ " $slew_pins " == *" ${verdict%% *} "* ]]; then
    result "$slew_port slew $slew ns $side default_max_transition: $verdict" ""
  else
    result "$slew_port slew $slew ns $side default_max_transition" "$verdict"
  fi
done

# ---- missing and garbled inputs -------------------------------------------------

# expect_stop NAME DIR PATTERN: timing.tcl must stop and print PATTERN
expect_stop() {
  local status
  run_timing "$2"
  status=$?
  if [ "$status" -eq 0 ]; then
    result "$1 stops the run" "timing.tcl passed (see $2/timing.log)"
  elif ! grep -qF -- "$3" "$2/timing.log"; then
    result "$1 stops the run" "stopped without \"$3\" (see $2/timing.log)"
  else
    result "$1 stops the run" ""
  fi
}

dir=$(case_root no_spef < /dev/null)
rm "$dir/build/block/$(basename "$spef")"
expect_stop "missing SPEF" "$dir" "cannot read file build/block/$(basename "$spef")"

dir=$(case_root garbled_spef < /dev/null)
rm "$dir/build/block/$(basename "$spef")"
{ head -n 200 "$spef"; echo "*D_NET garbled ( ;"; } > "$dir/build/block/$(basename "$spef")"
expect_stop "garbled SPEF" "$dir" "syntax error"

# cut before its tenth net, so that the file still parses
dir=$(case_root short_spef < /dev/null)
rm "$dir/build/block/$(basename "$spef")"
cut_line=$(grep -n '^\*D_NET' "$spef" | sed -n 10p | cut -d: -f1)
if [ -z "$cut_line" ]; then
  result "SPEF cut at a net boundary stops the run" "$spef has fewer than ten nets"
else
  head -n $((cut_line - 1)) "$spef" > "$dir/build/block/$(basename "$spef")"
  expect_stop "SPEF cut at a net boundary" "$dir" "drivers without parasitics"
fi

dir=$(case_root no_liberty < /dev/null)
rm "$dir/build/lib/$(basename "$liberty")"
expect_stop "missing Liberty" "$dir" "cannot read file build/lib/$(basename "$liberty")"

dir=$(case_root no_transition < /dev/null)
rm "$dir/build/lib/$(basename "$liberty")"
grep -v 'default_max_transition' "$liberty" > "$dir/build/lib/$(basename "$liberty")"
expect_stop "Liberty without default_max_transition" "$dir" "no default_max_transition"

# ---- result ---------------------------------------------------------------------

if [ "$failures" -gt 0 ]; then
  echo "test_limits: $failures of $count cases failed (see $scratch)"
  exit 1
fi
echo "test_limits: $count of $count cases passed"
rm -rf "$scratch"
