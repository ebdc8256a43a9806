#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../../.." && pwd)
case_dir=$root/tests/cases/model/agreement
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

check() {   # name expected-status folder
    local name=$1 expected=$2 folder=$3 output status
    output=$(bash "$root/bench/loop/agreement.sh" "$folder" 2> "$folder.err")
    status=$?
    if [ "$expected" = pass ]; then
        if [ $status -eq 0 ] && grep -qE '^model_error_pct = [0-9]+\.[0-9]+$' <<< "$output" &&
            [ "$(grep -c '^[0-9]' "$folder/agreement.txt")" -eq 30 ]; then
            echo "ok   agreement.$name ($output)"
        else
            echo "FAIL agreement.$name: status $status, output '$output'"
            failures=$((failures + 1))
        fi
    elif [ $status -ne 0 ] && [ -z "$output" ]; then
        echo "ok   agreement.$name fails: $(tail -n 1 "$folder.err")"
    else
        echo "FAIL agreement.$name: status $status, output '$output'"
        failures=$((failures + 1))
    fi
}

fresh() { rm -rf "$scratch/$1"; cp -r "$case_dir" "$scratch/$1"; echo "$scratch/$1"; }

# NORMAL RUN
check behavioural_run pass "$(fresh normal)"

# BROKEN INPUTS
folder=$(fresh no_preset); rm "$folder/preset.env"
check missing_preset fail "$folder"
folder=$(fresh short); head -n 21 "$case_dir/loop.txt.cycles.csv" > "$folder/loop.txt.cycles.csv"
check twenty_cycles fail "$folder"
folder=$(fresh no_gain); grep -v '^GAIN=' "$case_dir/preset.env" > "$folder/preset.env"
check missing_gain fail "$folder"
folder=$(fresh ratio); sed 's/^RATIO=.*/RATIO=14/' "$case_dir/preset.env" > "$folder/preset.env"
check other_ratio fail "$folder"
folder=$(fresh command); echo 'GAIN=$(true)' >> "$folder/preset.env"
check command_in_preset fail "$folder"
folder=$(fresh thresholds); printf '0 1e-12\n1 2e-12\n' > "$folder/thresholds.txt"
check two_thresholds fail "$folder"

[ $failures -eq 0 ] || { echo "agreement tests: $failures failed"; exit 1; }
echo "agreement tests: all passed"
