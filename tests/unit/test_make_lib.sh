#!/usr/bin/env bash
# ==============================================================================
# test_make_lib.sh  make lib runs again until avid lib writes every corner
# ==============================================================================
# The project's Makefile runs in a scratch folder, with stand-ins for avid
# that fail, write one corner and fail, or write both corners.

set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

mkdir -p "$scratch/build/extracted" "$scratch/build/cmake" "$scratch/build/lib" "$scratch/signoff"
touch "$scratch/build/extracted/.done"
cp "$root/signoff/avid_hv.limits.toml" "$scratch/signoff/"

tt=build/lib/avid_hv__tt_025C_3v30.lib
ss=build/lib/avid_hv__ss_100C_3v00.lib

# ---- stand-ins for avid --------------------------------------------------------
stand_in() {
    printf '#!/usr/bin/env bash\n%s\n' "$1" > "$scratch/build/cmake/avid"
    chmod +x "$scratch/build/cmake/avid"
    touch -d '2 minutes ago' "$scratch/build/cmake/avid" "$scratch/build/extracted/.done" \
        "$scratch/signoff/avid_hv.limits.toml"
}

run_make() {
    make -f "$root/Makefile" -C "$scratch" -o build/extracted/.done -o build/cmake/avid "$@" \
        > "$scratch/make.log" 2>&1
}

expect() {
    local want=$1 name=$2
    shift 2
    run_make "$@"
    local status=$?
    if { [ "$want" = pass ] && [ $status -eq 0 ]; } || { [ "$want" = fail ] && [ $status -ne 0 ]; }; then
        echo "ok   $name"
    else
        echo "FAIL $name (make $*: status $status)"
        sed 's/^/     /' "$scratch/make.log" | tail -5
        failures=$((failures + 1))
    fi
}

# ---- cases ------------------------------------------------------------------------
stand_in 'exit 1'
expect fail "a failed avid lib fails make lib" lib
expect fail "and leaves make lib to run again" -q lib

stand_in "echo tt > $tt; exit 1"
expect fail "one corner written, then a failure" lib
expect fail "leaves make lib to run again" -q lib

stand_in "echo tt > $tt; echo ss > $ss"
expect pass "both corners written" lib
expect pass "make lib is then up to date" -q lib

rm "$scratch/$tt"
expect fail "a Liberty file removed by hand is written again" -q lib

if [ $failures -ne 0 ]; then
    echo "test_make_lib: $failures of 7 failed"
    exit 1
fi
echo "test_make_lib: 7 of 7 passed"
