#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" dco

[ -x "$ZMEAS" ] || die "zmeas is not built ($ZMEAS)"

target=750e6
half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
code_names="band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 trk0 trk1 trk2"
deck=$RUN_DIR/dco.cir
drift_points=$(awk -v t="$TEMP" 'BEGIN { if (t + 0 != -40) printf "cold "; if (t + 0 != 125) printf "hot" }')
rm -f "$RUN_DIR"/point_*.txt

# DECK
{
    cat <<EOF
DCO tuning bench: bands, gain and tracking step near 750 MHz, drift, power
.include $HEADER
.include $NETLIST
.include $STDCELLS

* SUPPLIES
vsup vdd 0 {vdd}
vdco vdd_dco 0 {vdd}
vhigh high 0 {vdd}

* CODES
EOF
    for name in $code_names; do
        echo "v$name ${name}_level 0 0"
        echo "xbuf_$name ${name}_level 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
    done
    cat <<EOF

* CONTROL
xbuf_bias_en high 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuf_dco_en high 0 0 vdd vdd dco_en sky130_fd_sc_hd__buf_2
xbuf_out_en high 0 0 vdd vdd out_en sky130_fd_sc_hd__buf_2
xbuf_p0 high 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
xbuf_p1 high 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xbuf_p2 high 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xbuf_rst 0 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_2

* OSCILLATOR PATH
xbias vdd 0 bias_en iref zintap_bias
xdco vdd_dco 0 dco_en iref $code_names dco_out zintap_dco
xdiv vdd 0 dco_out p0 p1 p2 div_rst fb zintap_divider
xout vdd 0 out_en dco_out clk_out zintap_outbuf
cw_iref iref 0 20f
cw_dco_out dco_out 0 8f
cw_fb fb 0 15f
cw_fabric clk_out 0 0.5p

.save v(dco_out) v(vdd_dco) i(vdco)
.ic v(xdco.ring1)=0
.options method=trap
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
set fstep = 6e8
set flength = 2.2e8
EOF

    # One transient a point. The time step and length follow the frequency of the
    # previous point (ngspice meas), so the sweep runs upwards in frequency; the
    # figures themselves come from zmeas on the written waveforms.
    level() { if [ "$1" = 1 ]; then echo "$VDD"; else echo 0; fi; }
    point() {
        local name=$1 band=$2 fine=$3 trk=$4 step=${5:-}
        local code=$(( band | fine << 4 | trk << 10 )) bit=0 name_bit
        for name_bit in $code_names; do
            echo "alter v$name_bit dc=$(level $(( (code >> bit) & 1 )))"
            bit=$((bit + 1))
        done
        tran_lines "$name" "$step"
    }
    tran_lines() {
        local name=$1 step=$2
        if [ -n "$step" ]; then
            echo "let tmax = $step"
            echo "let tstop = 2e-9 + 36/$target"
        else
            echo "let tmax = 1/(50*\$fstep)"
            echo "let tstop = 2e-9 + 30/\$flength"
        fi
        cat <<EOF
tran \$&tmax \$&tstop 0 \$&tmax
set f_$name = 0
wrdata point_$name.txt v(dco_out) v(vdd_dco) i(vdco)
let t1 = -1
let t2 = -1
meas tran t1 when v(dco_out)=$half rise=5
meas tran t2 when v(dco_out)=$half rise=25
if t1 > 0
  if t2 > t1
    let fnew = 20/(t2-t1)
    let fnext = 1.2*fnew
    set fstep = "\$&fnext"
    let fnext = 0.85*fnew
    set flength = "\$&fnext"
    set f_$name = "\$&fnew"
  end
end
destroy all
EOF
    }

    # BANDS
    for band in $(seq 0 15); do
        point "b${band}_f0" "$band" 0 0
        point "b${band}_f63" "$band" 63 0
    done

    # CODE NEAREST 750 MHZ
    # The band whose fine range is best centred on 750 MHz, the fine code by interpolation.
    echo "let best = -1"
    echo "let bestd = 2"
    echo "let bestx = 0"
    for band in $(seq 0 15); do
        cat <<EOF
let low = \$f_b${band}_f0
let high = \$f_b${band}_f63
if low < $target
  if high > $target
    let x = ($target - low)/(high - low)
    let d = abs(x - 0.5)
    if d < bestd
      let bestd = d
      let best = $band
      let bestx = x
    end
  end
end
EOF
    done
    cat <<EOF
if best < 0
  echo "SELECT none"
  quit 1
end
let fine = nint(63*bestx)
if fine < 2
  let fine = 2
end
if fine > 61
  let fine = 61
end
echo "SELECT \$&best \$&fine"
EOF
    for bit in 0 1 2 3; do
        echo "let level = (floor(best/$((1 << bit))) - 2*floor(best/$((2 << bit))))*$VDD"
        echo "alter vband$bit dc = \$&level"
    done
    fine_point() {
        local name=$1 offset=$2 trk=$3 bit
        for bit in 0 1 2 3 4 5; do
            echo "let level = (floor((fine+$offset)/$((1 << bit))) - 2*floor((fine+$offset)/$((2 << bit))))*$VDD"
            echo "alter vfine$bit dc = \$&level"
        done
        for bit in 0 1 2; do
            echo "alter vtrk$bit dc=$(level $(( (trk >> bit) & 1 )))"
        done
        tran_lines "$name" "$fixed_step"
    }

    # GAIN AND TRACKING STEP
    # Same fixed step for all, so that the integration error cancels in the differences.
    fixed_step=2.5e-11
    fine_point lock 0 0
    fine_point trk7 0 7
    fine_point fine_down -2 0
    fine_point fine_up 2 0

    # DRIFT
    for name in $drift_points; do
        if [ "$name" = cold ]; then echo "option temp=-40"; else echo "option temp=125"; fi
        fine_point "$name" 0 0
    done
    echo "option temp=$TEMP"
    echo ".endc"
    echo ".end"
} > "$deck"

