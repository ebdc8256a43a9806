#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" dco

[ -x "$ZMEAS" ] || die "zmeas is not built ($ZMEAS)"

target=750e6
low_end=500e6
ref_period=20e-9
half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
code_names="band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 trk0 trk1 trk2 trk3"
# The drift points are the two of -40, 27 and 125 C that the corner does not run at
drift_temps=$(awk -v t="$TEMP" 'BEGIN { n = split("-40 27 125", list, " ")
    for (i = 1; i <= n; i++) if (list[i] + 0 != t + 0) printf "%s ", list[i] }')
deck=$RUN_DIR/dco.cir
codes_deck=$RUN_DIR/dco_codes.cir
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
# A point is read up to 3 ns before the end of its nominal length. Unless its last edge is
# wanted (trim 0), the run stops 1.2 periods at the lower estimate after that time, which
# still holds the edge that closes the reading.
transient() {
    local name=$1 f_step=$2 f_length=$3 cycles=${4:-15} trim=${5:-1}
    cat <<EOF
let tmax = 1/(50*($f_step))
let read_$name = $cycles/($f_length) - 1e-9
print read_$name
let tstop = read_$name + 3e-9
EOF
    [ "$trim" = 1 ] && cat <<EOF
let tnext = read_$name + 1.2/($f_length)
if tnext < tstop
  let tstop = tnext
end
EOF
    cat <<EOF
tran \$&tmax \$&tstop 0 \$&tmax
set f_$name = 0
wrdata point_$name.txt v(dco_out) v(vdd_dco) i(vdco)
let t1 = -1
let t2 = -1
meas tran t1 when v(dco_out)=$half rise=4
meas tran t2 when v(dco_out)=$half rise=$(( cycles - 3 ))
if t1 > 0
  if t2 > t1
    let fnew = $(( cycles - 7 ))/(t2-t1)
    set f_$name = "\$&fnew"
  end
end
destroy all
EOF
}

# Fine code relative to the selected one, bit by bit from the vector 'fine'
fine_point() {
    local name=$1 offset=$2 trk=$3 f_step=$4 f_length=$5 cycles=${6:-34} trim=${7:-1} bit
    for bit in 0 1 2 3 4 5; do
        echo "let level = (floor((fine+$offset)/$((1 << bit))) - 2*floor((fine+$offset)/$((2 << bit))))*$VDD"
        echo "alter vfine$bit dc = \$&level"
    done
    for bit in 0 1 2 3; do
        echo "alter vtrk$bit dc=$(level $(( (trk >> bit) & 1 )))"
    done
    transient "$name" "$f_step" "$f_length" "$cycles" "$trim"
}

# Blocks and loads shared by both decks. The divider is represented by a kit
# inverter of about its input size and its clock buffer's gate load, because
# the whole divider costs three quarters of the simulation time and moves the
# frequency by under 1e-4.
circuit() {
    cat <<EOF
* SUPPLIES
vsup vdd 0 {vdd}
vdco vdd_dco 0 {vdd}
vhigh high 0 {vdd}

* CONTROL
* Static controls share one driver each: enables high, restart low.
xbuf_high high 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* OSCILLATOR PATH
xbias vdd 0 on iref zintap_bias
xdco vdd_dco 0 on iref $code_names dco_out zintap_dco
xdiv_in dco_out 0 0 vdd vdd div_clk_b sky130_fd_sc_hd__inv_2
xout vdd 0 on dco_out clk_out zintap_outbuf
cw_iref iref 0 20f
cw_dco_out dco_out 0 8f
cw_div_clk_b div_clk_b 0 10f
cw_fabric clk_out 0 0.5p

.save v(dco_out) v(vdd_dco) i(vdco)
.ic v(xdco.ring1)=0
* The plain Newton run that starts an operating point fails here after its 100 iterations, and
* gmin stepping solves it, so the plain run is left out.
.options method=trap klu reltol=2e-3 noopiter
EOF
}

