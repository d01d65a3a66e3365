#!/usr/bin/env bash
# Compile and run one Icarus test of the calibration logic: run.sh logic_reset|logic_bench [FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
test=$1
folder=${2:-${SIGNOFF_DIR:-$root/build/logic_checks}}
mkdir -p "$folder"
cd "$root"

case $test in
    logic_reset)
        figure=unknown_outputs
        sources=(rtl/coetherm_cal.sv tests/logic/logic_reset.sv)
        options=()
        ;;
    logic_bench)
        figure=failures
        sources=(rtl/coetherm_cal.sv model/coetherm.sv tests/logic/logic_bench.sv)
        options=(-I model -DCOETHERM_PARAMS=\"model/params/tt.svh\")
        ;;
    *)
        echo "unknown test $test" >&2
        exit 2
        ;;
esac

# Compiler messages go to a log: signoff reads every "name = value" line of the output.
if ! iverilog -g2012 -Wall "${options[@]}" -s "$test" -o "$folder/$test.vvp" "${sources[@]}" \
        >"$folder/$test.compile.log" 2>&1; then
    cat "$folder/$test.compile.log" >&2
    exit 1
fi

vvp -n "$folder/$test.vvp" | tee "$folder/$test.log"
grep -Eq "^$figure = [0-9]+$" "$folder/$test.log"
