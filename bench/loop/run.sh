#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" loop

RATIO=15
FREF=50e6
TARGET_HZ=$(awk -v n=$RATIO -v f=$FREF 'BEGIN { printf "%.6e", n * f }')
LATE=50e-12
CYCLES=50
WINDOW=10
WAIT_CYCLES=10
FIRST_WRITE_CYCLE=4
TMAX=13.3p
LEVEL=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
COSIM=$ROOT/build/cosim/zintap_cosim.so

[ -f "$COSIM" ] || die "missing $COSIM (make cosim)"
[ -x "$ZMEAS" ] || die "missing $ZMEAS (make meas)"

# The run must load the logic build that existed when it started.
cp "$COSIM" "$RUN_DIR/zintap_cosim.so"
COSIM=$RUN_DIR/zintap_cosim.so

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

deck() { python3 "$ROOT/bench/loop/deck.py" "$@" --header "$HEADER" --stdcells "$STDCELLS" \
    --netlist "$NETLIST" --tmax "$TMAX" --vdd "$VDD"; }

# frequency of the DCO over one segment: file, segment start, segment end
segment_hz() {
    local from to
    from=$(awk -v s="$2" 'BEGIN { printf "%.6e", s + 25e-9 }')
    to=$(awk -v e="$3" 'BEGIN { printf "%.6e", e - 1e-9 }')
    "$ZMEAS" period "$1" 'v(dco_out)' --level "$LEVEL" --from "$from" --to "$to" --min-edges 6 |
        awk -F' = ' '$1 == "freq_hz" { print $2 }'
}