# TUNING DECK
{
    cat <<EOF
DCO tuning bench: bands, frequency and power near 750 MHz, drift
.include $HEADER
.include $NETLIST
.include $STDCELLS

* CODES
* Static here, so sources drive the code lines through a driver's resistance, without the kit
* buffers of the code-activity deck.
EOF
    for name in $code_names; do
        echo "v$name ${name}_source 0 0"
        echo "r$name ${name}_source $name 1k"
    done
    circuit
    cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
EOF

    # PROBE
    # A short run at the lowest code sets the first point's step and length. It must see three
    # edges at band 0, fine 0, the slowest point at every corner. A 40 ps step is still over 50 a
    # cycle there.
    set_codes 0 0 0
    cat <<EOF
tran 4e-11 40e-9 0 4e-11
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
            transient b0_f63 "1.6*\$f_b0_f0" "\$f_b0_f0"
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

    # FREQUENCY AND POWER NEAR 750 MHZ
    # The drift's reference, at the default tolerance
    echo "option reltol=1e-3"
    # Its power is read up to the last edge, so this run keeps its whole length.
    fine_point lock 0 0 8e8 7e8 34 0
    echo "echo \"LOCK \$f_lock\""

    # DRIFT
    # The window allows -30% and +30% about the frequency at the corner's own temperature.
    for temp in $drift_temps; do
        echo "option temp=$temp"
        fine_point "drift_${temp/-/m}" 0 0 "1.3*\$f_lock" "0.7*\$f_lock" 24
    done

    # DISABLED SUPPLY CURRENT
    # At 125 C, where the wide lvt devices leak most, with the codes held at the lock point
    cat <<EOF
option temp=125
alter vhigh dc=0
let disabled = 1e9
op
let disabled = -i(vdco)
echo "DISABLED \$&disabled"
EOF
    echo ".endc"
    echo ".end"
} > "$deck"

run_ngspice dco.cir dco.log
selected=$(awk '/^SELECT/ { print $2, $3 }' "$RUN_DIR/dco.log")
[ -n "$selected" ] || die "no band reaches $target Hz (see $RUN_DIR/dco.log)"
read -r lock_band lock_fine <<< "$selected"
f_lock_estimate=$(awk '/^LOCK/ { print $2 }' "$RUN_DIR/dco.log")
[ -n "$f_lock_estimate" ] || die "no frequency at the code near $target Hz (see $RUN_DIR/dco.log)"
disabled=$(awk '/^DISABLED/ && $2 ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && $2 + 0 != 1e9 { print $2 }' "$RUN_DIR/dco.log")
[ -n "$disabled" ] || die "no disabled supply current (see $RUN_DIR/dco.log)"

