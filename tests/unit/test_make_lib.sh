#!/usr/bin/env bash
# ==============================================================================
# test_make_lib.sh  make lib runs again until avid lib writes every corner
# ==============================================================================
# The project's Makefile runs in a scratch folder with a kit model file of
# its own and stand-ins for avid that fail, write one corner and fail, or
# write both corners. Each stand-in leaves a mark, so a make that fails for
# another reason is told apart from a failed run of avid lib.

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0
cases=0

mkdir -p "$scratch/build/extracted" "$scratch/build/cmake" "$scratch/build/lib" "$scratch/signoff" \
    "$scratch/pdk/sky130A/libs.tech/combined"
touch "$scratch/build/extracted/.done" "$scratch/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
cp "$root/signoff/avid_hv.limits.toml" "$scratch/signoff/"

tt=build/lib/avid_hv__tt_025C_3v30.lib
ss=build/lib/avid_hv__ss_100C_3v00.lib
mark=$scratch/avid_ran

# ---- stand-ins for avid --------------------------------------------------------
stand_in() {
    printf '#!/usr/bin/env bash\ntouch %s\n%s\n' "$mark" "$1" > "$scratch/build/cmake/avid"
    chmod +x "$scratch/build/cmake/avid"
    touch -d '2 minutes ago' "$scratch/build/cmake/avid" "$scratch/build/extracted/.done" \
        "$scratch/signoff/avid_hv.limits.toml" "$scratch/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
}

# expect STATUS RAN NAME MAKE-ARGUMENTS: make's exact status, and whether
# the stand-in ran (yes or no)
expect() {
    local want=$1 ran=$2 name=$3
    shift 3
    cases=$((cases + 1))
    rm -f "$mark"
    PDK_ROOT=$scratch/pdk make -f "$root/Makefile" -C "$scratch" -o build/extracted/.done -o build/cmake/avid "$@" \
        > "$scratch/make.log" 2>&1
    local status=$? did=no
    [ -e "$mark" ] && did=yes
    if [ $status -eq "$want" ] && [ $did = "$ran" ]; then
        echo "ok   $name"
    else
        echo "FAIL $name (make $*: status $status, wanted $want; avid ran: $did, wanted $ran)"
        sed 's/^/     /' "$scratch/make.log" | tail -5
        failures=$((failures + 1))
    fi
}

# ---- cases ------------------------------------------------------------------------
stand_in 'exit 1'
expect 2 yes "a failed avid lib fails make lib" lib
expect 1 no "and leaves make lib to run again" -q lib

stand_in "echo tt > $tt; exit 1"
expect 2 yes "one corner written, then a failure" lib
expect 1 no "leaves make lib to run again" -q lib

stand_in "echo tt > $tt; echo ss > $ss"
expect 0 yes "both corners written" lib
expect 0 no "make lib is then up to date" -q lib
expect 0 no "and runs nothing" lib

rm "$scratch/$tt"
expect 1 no "a Liberty file removed outside make is written again" -q lib

stand_in "echo tt > $tt; echo ss > $ss"
touch -d '1 hour ago' "$scratch/$tt" "$scratch/$ss"
expect 1 no "complete Liberty files older than avid are out of date" -q lib
expect 0 yes "and are written again" lib

if [ $failures -ne 0 ]; then
    echo "test_make_lib: $failures of $cases failed"
    exit 1
fi
echo "test_make_lib: $cases of $cases passed"
