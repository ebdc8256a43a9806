#!/usr/bin/env bash
# Closed loop at 750 MHz: preset from the bench's own DCO measurement, 50 ps late, 50 cycles.
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" loop

RATIO=15
FREF=50e6
TARGET_HZ=$(awk -v n=$RATIO -v f=$FREF 'BEGIN { printf "%.6e", n * f }')
START_LATE=50e-12
CYCLES=50
WINDOW=10
TMAX=6.6p
LEVEL=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
COSIM=$ROOT/build/cosim/zintap_cosim.so
DECK="python3 $ROOT/bench/loop/deck.py"

[ -f "$COSIM" ] || die "missing $COSIM (make cosim)"
[ -x "$ZMEAS" ] || die "missing $ZMEAS (make meas)"

# STAND-INS
# Outside signoff, BEHAVIOURAL names leaf cells to take from bench/behavioural.
if [ -z "${SIGNOFF_DIR:-}" ] && [ -n "${BEHAVIOURAL:-}" ]; then
    : > "$NETLIST"
    for cell in $LEAF_CELLS; do
        case " $BEHAVIOURAL " in
            *" $cell "*) cat "$ROOT/bench/behavioural/$cell.spice" >> "$NETLIST" ;;
            *) cat "$ROOT/spice/$cell.spice" >> "$NETLIST" ;;
        esac
    done
    echo "stand-ins: $BEHAVIOURAL" >&2
fi

period_of() {   # file from to [least edges] -> period in s
    "$ZMEAS" period "$1" 'v(dco_out)' --level "$LEVEL" --from "$2" --to "$3" --min-edges "${4:-20}" |
        awk -F' = ' '$1 == "period_s" { print $2 }'
}

# PRESET BAND
# Every band at fine 32; the band nearest the target keeps fine close to mid-range.
segment=50e-9
segments=""
for band in $(seq 0 15); do segments+="${segments:+,}$band:32:0:$segment"; done
$DECK dco --header "$HEADER" --stdcells "$STDCELLS" --netlist "$NETLIST" --segments "$segments" \
    --tmax $TMAX --wrdata bands.txt > "$RUN_DIR/preset_bands.cir"
run_ngspice preset_bands.cir
best=""
for band in $(seq 0 15); do
    from=$(awk -v b=$band -v s=$segment 'BEGIN { printf "%.6e", b * s + 15e-9 }')
    to=$(awk -v b=$band -v s=$segment 'BEGIN { printf "%.6e", (b + 1) * s - 1e-9 }')
    period=$(period_of "$RUN_DIR/bands.txt" "$from" "$to" 10) || die "no oscillation in band $band"
    echo "band $band fine 32: $(awk -v p="$period" 'BEGIN { printf "%.2f", 1e-6 / p }') MHz" >&2
    best=$(awk -v b=$band -v p="$period" -v t="$TARGET_HZ" -v best="$best" 'BEGIN {
        d = 1 / p - t; if (d < 0) d = -d
        split(best, old, " ")
        if (best == "" || d < old[2]) print b, d; else print best }')
done
BAND=${best%% *}

# PRESET FINE CODE
# Timed over 150 periods at the two integer codes around the target, with the loop's time step.
long=240e-9
settle=30e-9
$DECK dco --header "$HEADER" --stdcells "$STDCELLS" --netlist "$NETLIST" \
    --segments "$BAND:16:0:80e-9,$BAND:48:0:80e-9" --tmax $TMAX --wrdata slope.txt > "$RUN_DIR/preset_slope.cir"
run_ngspice preset_slope.cir
period16=$(period_of "$RUN_DIR/slope.txt" 30e-9 79e-9)
period48=$(period_of "$RUN_DIR/slope.txt" 110e-9 159e-9)
estimate=$(awk -v a="$period16" -v b="$period48" -v t="$TARGET_HZ" 'BEGIN {
    fa = 1 / a; fb = 1 / b; x = 16 + (t - fa) * 32 / (fb - fa); if (x < 1) x = 1; if (x > 62) x = 62
    printf "%d", x }')
low=$estimate
high=$((estimate + 1))
$DECK dco --header "$HEADER" --stdcells "$STDCELLS" --netlist "$NETLIST" \
    --segments "$BAND:$low:0:$long,$BAND:$high:0:$long" --tmax $TMAX --wrdata fine.txt > "$RUN_DIR/preset_fine.cir"
run_ngspice preset_fine.cir
period_low=$(period_of "$RUN_DIR/fine.txt" $settle "$(awk -v l=$long 'BEGIN { print l - 1e-9 }')")
period_high=$(period_of "$RUN_DIR/fine.txt" "$(awk -v l=$long -v s=$settle 'BEGIN { print l + s }')" \
    "$(awk -v l=$long 'BEGIN { print 2 * l - 1e-9 }')")
read -r FINE_CODE PRESET_FRACTION < <(awk -v a="$period_low" -v b="$period_high" -v t="$TARGET_HZ" -v c=$low 'BEGIN {
    fa = 1 / a; fb = 1 / b; x = c + (t - fa) / (fb - fa)
    code = int(x * 256 + 0.5); printf "%d %.4f\n", code, x }')
echo "preset: band $BAND fine $PRESET_FRACTION (f at $low: $(awk -v p="$period_low" 'BEGIN { printf "%.3f", 1e-6 / p }') MHz," \
     "at $high: $(awk -v p="$period_high" 'BEGIN { printf "%.3f", 1e-6 / p }') MHz)" >&2