# CODE ACTIVITY DECK
# At the band near 750 MHz: fine 31 and 32 held and toggled every 10 ns, the
# tracking LSB held and toggled at fine 31, tracking code 15 held at fine 31, and
# a fine step from 16 to 48. One time step for all, so that the integration error
# cancels in the differences. It gives 100 points a cycle, because at 50 the error left in
# one fine step was up to 3%, twice the tolerance of the tracking ratio.
toggle_points="hold31 hold32 hold31_trk1 hold31_trk15 toggle_fine toggle_trk step"
step_at=35e-9
# One whole toggle period, after the start-up of the ring and its bias lines. Three periods
# read the same figures within their scatter from one period to the next, at 1.6 times the CPU.
window_from=30e-9
window_to=50e-9
{
    cat <<EOF
DCO code activity bench: toggled codes against held codes, settling after a step
.include $HEADER
.include $NETLIST
.include $STDCELLS

* CODES
EOF
    # Kit buffers on the lines that toggle in some point, sources on the lines held in all
    for name in $code_names; do
        case $name in
            fine*|trk0)
                echo "v$name ${name}_level 0 dc 0 pulse(0 0 10n 50p 50p 9.95n 20n)"
                echo "xbuf_$name ${name}_level 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2" ;;
            *) echo "v$name ${name}_source 0 dc 0 pulse(0 0 10n 50p 50p 9.95n 20n)"
               echo "r$name ${name}_source $name 1k" ;;
        esac
    done
    circuit
    cat <<EOF
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol=1e-3
EOF
    for point in $toggle_points; do
        case $point in
            hold31) codes="31 0 31 0" ;;
            hold32) codes="32 0 32 0" ;;
            hold31_trk1) codes="31 1 31 1" ;;
            hold31_trk15) codes="31 15 31 15" ;;
            toggle_fine) codes="31 0 32 0" ;;
            toggle_trk) codes="31 0 31 1" ;;
            step) codes="16 0 48 0" ;;
        esac
        read -r fine_a trk_a fine_b trk_b <<< "$codes"
        code_a=$(( lock_band | fine_a << 4 | trk_a << 10 ))
        code_b=$(( lock_band | fine_b << 4 | trk_b << 10 ))
        bit=0
        for name in $code_names; do
            a=$(level $(( (code_a >> bit) & 1 )))
            b=$(level $(( (code_b >> bit) & 1 )))
            if [ "$point" = step ]; then
                echo "alter @v$name[pulse] = [ $a $b $step_at 50p 50p 1 2 ]"
            else
                echo "alter @v$name[pulse] = [ $a $b 10n 50p 50p 9.95n 20n ]"
            fi
            bit=$((bit + 1))
        done
        stop=$(awk -v t="$window_to" 'BEGIN { print t + 2e-9 }')
        [ "$point" = step ] && stop=72e-9
        cat <<EOF
let tmax = 1/(100*1.1*$f_lock_estimate)
tran \$&tmax $stop 0 \$&tmax
wrdata point_$point.txt v(dco_out)
destroy all
EOF
    done
    echo ".endc"
    echo ".end"
} > "$codes_deck"

run_ngspice dco_codes.cir dco_codes.log

# MEASUREMENT
# Band points from the fourth edge on, after start-up of the ring and its bias;
# points near 750 MHz from the tenth, since their differences are a few 1e-4.
first_edge() {
    "$ZMEAS" edges "$1" 'v(dco_out)' --level "$half" | sed -n "$2p"
}

# Mean frequency from the given edge to the point's read time, 3 ns before the end of its
# nominal length, with the phase there interpolated between edges. The ring is still speeding
# up in these windows, so a count of whole edges would jump by up to 0.5% with an edge that
# falls just inside the end.
frequency() {
    local file=$RUN_DIR/point_$1.txt skip=${2:-4} edges=${3:-21} read_at all
    [ -s "$file" ] || die "missing waveform $file"
    read_at=$(awk -v n="read_$1" '$1 == n && $2 == "=" { print $3 }' "$RUN_DIR/dco.log")
    [ -n "$read_at" ] || die "no read time for $1 in $RUN_DIR/dco.log"
    all=$("$ZMEAS" edges "$file" 'v(dco_out)' --level "$half") || die "zmeas edges failed on $file"
    awk -v to="$read_at" -v skip="$skip" -v least="$(( (edges - 1) / 2 ))" '
        { t[NR] = $1 }
        END {
            for (i = 1; i < NR; i++) if (t[i] <= to && t[i + 1] > to) b = i + (to - t[i]) / (t[i + 1] - t[i])
            if (NR < skip || !b || b - skip < least) exit 1
            printf "%.9e\n", (b - skip) / (to - t[skip])
        }' <<< "$all" || die "too few edges in $file"
}

# Mean frequency over the toggle window: the phase at each end of the window is
# interpolated between the edges around it.
window_frequency() {
    local file=$RUN_DIR/point_$1.txt edges
    [ -s "$file" ] || die "missing waveform $file"
    edges=$("$ZMEAS" edges "$file" 'v(dco_out)' --level "$half") || die "zmeas edges failed on $file"
    awk -v from="$window_from" -v to="$window_to" '
        { t[NR] = $1 }
        END {
            for (i = 1; i < NR; i++) {
                if (t[i] <= from && t[i + 1] > from) a = i + (from - t[i]) / (t[i + 1] - t[i])
                if (t[i] <= to && t[i + 1] > to) b = i + (to - t[i]) / (t[i + 1] - t[i])
            }
            if (!a || !b) exit 1
            printf "%.9e\n", (b - a) / (to - from)
        }' <<< "$edges" || die "edges of $file do not span the window"
}

