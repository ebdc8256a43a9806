#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" dco_settled

# Band and fine codes at tracking code 0: the lowest frequencies, where the ring's current and
# so its swing are least
codes="0:0 0:32 0:63 1:0 1:32 2:0"
hot=125
ratio=10
# The ring's low level rises as the drains of its starving devices settle, over about the
# first 100 ns after a start. The codes are read from 120 ns for 67 ns, two divider periods
# at the slowest code (band 0, fine 0 at ss, about 340 MHz).
read_from=120e-9
stop=187e-9
step=30e-12
half=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
code_names="band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 trk0 trk1 trk2 trk3"

level() { if [ "$1" = 1 ]; then echo "$VDD"; else echo 0; fi; }

rm -f "$RUN_DIR"/settled_b*_f*.txt
{
    cat <<EOF
DCO settled at its lowest codes, hot, with the divider
.include $HEADER
.include $NETLIST
.include $STDCELLS

* SUPPLIES
vsup vdd 0 {vdd}
vhigh high 0 {vdd}

* CONTROL
xbuf_high high 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xbuf_low 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2

* RATIO, N = 8 + 4 p2 + 2 p1 + p0
vp0 p0 0 $(level $(( (ratio - 8) & 1 )))
vp1 p1 0 $(level $(( ((ratio - 8) >> 1) & 1 )))
vp2 p2 0 $(level $(( ((ratio - 8) >> 2) & 1 )))

* CODES
EOF
    for name in $code_names; do
        echo "v$name ${name}_source 0 0"
        echo "r$name ${name}_source $name 1k"
    done
    cat <<EOF

* OSCILLATOR PATH, wired and loaded as in the top level
xbias vdd 0 on iref zintap_bias
xdco vdd 0 on iref $code_names dco_out zintap_dco
xdiv vdd 0 dco_out p0 p1 p2 off fb zintap_divider
xout vdd 0 on dco_out clk_out zintap_outbuf
cw_iref iref 0 20f
cw_dco_out dco_out 0 8f
cw_fb fb 0 15f
cw_fabric clk_out 0 0.5p

.save v(dco_out) v(fb) v(clk_out)
.ic v(xdco.ring1)=0
.options method=trap klu reltol=2e-3 noopiter
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
option temp=$hot
EOF
    for point in $codes; do
        band=${point%:*}
        fine=${point#*:}
        code=$(( band | fine << 4 ))
        bit=0
        for name in $code_names; do
            echo "alter v$name dc=$(level $(( (code >> bit) & 1 )))"
            bit=$((bit + 1))
        done
        echo "tran $step $stop 0 $step"
        echo "wrdata settled_b${band}_f${fine}.txt v(dco_out) v(fb) v(clk_out)"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > "$RUN_DIR/settled.cir"

run_ngspice settled.cir settled.log

# A code is followed when dco_out crosses mid-supply, the divider gives one rising edge for every
# ten of the DCO's, within one, and clk_out gives one for each of the DCO's, from the read time on.
unfollowed=0
low_worst=
for point in $codes; do
    band=${point%:*}
    fine=${point#*:}
    file=$RUN_DIR/settled_b${band}_f${fine}.txt
    [ -s "$file" ] || die "missing waveform $file"
    read -r low low_time n_dco n_fb n_out <<< "$(awk -v from="$read_from" -v h="$half" '
        NR == 1 { next }
        $1 >= from {
            if (seen) {
                if (last_d >= h && $2 < h) fall = $1
                if (last_d < h && $2 >= h) {
                    nd++
                    if (fall && $1 - fall > low_time) low_time = $1 - fall
                }
                if (last_f < h && $3 >= h) nf++
                if (last_o < h && $4 >= h) no++
            }
            if (!seen || $2 < low) low = $2
            seen = 1; last_d = $2; last_f = $3; last_o = $4
        }
        END { if (!seen) exit 1; printf "%.4f %.3e %d %d %d\n", low, low_time, nd, nf, no }' "$file")" ||
        die "no samples after $read_from s in $file"
    followed=1
    if [ "$n_dco" -lt $(( 2 * ratio )) ] || [ $(( n_fb * ratio - n_dco )) -gt "$ratio" ] ||
        [ $(( n_dco - n_fb * ratio )) -gt "$ratio" ] || [ $(( n_out - n_dco )) -gt 1 ] ||
        [ $(( n_dco - n_out )) -gt 1 ]; then
        followed=0
        unfollowed=$((unfollowed + 1))
    fi
    low_worst=$(awk -v a="$low_worst" -v b="$low" 'BEGIN { print (a == "" || b > a ? b : a) }')
    awk -v b="$band" -v f="$fine" -v t="$hot" -v l="$low" -v lt="$low_time" -v d="$n_dco" -v n="$n_fb" \
        -v o="$n_out" -v ok="$followed" 'BEGIN { printf "band %d fine %d at %d C: dco_out low %s V, longest low %.2f ns, %d DCO, %d divider and %d clk_out edges, followed %d\n", b, f, t, l, lt * 1e9, d, n, o, ok }' >&2
done
echo "settled_unfollowed_codes = $unfollowed"
echo "settled_out_low_v = $low_worst"
