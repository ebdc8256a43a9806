#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" dco

[ -x "$ZMEAS" ] || die "zmeas is not built ($ZMEAS)"

target=750e6
half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
code_names="band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 trk0 trk1 trk2"
drift_points=$(awk -v t="$TEMP" 'BEGIN { if (t + 0 != -40) printf "cold "; if (t + 0 != 125) printf "hot" }')
deck=$RUN_DIR/dco.cir
rm -f "$RUN_DIR"/point_*.txt "$RUN_DIR/bands.txt"

level() { if [ "$1" = 1 ]; then echo "$VDD"; else echo 0; fi; }

set_codes() {
    local band=$1 fine=$2 trk=$3 bit=0 name
    local code=$(( band | fine << 4 | trk << 10 ))
    for name in $code_names; do
        echo "alter v$name dc=$(level $(( (code >> bit) & 1 )))"
        bit=$((bit + 1))
    done
}

# One transient a point: the step gives 50 points a cycle at the upper estimate
# of the frequency, the length the given number of cycles at the lower one.
# At ss the first output edge comes up to three cycles after the start.
# ngspice meas only steers the sweep; the figures come from zmeas on the
# written waveforms.
transient() {
    local name=$1 f_step=$2 f_length=$3 cycles=${4:-27}
    cat <<EOF
let tmax = 1/(50*($f_step))
let tstop = 2e-9 + $cycles/($f_length)
tran \$&tmax \$&tstop 0 \$&tmax
set f_$name = 0
wrdata point_$name.txt v(dco_out) v(vdd_dco) i(vdco)
let t1 = -1
let t2 = -1
meas tran t1 when v(dco_out)=$half rise=4
meas tran t2 when v(dco_out)=$half rise=24
if t1 > 0
  if t2 > t1
    let fnew = 20/(t2-t1)
    set f_$name = "\$&fnew"
  end
end
destroy all
EOF
}

# Fine code relative to the selected one, bit by bit from the vector 'fine'
fine_point() {
    local name=$1 offset=$2 trk=$3 f_step=$4 f_length=$5 bit
    for bit in 0 1 2 3 4 5; do
        echo "let level = (floor((fine+$offset)/$((1 << bit))) - 2*floor((fine+$offset)/$((2 << bit))))*$VDD"
        echo "alter vfine$bit dc = \$&level"
    done
    for bit in 0 1 2; do
        echo "alter vtrk$bit dc=$(level $(( (trk >> bit) & 1 )))"
    done
    transient "$name" "$f_step" "$f_length" 34
}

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
* Static controls share one driver each: enables and divide ratio 15 high, restart low.
xbuf_high high 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* OSCILLATOR PATH
xbias vdd 0 on iref zintap_bias
xdco vdd_dco 0 on iref $code_names dco_out zintap_dco
xdiv vdd 0 dco_out on on on off fb zintap_divider
xout vdd 0 on dco_out clk_out zintap_outbuf
cw_iref iref 0 20f
cw_dco_out dco_out 0 8f
cw_fb fb 0 15f
cw_fabric clk_out 0 0.5p

.save v(dco_out) v(vdd_dco) i(vdco)
.ic v(xdco.ring1)=0
.options method=trap klu reltol=2e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
EOF

    # PROBE
    # A short run at the lowest code sets the first point's step and length. It must see three
    # edges at band 0, fine 0, the slowest point at every corner.
    set_codes 0 0 0
    cat <<EOF
tran 2e-11 40e-9 0 2e-11
let t1 = -1
let t2 = -1
meas tran t1 when v(dco_out)=$half rise=2
meas tran t2 when v(dco_out)=$half rise=3
if t1 < 0
  echo "PROBE failed"
  quit 1
end
if t2 < t1
  echo "PROBE failed"
  quit 1
end
let fprobe = 1/(t2-t1)
set f_probe = "\$&fprobe"
destroy all
EOF

    # BANDS
    # Band b at fine 0 is predicted from the two bands below it, fine 63 from
    # fine 0 and the previous band's fine span.
    for band in $(seq 0 15); do
        below=$((band - 1))
        set_codes "$band" 0 0
        case $band in
            0) transient b0_f0 "1.15*\$f_probe" "0.85*\$f_probe" ;;
            1) transient b1_f0 "\$f_b0_f63" "\$f_b0_f0" ;;
            *) transient "b${band}_f0" "1.03*(2*\$f_b${below}_f0 - \$f_b$((band - 2))_f0)" \
                   "0.95*(2*\$f_b${below}_f0 - \$f_b$((band - 2))_f0)" ;;
        esac
        set_codes "$band" 63 0
        if [ "$band" = 0 ]; then
            transient b0_f63 "1.35*\$f_b0_f0" "\$f_b0_f0"
        else
            transient "b${band}_f63" "1.03*\$f_b${band}_f0*\$f_b${below}_f63/\$f_b${below}_f0" \
                "0.95*\$f_b${band}_f0*\$f_b${below}_f63/\$f_b${below}_f0"
        fi
    done

    # CODE NEAR 750 MHZ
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
if fine > 61
  let fine = 61