# Settling after the step: the last period that is off its final value by more
# than 2% of the step, counted from the code edge.
settling() {
    local file=$RUN_DIR/point_step.txt edges
    [ -s "$file" ] || die "missing waveform $file"
    edges=$("$ZMEAS" edges "$file" 'v(dco_out)' --level "$half") || die "zmeas edges failed on $file"
    awk -v at="$step_at" '
        NR > 1 { n++; e[n] = $1; p[n] = $1 - last }
        { last = $1 }
        END {
            for (i = 1; i <= n; i++) {
                if (e[i] > at - 10e-9 && e[i] < at) { before += p[i]; nb++ }
                if (e[i] > 55e-9) { after += p[i]; na++ }
            }
            if (nb < 5 || na < 5) exit 1
            before /= nb; after /= na
            tol = 0.02 * (after > before ? after - before : before - after)
            if (tol < 1e-14) exit 1
            s = 0
            for (i = 1; i <= n; i++)
                if (e[i] > at && (p[i] - after > tol || after - p[i] > tol)) s = e[i] - at
            printf "%.2f\n", s * 1e9
        }' <<< "$edges" || die "no step seen in $file"
}

bands=$RUN_DIR/bands.txt
for band in $(seq 0 15); do
    for fine in 0 63; do
        f=$(frequency "b${band}_f${fine}" 4 9) || exit 1
        echo "$band $fine $f"
    done
done > "$bands.tmp"
mv "$bands.tmp" "$bands"
band_figures=$("$ZMEAS" bands "$bands") || die "zmeas bands failed"

f_lock=$(frequency lock 10)

lock_file=$RUN_DIR/point_lock.txt
start=$(first_edge "$lock_file" 10) || die "zmeas edges failed on $lock_file"
stop=$("$ZMEAS" edges "$lock_file" 'v(dco_out)' --level "$half" | tail -n 1) ||
    die "zmeas edges failed on $lock_file"
power=$("$ZMEAS" power "$lock_file" 'v(vdd_dco)' 'i(vdco)' --from "$start" --to "$stop") ||
    die "zmeas power failed"

drift=0
for temp in $drift_temps; do
    f=$(frequency "drift_${temp/-/m}" 10 12)
    drift=$(awk -v f="$f" -v n="$f_lock" -v d="$drift" 'BEGIN {
        x = 100 * (f - n) / n; if ((x < 0 ? -x : x) > (d < 0 ? -d : d)) d = x; printf "%.3f", d }')
done

for point in hold31 hold32 hold31_trk1 hold31_trk15 toggle_fine toggle_trk; do
    value=$(window_frequency "$point") || exit 1
    declare "f_$point=$value"
done
settle=$(settling) || exit 1

