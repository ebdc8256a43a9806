#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" bbpfd
shopt -s inherit_errexit

# CASES
# name, e = t(fb) - t(ref) in ps, expected retimed up dn lead at the third ckr edge
cases="m200 -200 0 0 0
m30 -30 0 0 0
m5 -5 0 0 0
p5 5 0 0 1
p30 30 0 0 1
p200 200 0 0 1
m12n -12000 0 1 0
p12n 12000 1 0 1"

# STIMULUS
# Both inputs first rise together at 2 ns, which leaves the PFD idle whatever its start state.
# Then ref rises every 20 ns from 20 ns and fb follows at e; ckr is the inverted reference.
period=20e-9
t_sample=52.5e-9
deck=bbpfd.cir
{
    echo "bbpfd bench, $CORNER"
    echo ".include $HEADER"
    echo ".include $NETLIST"
    echo ".include $STDCELLS"
    echo
    echo "vdd vdd 0 {vdd}"
    while read -r name e _; do
        for side in ref fb; do
            shift_s=0
            [ "$side" = fb ] && shift_s=$(awk -v e="$e" 'BEGIN { printf "%.4e", e * 1e-12 }')
            points=$(awk -v s="$shift_s" -v p="$period" 'BEGIN {
                printf "0 0 2n 0 2.03n {vdd} 5n {vdd} 5.03n 0"
                for (k = 1; k <= 3; k++) {
                    r = k * p + s; f = r + p / 2
                    printf " %.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0", r, r + 30e-12, f, f + 30e-12
                }
            }')
            echo "v${side}_$name ${side}_${name}_src 0 pwl($points)"
            echo "r${side}_$name ${side}_${name}_src ${side}_${name}_r 100"
            echo "x${side}_${name}_drive ${side}_${name}_r 0 0 vdd vdd ${side}_$name sky130_fd_sc_hd__buf_2"
            # TDC input beside the detector
            echo "c${side}_$name ${side}_$name 0 5f"
        done
        echo "xckr_$name ref_${name}_r 0 0 vdd vdd ckr_$name sky130_fd_sc_hd__inv_2"
        echo "xpfd_$name vdd 0 ref_$name fb_$name ckr_$name up_$name dn_$name lead_$name zintap_bbpfd"
        for out in up dn lead; do
            echo "x${out}_${name}_load ${out}_$name 0 0 vdd vdd ${out}_${name}_logic sky130_fd_sc_hd__buf_1"
        done
    done <<< "$cases"
    echo
    echo ".options method=trap"
    echo ".tran 1p $t_sample 0 5p"
    echo ".control"
    echo "run"
    while read -r name _; do
        for out in up dn lead; do
            echo "meas tran ${out}_$name find v(${out}_$name) at=$t_sample"
        done
    done <<< "$cases"
    echo "echo \"values\" > bbpfd.values"
    while read -r name _; do
        for out in up dn lead; do
            echo "echo \"${out}_$name \$&${out}_$name\" >> bbpfd.values"
        done
    done <<< "$cases"
    echo ".endc"
    echo ".end"
} > "$RUN_DIR/$deck"

rm -f "$RUN_DIR/bbpfd.values"
run_ngspice "$deck"

# MEASUREMENT
grep -q "failed" "$RUN_DIR/bbpfd.log" && die "a meas failed (see $RUN_DIR/bbpfd.log)"
values=$RUN_DIR/bbpfd.values
[ -s "$values" ] || die "no values written"

errors=0
while read -r name _ up dn lead; do
    for out in up dn lead; do
        expected=${!out}
        volts=$(awk -v key="${out}_$name" '$1 == key { print $2 }' "$values")
        [ -n "$volts" ] || die "no value for ${out}_$name"
        bit=$(awk -v v="$volts" -v vdd="$VDD" 'BEGIN {
            if (v > 0.8 * vdd) print 1; else if (v < 0.2 * vdd) print 0; else print "x" }')
        [ "$bit" = x ] && die "${out}_$name at $volts V is not a logic level"
        echo "${out}_$name = $bit"
        [ "$bit" = "$expected" ] || errors=$((errors + 1))
    done
done <<< "$cases"
echo "bbpfd_errors = $errors"