end
echo "SELECT \$&best \$&fine"
EOF
    for bit in 0 1 2 3; do
        echo "let level = (floor(best/$((1 << bit))) - 2*floor(best/$((2 << bit))))*$VDD"
        echo "alter vband$bit dc = \$&level"
    done

    # GAIN AND TRACKING STEP
    # The same step for every point here, so that the integration error cancels
    # in the differences, and the default tolerance, since a tracking step is
    # only 1.5e-4 of the frequency.
    echo "option reltol=1e-3"
    fine_point lock 0 0 8e8 7e8
    fine_point trk7 0 7 8e8 7e8
    fine_point fine_up 2 0 8e8 7e8

    # DRIFT
    # The bias current moves with temperature, so the window allows -30% and +30%.
    for name in $drift_points; do
        if [ "$name" = cold ]; then echo "option temp=-40"; else echo "option temp=125"; fi
        fine_point "$name" 0 0 "1.3*\$f_lock" "0.7*\$f_lock"
    done
    echo ".endc"
    echo ".end"
} > "$deck"

run_ngspice dco.cir dco.log
selected=$(awk '/^SELECT/ { print $2, $3 }' "$RUN_DIR/dco.log")
[ -n "$selected" ] || die "no band reaches $target Hz (see $RUN_DIR/dco.log)"
read -r lock_band lock_fine <<< "$selected"

# MEASUREMENT
# Band points from the fourth edge on, after start-up of the ring and its bias;
# points near 750 MHz from the tenth, since their differences are a few 1e-4.
first_edge() {
    "$ZMEAS" edges "$1" 'v(dco_out)' --level "$half" | sed -n "$2p"
}

frequency() {
    local file=$RUN_DIR/point_$1.txt skip=${2:-4} start out value
    [ -s "$file" ] || die "missing waveform $file"
    start=$(first_edge "$file" "$skip") || die "zmeas edges failed on $file"
    [ -n "$start" ] || die "too few edges in $file"
    out=$("$ZMEAS" period "$file" 'v(dco_out)' --level "$half" --from "$start" --min-edges 21) ||
        die "zmeas period failed on $file"
    value=$(awk '$1 == "freq_hz" { print $3 }' <<< "$out")
    [ -n "$value" ] || die "no frequency in $file"
    echo "$value"
}

bands=$RUN_DIR/bands.txt
for band in $(seq 0 15); do
    for fine in 0 63; do
        f=$(frequency "b${band}_f${fine}")
        echo "$band $fine $f"
    done
done > "$bands.tmp"
mv "$bands.tmp" "$bands"
band_figures=$("$ZMEAS" bands "$bands") || die "zmeas bands failed"

f_lock=$(frequency lock 10)
f_trk7=$(frequency trk7 10)
f_up=$(frequency fine_up 10)

lock_file=$RUN_DIR/point_lock.txt
start=$(first_edge "$lock_file" 10) || die "zmeas edges failed on $lock_file"
stop=$("$ZMEAS" edges "$lock_file" 'v(dco_out)' --level "$half" | tail -n 1) ||
    die "zmeas edges failed on $lock_file"
power=$("$ZMEAS" power "$lock_file" 'v(vdd_dco)' 'i(vdco)' --from "$start" --to "$stop") ||
    die "zmeas power failed"

drift=0
for name in $drift_points; do
    f=$(frequency "$name" 10)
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
awk -v a="$f_up" -v b="$f_lock" 'BEGIN { printf "kdco_mhz_per_lsb = %.4f\n", (a - b) / 2e6 }'
echo "drift_pct = $drift"
value=$(awk '$1 == "power_mw" { print $3 }' <<< "$power")
[ -n "$value" ] || die "zmeas power gave no power_mw"
echo "power_mw = $value"

awk -v b="$lock_band" -v c="$lock_fine" -v f="$f_lock" \
    'BEGIN { printf "code near 750 MHz: band %d fine %d trk 0 gives %.3f MHz\n", b, c, f / 1e6 }' >&2
