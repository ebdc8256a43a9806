#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" divider
shopt -s inherit_errexit

[ -x "$ZMEAS" ] || die "zmeas not built at $ZMEAS"

# STIMULUS
# Three decks: six dividers at 1.07 GHz (N = 10..15), one at 1.3 GHz (N = 15), and one at
# 750 MHz (N = 15) on its own supply for power. Each reset is released half an input period after an input edge.
t_start=0.2e-9

clock() {   # name frequency
    echo "v$1 $1_src 0 pulse(0 {vdd} $t_start 30p 30p {0.5/$2-30p} {1/$2})"
    echo "r$1 $1_src $1_r 100"
    echo "x$1_drive1 $1_r 0 0 vdd vdd $1_b sky130_fd_sc_hd__inv_2"
    echo "x$1_drive2 $1_b 0 0 vdd vdd $1 sky130_fd_sc_hd__inv_4"
    # output buffer input and wire on the DCO output
    echo "c$1_outbuf $1 0 4f"
}
reset() {   # name release_time
    echo "v$1 $1_src 0 pwl(0 {vdd} $2 {vdd} {$2+30p} 0)"
    echo "r$1 $1_src $1_r 100"
    echo "x$1_drive $1_r 0 0 vdd vdd $1 sky130_fd_sc_hd__buf_2"
}
load() {    # node: a kit buffer to the logic, a PFD flop, the TDC's fb buffer and wire
    echo "x$1_logic $1 0 0 vdd vdd $1_logic sky130_fd_sc_hd__buf_2"
    echo "x$1_pfd $1 vdd vdd 0 0 vdd vdd $1_pfd sky130_fd_sc_hd__dfrtp_1"
    echo "c$1_tdc $1 0 10f"
}
divider() { # name supply p2 p1 p0
    local bit
    local bits=""
    for bit in $5 $4 $3; do
        [ "$bit" = 1 ] && bits="$bits high" || bits="$bits low"
    done
    echo "xdiv_$1 $2 0 clk$bits rst out_$1 zintap_divider"
    load "out_$1"
}
release_time() {    # frequency edges
    awk -v f="$1" -v k="$2" -v t0="$t_start" 'BEGIN { printf "%.6e\n", t0 + (k + 0.5) / f }'
}
write_deck() {      # deck frequency release stop columns, dividers from stdin
    {
        echo "divider bench $1, $CORNER"
        echo ".include $HEADER"
        echo ".include $NETLIST"
        echo ".include $STDCELLS"
        echo
        echo "vdd vdd 0 {vdd}"
        echo "vdd_divider vdd_divider 0 {vdd}"
        echo "vtie_high high 0 {vdd}"
        echo "vtie_low low 0 0"
        clock clk "$2"
        reset rst "$3"
        while read -r name supply p2 p1 p0; do
            divider "$name" "$supply" "$p2" "$p1" "$p0"
        done
        echo
        echo ".options method=trap"
        echo ".tran 5p $4 0 10p"
        echo ".control"
        echo "run"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=12"
        echo "wrdata $1.dat v(clk) v(rst) $5"
        echo ".endc"
        echo ".end"
    } > "$RUN_DIR/$1.cir"
}

f_nominal=1.07e9
f_fast=1.3e9
f_power=750e6
t_release=$(release_time "$f_nominal" 4)

write_deck nominal "$f_nominal" "$t_release" 55e-9 \
    "v(out_n10) v(out_n11) v(out_n12) v(out_n13) v(out_n14) v(out_n15)" <<DIVIDERS
n10 vdd 0 1 0
n11 vdd 0 1 1
n12 vdd 1 0 0
n13 vdd 1 0 1
n14 vdd 1 1 0
n15 vdd 1 1 1
DIVIDERS
write_deck fast "$f_fast" "$(release_time "$f_fast" 5)" 46e-9 "v(out_fast)" <<DIVIDERS
fast vdd 1 1 1
DIVIDERS
write_deck power "$f_power" "$(release_time "$f_power" 3)" 56e-9 \
    "v(out_power) v(vdd_divider) i(vdd_divider)" <<DIVIDERS
power vdd_divider 1 1 1
DIVIDERS

for deck in nominal fast power; do
    run_ngspice "$deck.cir"
    [ -s "$RUN_DIR/$deck.dat" ] || die "no waveform file from $deck"
done

# MEASUREMENT
level=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
edges() {   # deck column [options]
    local deck=$1
    shift
    "$ZMEAS" edges "$RUN_DIR/$deck.dat" "$@" --level "$level" || die "zmeas edges $deck $*"
}

# out must stay low while reset is held
before=$("$ZMEAS" edges "$RUN_DIR/nominal.dat" 'v(out_n15)' --level "$level" --to "$t_release" 2>/dev/null || true)
[ -z "$before" ] || die "out rose while reset was held"

# input edges between consecutive out edges, from the second out edge on
ratio() {   # deck out_column
    local clock_edges out_edges
    clock_edges=$(edges "$1" 'v(clk)')
    out_edges=$(edges "$1" "$2")
    awk -v clock="$clock_edges" -v out="$out_edges" 'BEGIN {
        n = split(out, o, "\n"); m = split(clock, c, "\n")
        if (n < 4) exit 1
        count = 0
        for (i = 1; i <= m; i++) if (c[i] > o[2] && c[i] <= o[n]) count++
        printf "%.3f\n", count / (n - 2)
    }' || die "too few out edges in $1 $2"
}

for n in 10 11 12 13 14 15; do
    value=$(ratio nominal "v(out_n$n)")
    echo "n$n = $value"
done

fast=$(ratio fast 'v(out_fast)')
awk -v r="$fast" 'BEGIN { print "max_freq_ok = " (r == 15 ? 1 : 0) }'

# delay from each out edge back to the input edge before it, and the first-edge count
clock_edges=$(edges nominal 'v(clk)')
out_edges=$(edges nominal 'v(out_n15)')
rst_edges=$(edges nominal 'v(rst)' --falling)
awk -v clock="$clock_edges" -v out="$out_edges" -v release="${rst_edges%%$'\n'*}" 'BEGIN {
    n = split(out, o, "\n"); m = split(clock, c, "\n")
    sum = 0
    for (i = 1; i <= n; i++) {
        last = ""
        for (j = 1; j <= m; j++) if (c[j] < o[i]) last = c[j]
        if (last == "") exit 1
        sum += o[i] - last
    }
    count = 0
    for (j = 1; j <= m; j++) if (c[j] > release && c[j] < o[1]) count++
    printf "delay_ps = %.1f\n", sum / n * 1e12
    printf "first_edge_count = %d\n", count
}' || die "delay measurement failed"

# power over one out period at 750 MHz, N = 15, from the second out edge
power_edges=$(edges power 'v(out_power)')
read -r from to < <(awk 'NR == 2 { a = $1 } NR == 3 { b = $1 } END { if (b == "") exit 1; print a, b }' <<< "$power_edges") ||
    die "too few out edges at 750 MHz"
"$ZMEAS" power "$RUN_DIR/power.dat" 'v(vdd_divider)' 'i(vdd_divider)' --from "$from" --to "$to" || die "zmeas power"