# FINE SPAN
# Fine span over the step to the next band, least over the bands that meet 500 to 750 MHz
fine_span=$(awk -v lo="$low_end" -v hi="$target" '
    $2 == 0 { f0[$1] = $3 } $2 == 63 { f63[$1] = $3 }
    END {
        m = -1
        for (b = 0; b < 15; b++)
            if (f63[b] >= lo && f0[b] <= hi) {
                r = (f63[b] - f0[b]) / (f0[b + 1] - f0[b])
                if (m < 0 || r < m) m = r
            }
        if (m < 0) exit 1
        printf "%.3f\n", m
    }' "$bands") || die "no band meets the output range"

# Fine step of the band centred nearest 500 MHz, for the tracking step's edge shift there
fine_step_low=$(awk -v f="$low_end" '
    $2 == 0 { f0[$1] = $3 } $2 == 63 { f63[$1] = $3 }
    END {
        for (b in f0) {
            d = (f0[b] + f63[b]) / 2 - f; if (d < 0) d = -d
            if (best == "" || d < best) { best = d; s = (f63[b] - f0[b]) / 63 }
        }
        printf "%.6e\n", s
    }' "$bands")

# FIGURES
for name in f_low_mhz f_high_mhz overlap_pct band_step_mhz fine_step_mhz; do
    value=$(awk -v n="$name" '$1 == n { print $3 }' <<< "$band_figures")
    [ -n "$value" ] || die "zmeas bands gave no $name"
    echo "$name = $value"
done
echo "fine_span_bands = $fine_span"
# Gain, tracking step, ratio, edge shifts and toggle shifts from the held points of the
# code-activity deck, which are read after the bias lines have settled. Points of the tuning
# deck are read from 13 ns after their start, too early for differences of one tracking step.
fine_lsb=$(awk -v a="$f_hold31" -v c="$f_hold32" 'BEGIN { printf "%.6e", c - a }')
# The tracking step is the mean over codes 0 to 15, because a single step is only about 1.5e-4
# of the frequency and its figure scatters by several percent.
trk_step=$(awk -v a="$f_hold31" -v t="$f_hold31_trk15" 'BEGIN { printf "%.6e", (t - a) / 15 }')
awk -v d="$trk_step" 'BEGIN { printf "trk_step_mhz = %.4f\n", d / 1e6 }'
awk -v l="$fine_lsb" 'BEGIN { printf "kdco_mhz_per_lsb = %.4f\n", l / 1e6 }'
awk -v d="$trk_step" -v l="$fine_lsb" 'BEGIN { printf "trk_ratio = %.4f\n", d / l }'
# Shift of the feedback edge when one tracking step is held for a reference cycle
awk -v a="$f_hold31" -v d="$trk_step" -v r="$ref_period" 'BEGIN { printf "trk_shift_750_ps = %.2f\n", r * d / a * 1e12 }'
awk -v d="$trk_step" -v l="$fine_lsb" -v s="$fine_step_low" -v f="$low_end" -v r="$ref_period" \
    'BEGIN { printf "trk_shift_500_ps = %.2f\n", r * d / l * s / f * 1e12 }'
# Magnitudes, since the rows hold them to a lone maximum
awk -v t="$f_toggle_fine" -v a="$f_hold31" -v c="$f_hold32" -v l="$fine_lsb" \
    'BEGIN { x = (t - (a + c) / 2) / l; printf "toggle_fine_lsb = %.4f\n", x < 0 ? -x : x }'
awk -v t="$f_toggle_trk" -v a="$f_hold31" -v c="$f_hold31_trk1" -v l="$fine_lsb" \
    'BEGIN { x = (t - (a + c) / 2) / l; printf "toggle_trk_lsb = %.4f\n", x < 0 ? -x : x }'
echo "settle_ns = $settle"
echo "drift_pct = $drift"
value=$(awk '$1 == "power_mw" { print $3 }' <<< "$power")
[ -n "$value" ] || die "zmeas power gave no power_mw"
echo "power_mw = $value"
awk -v i="$disabled" 'BEGIN { printf "disabled_ua = %.3g\n", i * 1e6 }'

awk -v b="$lock_band" -v c="$lock_fine" -v f="$f_lock" \
    'BEGIN { printf "code near 750 MHz: band %d fine %d trk 0 gives %.3f MHz\n", b, c, f / 1e6 }' >&2

# START-UP
bash "$(dirname "$0")/startup.sh" | grep -v '^startup_cpu_s' || die "start-up deck failed"

# LOWEST CODES SETTLED, HOT
bash "$(dirname "$0")/settled.sh" || die "settled deck failed"

# RUN TIME
# CPU of this script and every process that it waited for
times > "$RUN_DIR/times.txt"
cpu=$(awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); t += part[1] * 60 + part[2] } }
    END { printf "%.0f", t }' "$RUN_DIR/times.txt")
echo "cpu_s = $cpu"
