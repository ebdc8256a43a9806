#!/usr/bin/env bash
# Cases of bench/model/sample_key.py, the key that binds the committed TDC sample thresholds to
# the inputs of their searches.
set -uo pipefail
ROOT=$(cd "$(dirname "$0")/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

cat > "$work/cells.spice" <<'NET'
* two cells, the TDC among them
.subckt other a b
r1 a b 1k
.ends other
.subckt zintap_tdc vdd vss ref fb ckr q0 q1 q2 q3 q4 q5 q6 q7
x1 ref vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
c1 n1 vss 1.5f
.ends zintap_tdc
NET
printf '%s\n' '* tt' '.param MC_MM_SWITCH=0' '.include models.spice' '.option seed=1' '.temp 27' '.param vdd=1.8' \
    > "$work/header.spice"
printf '%s\n' '* stand-in cells' > "$work/stdcells.spice"
printf '%s\n' '# stand-in search' > "$work/search.py"

key() {   # NETLIST HEADER [OPTIONS]
    python3 "$ROOT/bench/model/sample_key.py" --netlist "$1" --header "$2" --stdcells "$work/stdcells.spice" \
        --search "$work/search.py" --options "${3:---mode bench --resolution 1e-12}" 2> "$work/err"
}
check() {   # NAME CONDITION-RESULT DETAIL
    if [ "$2" = 0 ]; then echo "ok   sample_key.$1"; else echo "FAIL sample_key.$1 $3"; failures=$((failures + 1)); fi
}

base=$(key "$work/cells.spice" "$work/header.spice")
[ ${#base} -eq 64 ]; check base_key $? "($base)"

sed -e '1s/.*/* tt sample 7/' -e 's/MC_MM_SWITCH=0/MC_MM_SWITCH=1/' -e 's/seed=1/seed=7/' "$work/header.spice" > "$work/sample.spice"
[ "$(key "$work/cells.spice" "$work/sample.spice")" = "$base" ]; check sample_header_same_key $? ""

grep -v '^\.subckt other\|^r1\|^\.ends other' "$work/cells.spice" > "$work/tdc_alone.spice"
[ "$(key "$work/tdc_alone.spice" "$work/header.spice")" = "$base" ]; check tdc_alone_same_key $? ""

sed 's/1.5f/1.6f/' "$work/cells.spice" > "$work/moved.spice"
[ "$(key "$work/moved.spice" "$work/header.spice")" != "$base" ]; check changed_tdc_new_key $? ""

sed 's/^\.temp 27/.temp 125/' "$work/header.spice" > "$work/hot.spice"
[ "$(key "$work/cells.spice" "$work/hot.spice")" != "$base" ]; check other_corner_new_key $? ""

[ "$(key "$work/cells.spice" "$work/header.spice" "--mode bench --resolution 2e-12")" != "$base" ]
check other_options_new_key $? ""

grep -v '^\.ends zintap_tdc' "$work/cells.spice" > "$work/open.spice"
key "$work/open.spice" "$work/header.spice" > /dev/null; [ $? -ne 0 ]; check unclosed_subckt_fails $? ""

grep -v '^\.temp' "$work/header.spice" > "$work/notemp.spice"
key "$work/cells.spice" "$work/notemp.spice" > /dev/null; [ $? -ne 0 ]; check header_without_temp_fails $? ""

[ "$failures" -eq 0 ] && echo "sample key tests: all passed" || echo "sample key tests: $failures failed"
exit $((failures > 0))