# run the DCO through segments "band:fine:trk:seconds,..." and print one frequency a segment
dco_run() {
    local name=$1 segments=$2 start=80e-9 t=80e-9 seg length hz
    deck dco --segments "$segments" --start $start --wrdata "$name.txt" > "$RUN_DIR/$name.cir"
    run_ngspice "$name.cir"
    for seg in ${segments//,/ }; do
        length=${seg##*:}
        end=$(awk -v t="$t" -v l="$length" 'BEGIN { printf "%.6e", t + l }')
        hz=$(segment_hz "$RUN_DIR/$name.txt" "$t" "$end") || die "no oscillation at ${seg%:*} in $name"
        echo "$hz"
        t=$end
    done
}

mhz() { awk -v f="$1" 'BEGIN { printf "%.3f", f / 1e6 }'; }

# PRESET BAND
# Four bands at fine 32 locate the target; the band then chosen keeps the fine code near mid-range.
# The scan runs downwards, because the ring's bias lines slew fastest at high current.
mapfile -t scan < <(dco_run preset_bands "15:32:0:60e-9,10:32:0:60e-9,5:32:0:60e-9,0:32:0:60e-9")
(( ${#scan[@]} == 4 )) || die "the band scan gave ${#scan[@]} of 4 frequencies"
echo "fine 32: band 0 $(mhz "${scan[3]}"), 5 $(mhz "${scan[2]}"), 10 $(mhz "${scan[1]}"), 15 $(mhz "${scan[0]}") MHz" >&2
guess=$(awk -v a="${scan[3]}" -v b="${scan[2]}" -v c="${scan[1]}" -v d="${scan[0]}" -v t="$TARGET_HZ" 'BEGIN {
    f[0] = a; f[1] = b; f[2] = c; f[3] = d; x = (t < a) ? 0 : 15
    for (i = 0; i < 3; i++) if (t >= f[i] && t <= f[i + 1]) x = 5 * (i + (t - f[i]) / (f[i + 1] - f[i]))
    printf "%d", x + 0.5 }')
low_band=$(( guess > 0 ? guess - 1 : 0 ))
high_band=$(( guess < 15 ? guess + 1 : 15 ))
mapfile -t near < <(dco_run preset_near "$high_band:16:0:60e-9,$guess:48:0:60e-9,$guess:16:0:60e-9,$low_band:48:0:60e-9")
(( ${#near[@]} == 4 )) || die "the fine slope run gave ${#near[@]} of 4 frequencies"
read -r BAND estimate < <(awk -v g=$guess -v lo=$low_band -v hi=$high_band -v t="$TARGET_HZ" \
    -v fhi="${near[0]}" -v f48="${near[1]}" -v f16="${near[2]}" -v flo="${near[3]}" 'BEGIN {
    slope = (f48 - f16) / 32
    best = g; x = 16 + (t - f16) / slope
    if (lo != g) { y = 48 + (t - flo) / slope; if ((y - 32) ^ 2 < (x - 32) ^ 2) { best = lo; x = y } }
    if (hi != g) { y = 16 + (t - fhi) / slope; if ((y - 32) ^ 2 < (x - 32) ^ 2) { best = hi; x = y } }
    printf "%d %.3f\n", best, x }')
echo "band $BAND, fine code near $estimate" >&2

# PRESET FINE CODE
# 150 periods at the two integer codes around the target, with the loop's loads and time step.
# The pair moves until the target lies between its codes, so that the fraction is interpolated.
low=$(awk -v x="$estimate" 'BEGIN { x = int(x); if (x < 0) x = 0; if (x > 62) x = 62; print x }')
for attempt in 1 2 3; do
    high=$((low + 1))
    mapfile -t fine < <(dco_run preset_fine_$attempt "$BAND:$low:0:230e-9,$BAND:$high:0:230e-9")
    (( ${#fine[@]} == 2 )) || die "the fine code run gave ${#fine[@]} of 2 frequencies"
    read -r FINE_CODE PRESET_FRACTION < <(awk -v a="${fine[0]}" -v b="${fine[1]}" -v t="$TARGET_HZ" -v c=$low 'BEGIN {
        x = c + (t - a) / (b - a); printf "%d %.4f\n", int(x * 256 + 0.5), x }')
    echo "fine $PRESET_FRACTION from $(mhz "${fine[0]}") MHz at $low and $(mhz "${fine[1]}") MHz at $high" >&2
    next=$(awk -v x="$PRESET_FRACTION" 'BEGIN { x = int(x); if (x < 0) x = 0; if (x > 62) x = 62; print x }')
    [ "$next" = "$low" ] && break
    low=$next
done
[ "$next" = "$low" ] || die "the preset fine code did not settle between two measured codes"
echo "preset: band $BAND fine $PRESET_FRACTION" >&2
(( FINE_CODE > 0 && FINE_CODE < 64 * 256 )) || die "preset fine code $PRESET_FRACTION is outside the fine range"

# REGISTER WRITES
# Manual override with enable first, so that bias and DCO settle at the preset codes while the
# rest is written; then LOCK (count 16, window 1), BAND, FINE, GAIN, and CTRL with start in
# tracking, which leaves manual override and releases the divider after WAIT_CYCLES.
ctrl_manual=$(( (WAIT_CYCLES << 8) | (RATIO << 4) | 0x7 ))
ctrl_track=$(( (WAIT_CYCLES << 8) | (RATIO << 4) | 0xB ))
WRITES="0:$ctrl_manual,6:$(( (16 << 8) | 1 )),2:$BAND,3:$FINE_CODE,4:32,0:$ctrl_track"

# CLOSED LOOP
deck loop --top "$ROOT/spice/zintap_top.spice" --cosim "$COSIM" --writes "$WRITES" \
    --first-write-cycle $FIRST_WRITE_CYCLE --wait-cycles $WAIT_CYCLES --cycles $CYCLES --late $LATE \
    --meta loop.meta --wrdata loop.txt > "$RUN_DIR/loop.cir"
run_ngspice loop.cir
[ -s "$RUN_DIR/loop.meta" ] || die "the loop run stopped before the reference step"

# MEASUREMENTS
edge=$(awk -F' = ' '$1 ~ /^edge *$/ { print $2 }' "$RUN_DIR/loop.meta")
[ -n "$edge" ] || die "no first feedback edge in loop.meta"
start=$("$ZMEAS" edges "$RUN_DIR/loop.txt" 'v(ref)' --level "$LEVEL" --from "$edge" | head -1)
window_from=$(awk -v t="$start" -v n=$CYCLES -v w=$WINDOW 'BEGIN { printf "%.6e", t + (n - w) * 20e-9 - 1e-9 }')
window_to=$(awk -v t="$start" -v n=$CYCLES 'BEGIN { printf "%.6e", t + n * 20e-9 - 1e-9 }')
q_columns=$(printf "v(q%d)," 0 1 2 3 4 5 6 7)
"$ZMEAS" loop "$RUN_DIR/loop.txt" --ref 'v(ref)' --fb 'v(fb)' --ckr 'v(ckr)' --out 'v(clk_out)' \
    --flag 'v(lock_l)' --q "${q_columns%,}" --level "$LEVEL" --ratio $RATIO --fref $FREF \
    --window $WINDOW --from "$(awk -v t="$start" 'BEGIN { printf "%.6e", t - 1e-9 }')" > "$RUN_DIR/loop.figures"
"$ZMEAS" tie "$RUN_DIR/loop.txt" 'v(clk_out)' --level "$LEVEL" --from "$window_from" --to "$window_to" \
    --period "$(awk -v t="$TARGET_HZ" 'BEGIN { printf "%.9e", 1 / t }')" > "$RUN_DIR/tie.figures"
"$ZMEAS" power "$RUN_DIR/loop.txt" 'v(vdd_ip)' 'i(vip)' --from "$window_from" --to "$window_to" > "$RUN_DIR/power.figures"
"$ZMEAS" power "$RUN_DIR/loop.txt" 'v(vdd_dig)' 'i(vdig)' --from "$window_from" --to "$window_to" > "$RUN_DIR/interface.figures"

# FIGURES
# The loop's power row needs the logic's share from OpenSTA, and its TIE row the extracted TDC,
# so this schematic run prints both under names of their own.
awk -F' = ' '$1 ~ /^(locked|lock_cycle|period_error_pct|code_min|code_max)$/' "$RUN_DIR/loop.figures"
awk -F' = ' '$1 == "tie_pp_ps" { print "tie_schematic_pp_ps = " $2 }' "$RUN_DIR/tie.figures"
awk -F' = ' '$1 == "power_mw" { print "analog_power_mw = " $2 }' "$RUN_DIR/power.figures"
awk -F' = ' '$1 == "power_mw" { print "interface_power_mw = " $2 }' "$RUN_DIR/interface.figures"
echo "preset_fine = $PRESET_FRACTION"
echo "preset_band = $BAND"
