#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" outbuf

FREQ=${FREQ:-750e6}
read -r period settle stop en_off < <(awk -v f="$FREQ" 'BEGIN {
    t = 1 / f; printf "%.6e %.6e %.6e %.6e\n", t, 10 * t + 0.2e-9, 30 * t + 0.2e-9, 32 * t + 0.2e-9 }')
tstop=$(awk -v t="$en_off" -v p="$period" 'BEGIN { printf "%.6e\n", t + 4 * p }')

# DECK
# Two matched kit drivers: one drives the block, the other only the same wire. The difference
# of their supply power gives the input capacitance, Miller charge included.
cat > "$RUN_DIR/outbuf.spice" <<DECK
* zintap_outbuf into 0.5 pF
.include $HEADER
.include $NETLIST
.include $STDCELLS
.options method=trap
.param period=$period
vsupply vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vdrive drive 0 {vdd}
vspare spare 0 {vdd}
ven en 0 pwl(0 {vdd} $en_off {vdd} {$en_off + 100p} 0)
vsource source 0 pulse(0 {vdd} 0.2n 50p 50p {period/2 - 50p} {period})
rsource source pre 200
xpre pre 0 0 vdd vdd mid sky130_fd_sc_hd__inv_2
xdrive mid 0 0 drive drive in sky130_fd_sc_hd__inv_2
xspare mid 0 0 spare spare open sky130_fd_sc_hd__inv_2
cw_in in 0 5f
cw_open open 0 5f
xbuf vbuf 0 en in out zintap_outbuf
cw_fabric out 0 0.5p
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p $tstop 0 2p
wrdata outbuf.txt v(in) v(out) v(vbuf) i(vbuf) v(drive) i(vdrive) v(spare) i(vspare)
.endc
.end
DECK

run_ngspice outbuf.spice
wave=$RUN_DIR/outbuf.txt
[ -s "$wave" ] || die "no waveform"

# EDGES
edges() {  # column, level, direction flag, output file
    "$ZMEAS" edges "$wave" "$1" --level "$2" ${3:-} --from "$settle" --to "$stop" > "$RUN_DIR/$4" ||
        die "zmeas edges failed on $1 at $2"
    [ "$(wc -l < "$RUN_DIR/$4")" -ge 10 ] || die "too few edges on $1 at $2"
}
read -r mid low high < <(awk -v v="$VDD" 'BEGIN { print v / 2, 0.2 * v, 0.8 * v }')
edges 'v(in)' "$mid" "" in_rise.txt
edges 'v(in)' "$mid" --falling in_fall.txt
edges 'v(out)' "$mid" "" out_rise.txt
edges 'v(out)' "$mid" --falling out_fall.txt
edges 'v(out)' "$low" "" out_rise20.txt
edges 'v(out)' "$high" "" out_rise80.txt
edges 'v(out)' "$high" --falling out_fall80.txt
edges 'v(out)' "$low" --falling out_fall20.txt

# Mean time from each edge in the first file to the next edge in the second, in ps
lag() {
    awk 'NR == FNR { a[n++] = $1; next } { b[m++] = $1 }
         END { j = 0
               for (i = 0; i < n; i++) {
                   while (j < m && b[j] <= a[i]) j++
                   if (j == m) break
                   s += b[j] - a[i]; k++ }
               if (k < 8) exit 1
               printf "%.2f\n", s / k * 1e12 }' "$RUN_DIR/$1" "$RUN_DIR/$2" || die "cannot pair $1 with $2"
}
delay_rise=$(lag in_rise.txt out_rise.txt)
delay_fall=$(lag in_fall.txt out_fall.txt)
delay=$(awk -v a="$delay_rise" -v b="$delay_fall" 'BEGIN { printf "%.2f\n", (a + b) / 2 }')
rise=$(lag out_rise20.txt out_rise80.txt)
fall=$(lag out_fall80.txt out_fall20.txt)
high_ps=$(lag out_rise.txt out_fall.txt)
out_period=$("$ZMEAS" period "$wave" 'v(out)' --level "$mid" --from "$settle" --to "$stop" --min-edges 10 |
             awk '$1 == "period_s" { print $3 }')
[ -n "$out_period" ] || die "no output period"
duty=$(awk -v h="$high_ps" -v t="$out_period" 'BEGIN { printf "%.2f\n", 100 * h * 1e-12 / t }')
in_high_ps=$(lag in_rise.txt in_fall.txt)
awk -v h="$in_high_ps" -v t="$out_period" 'BEGIN { printf "outbuf: input duty %.2f %%\n", 100 * h * 1e-12 / t }' >&2

# POWER AND INPUT CAPACITANCE
power_of() {
    "$ZMEAS" power "$wave" "$1" "$2" --from "$settle" --to "$stop" | awk '$1 == "power_mw" { print $3 }'
}
power=$(power_of 'v(vbuf)' 'i(vbuf)')
drive_power=$(power_of 'v(drive)' 'i(vdrive)')
spare_power=$(power_of 'v(spare)' 'i(vspare)')
[ -n "$power" ] && [ -n "$drive_power" ] && [ -n "$spare_power" ] || die "zmeas power gave no figure"
input_cap=$(awk -v a="$drive_power" -v b="$spare_power" -v v="$VDD" -v t="$out_period" \
            'BEGIN { printf "%.2f\n", (a - b) * 1e-3 * t / (v * v) * 1e15 }')

# DISABLE
# en falls after the measured window; out must be low two cycles later.
awk -v from="$(awk -v t="$en_off" -v p="$period" 'BEGIN { print t + 2 * p }')" -v limit="$low" \
    'NR > 1 && $1 >= from { n++; if ($3 > limit) bad = 1 } END { exit (n < 10 || bad) }' "$wave" ||
    die "out does not stay low with en low"

echo "delay_ps = $delay"
echo "rise_ps = $rise"
echo "fall_ps = $fall"
echo "duty_pct = $duty"
echo "power_mw = $(awk -v p="$power" 'BEGIN { printf "%.4f\n", p }')"
echo "input_cap_ff = $input_cap"