run_ngspice dco.cir dco.log
selected=$(awk '/^SELECT/ { print $2, $3 }' "$RUN_DIR/dco.log")
[ -n "$selected" ] || die "no band reaches $target Hz (see $RUN_DIR/dco.log)"
read -r lock_band lock_fine <<< "$selected"

# MEASUREMENT
# Edges from the fifth on, after start-up of the ring and its bias.
frequency() {
    local file=$RUN_DIR/point_$1.txt start out
    [ -s "$file" ] || die "missing waveform $file"
    start=$("$ZMEAS" edges "$file" 'v(dco_out)' --level "$half" | sed -n 5p) ||
        die "zmeas edges failed on $file"
    [ -n "$start" ] || die "too few edges in $file"
    out=$("$ZMEAS" period "$file" 'v(dco_out)' --level "$half" --from "$start" --min-edges 21) ||
        die "zmeas period failed on $file"
    awk '$1 == "freq_hz" { print $3 }' <<< "$out"
}

bands=$RUN_DIR/bands.txt
: > "$bands"
for band in $(seq 0 15); do
    for fine in 0 63; do
        f=$(frequency "b${band}_f${fine}")
        [ -n "$f" ] || die "no frequency for band $band fine $fine"
        echo "$band $fine $f" >> "$bands"
    done
done
band_figures=$("$ZMEAS" bands "$bands") || die "zmeas bands failed"

f_lock=$(frequency lock)
f_trk7=$(frequency trk7)
f_down=$(frequency fine_down)
f_up=$(frequency fine_up)
power=$("$ZMEAS" power "$RUN_DIR/point_lock.txt" 'v(vdd_dco)' 'i(vdco)' \
    --from "$("$ZMEAS" edges "$RUN_DIR/point_lock.txt" 'v(dco_out)' --level "$half" | sed -n 5p)" \
    --to "$("$ZMEAS" edges "$RUN_DIR/point_lock.txt" 'v(dco_out)' --level "$half" | tail -n 1)") ||
    die "zmeas power failed"

drift=0
for name in $drift_points; do
    f=$(frequency "$name")
    drift=$(awk -v f="$f" -v n="$f_lock" -v d="$drift" 'BEGIN {
        x = 100 * (f - n) / n; if ((x < 0 ? -x : x) > (d < 0 ? -d : d)) d = x; printf "%.3f", d }')
done

# FIGURES
for name in f_low_mhz f_high_mhz overlap_pct band_step_mhz fine_step_mhz; do
    value=$(awk -v n="$name" '$1 == n { print $3 }' <<< "$band_figures")
    [ -n "$value" ] || die "zmeas bands gave no $name"
    echo "$name = $value"
done
awk -v a="$f_trk7" -v b="$f_lock" 'BEGIN { printf "trk_step_mhz = %.4f\n", (a - b) / 7e6 }'
awk -v a="$f_up" -v b="$f_down" 'BEGIN { printf "kdco_mhz_per_lsb = %.4f\n", (a - b) / 4e6 }'
echo "drift_pct = $drift"
value=$(awk '$1 == "power_mw" { print $3 }' <<< "$power")
[ -n "$value" ] || die "zmeas power gave no power_mw"
echo "power_mw = $value"

{
    echo "code near 750 MHz: band $lock_band fine $lock_fine trk 0, $(awk -v f="$f_lock" 'BEGIN { printf "%.3f", f / 1e6 }') MHz"
    echo "bands at fine 0 and 63 in $bands"
} >&2

# PLOT
if [ "$CORNER" = tt ] && [ -z "${SIGNOFF_DIR:-}" ]; then
    mkdir -p "$ROOT/doc/plots"
    python3 "$(dirname "$0")/plot_tuning.py" "$bands" "$ROOT/doc/plots/dco_tuning_tt.png" >&2 ||
        die "tuning plot failed"
fi