(( FINE_CODE > 0 && FINE_CODE < 64 * 256 )) || die "preset fine code $PRESET_FRACTION is outside the fine range"

# REGISTER WRITES
# Manual override with enable first, so that bias and DCO settle at the preset codes while the
# rest is written; then LOCK (count 16, window 1), BAND, FINE, GAIN, and CTRL with start in
# tracking, which leaves manual override and releases the divider after WAIT_CYCLES.
WAIT_CYCLES=4
FIRST_WRITE_CYCLE=4
ctrl_manual=$(( (WAIT_CYCLES << 8) | (RATIO << 4) | 0x7 ))
ctrl_track=$(( (WAIT_CYCLES << 8) | (RATIO << 4) | 0xB ))
WRITES="0:$ctrl_manual,6:$(( (16 << 8) | 1 )),2:$BAND,3:$FINE_CODE,4:32,0:$ctrl_track"
write_count=6

# FIRST PASS
# Up to the first feedback edge after the divider is released, to place the reference step.
first_stop=$(awk -v c=$FIRST_WRITE_CYCLE -v n=$write_count -v w=$WAIT_CYCLES \
    'BEGIN { printf "%.6e", 5e-9 + (c + 2 * n + w + 8) * 20e-9 + 25e-9 }')
$DECK loop --header "$HEADER" --stdcells "$STDCELLS" --netlist "$NETLIST" --top "$ROOT/spice/zintap_top.spice" \
    --cosim "$COSIM" --writes "$WRITES" --first-write-cycle $FIRST_WRITE_CYCLE --tstop "$first_stop" --tmax $TMAX --wrdata first.txt > "$RUN_DIR/first.cir"
run_ngspice first.cir
release=$("$ZMEAS" edges "$RUN_DIR/first.txt" 'v(div_rst)' --level "$LEVEL" --falling | tail -1) ||
    die "the divider was never released in the first pass"
first_fb=$("$ZMEAS" edges "$RUN_DIR/first.txt" 'v(fb)' --level "$LEVEL" --from "$release" | head -1) ||
    die "no feedback edge after the release in the first pass"
ref_start=5e-9
ref_edge=$("$ZMEAS" edges "$RUN_DIR/first.txt" 'v(ref)' --level "$LEVEL" --from "$release" | head -2 | tail -1)
release_edge=$("$ZMEAS" edges "$RUN_DIR/first.txt" 'v(ref)' --level "$LEVEL" --from 2e-9 --to "$release" | wc -l)
step=$(awk -v f="$first_fb" -v r="$ref_edge" -v late=$START_LATE 'BEGIN { printf "%.6e", f - late - r }')
echo "release at $release s, first feedback edge at $first_fb s, reference step $step s" >&2

# CLOSED LOOP
start=$(awk -v r="$ref_edge" -v s="$step" 'BEGIN { printf "%.6e", r + s }')
stop=$(awk -v t="$start" -v n=$CYCLES 'BEGIN { printf "%.6e", t + n * 20e-9 + 1e-9 }')
$DECK loop --header "$HEADER" --stdcells "$STDCELLS" --netlist "$NETLIST" --top "$ROOT/spice/zintap_top.spice" \
    --cosim "$COSIM" --writes "$WRITES" --first-write-cycle $FIRST_WRITE_CYCLE --tstop "$stop" --tmax $TMAX --wrdata loop.txt \
    --step-after="$release_edge" --step="$step" --ref-start=$ref_start > "$RUN_DIR/loop.cir"
run_ngspice loop.cir

# MEASUREMENTS
from_cycle=$(awk -v t="$start" 'BEGIN { printf "%.6e", t - 1e-9 }')
window_from=$(awk -v t="$start" -v n=$CYCLES -v w=$WINDOW 'BEGIN { printf "%.6e", t + (n - w) * 20e-9 }')
window_to=$(awk -v t="$start" -v n=$CYCLES 'BEGIN { printf "%.6e", t + n * 20e-9 }')
q_columns=$(printf "v(q%d)," 0 1 2 3 4 5 6 7)
"$ZMEAS" loop "$RUN_DIR/loop.txt" --ref 'v(ref)' --fb 'v(fb)' --ckr 'v(ckr)' --out 'v(clk_out)' \
    --flag 'v(lock_l)' --q "${q_columns%,}" --level "$LEVEL" --ratio $RATIO --fref $FREF \
    --window $WINDOW --from "$from_cycle" > "$RUN_DIR/loop.figures"
"$ZMEAS" tie "$RUN_DIR/loop.txt" 'v(clk_out)' --level "$LEVEL" --from "$window_from" --to "$window_to" \
    --period "$(awk -v t="$TARGET_HZ" 'BEGIN { printf "%.9e", 1 / t }')" > "$RUN_DIR/tie.figures"
"$ZMEAS" power "$RUN_DIR/loop.txt" 'v(vdd_ip)' 'i(vip)' --from "$window_from" --to "$window_to" > "$RUN_DIR/power.figures"

awk -F' = ' '$1 ~ /^(locked|lock_cycle|period_error_pct|code_min|code_max)$/' "$RUN_DIR/loop.figures"
awk -F' = ' '$1 == "tie_pp_ps"' "$RUN_DIR/tie.figures"
awk -F' = ' '$1 == "power_mw"' "$RUN_DIR/power.figures"
echo "preset_fine = $PRESET_FRACTION"
echo "preset_band = $BAND"
