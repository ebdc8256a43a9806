#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" bias

# DECKS
# The DCO holds iref_dco with a diode-connected PMOS, so the bench loads it with one (4/1).
write_deck() {
    local name=$1 analysis=$2 supply="pwl(0 0 $3 {vdd})"
    [ "$3" = dc ] && supply="{vdd}"
    cat > "$RUN_DIR/$name.spice" <<DECK
* zintap_bias $name
.include $HEADER
.include $NETLIST
.options method=trap
vsupply vdd 0 $supply
ven en 0 $supply
vload load vdd 0
xbias vdd 0 en iref zintap_bias
xload iref iref load load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_iref iref 0 20f
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
$analysis
.endc
.end
DECK
}

write_deck sweep "dc temp -40 125 1
wrdata sweep.txt i(vload)" dc
write_deck fast "tran 1n 6u 0 2n
wrdata fast.txt v(vdd) i(vsupply) i(vload)" 10n
write_deck slow "tran 20n 150u 0 50n
wrdata slow.txt v(vdd) i(vsupply) i(vload)" 100u

for deck in sweep fast slow; do
    run_ngspice $deck.spice
    [ -s "$RUN_DIR/$deck.txt" ] || die "no waveform from $deck"
done

# TEMPERATURE
# iref at a sweep point, in uA
iref_at() {
    awk -v t="$1" 'NR > 1 && ($1 - t)^2 < 1e-6 { printf "%.4f\n", -$2 * 1e6; found = 1 }
                   END { if (!found) exit 1 }' "$RUN_DIR/sweep.txt" || die "no sweep point at $1 C"
}
iref_m40=$(iref_at -40)
iref_27=$(iref_at 27)
iref_125=$(iref_at 125)
tc=$(awk -v ref="$iref_27" 'NR > 1 { d = (-$2 * 1e6 / ref - 1) * 100; if (d < 0) d = -d; if (d > m) m = d }
     END { if (NR < 100) exit 1; printf "%.3f\n", m }' "$RUN_DIR/sweep.txt") || die "short temperature sweep"

# START-UP
# Trapezoidal mean of i(vload) over a window, in uA. Trap rings slightly on this node, so the
# bench averages instead of reading a single point.
mean_current() {
    awk -v from="$2" -v to="$3" 'NR > 1 && $1 >= from && $1 <= to {
            if (n) area += ($1 - t) * ($4 + i) / 2; t = $1; i = $4; n++; if (n == 1) t0 = $1 }
         END { if (n < 20) exit 1; printf "%.4f\n", -area / (t - t0) * 1e6 }' "$RUN_DIR/$1" ||
        die "too few points in $1"
}
iref_fast=$(mean_current fast.txt 4e-6 6e-6)
iref_slow=$(mean_current slow.txt 1.3e-4 1.5e-4)
iref_run=$iref_fast
startup_ok=$(awk -v a="$iref_fast" -v b="$iref_slow" -v tol=0.05 'BEGIN {
    ok = a > 0 && b > 0 && (a / b - 1)^2 < tol^2 && a > 5 && a < 60; print ok ? 1 : 0 }')

# POWER
# Block supply only, because the iref_dco current comes from the DCO's own supply
power=$("$ZMEAS" power "$RUN_DIR/fast.txt" 'v(vdd)' 'i(vsupply)' --from 4e-6 --to 6e-6 |
        awk '$1 == "power_mw" { print $3 }')
[ -n "$power" ] || die "zmeas power gave no figure"
load_power=$("$ZMEAS" power "$RUN_DIR/fast.txt" 'v(vdd)' 'i(vload)' --from 4e-6 --to 6e-6 |
        awk '$1 == "power_mw" { print $3 }')
[ -n "$load_power" ] || die "zmeas power gave no figure for the load"
power=$(awk -v a="$power" -v b="$load_power" 'BEGIN { printf "%.4f\n", a - b }')

echo "iref_ua = $iref_run"
echo "iref_m40_ua = $iref_m40"
echo "iref_125_ua = $iref_125"
echo "tc_pct = $tc"
echo "startup_ok = $startup_ok"
echo "power_mw = $power"
