#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" dco_startup

# Band 7, fine 30, the middle of the range near 750 MHz at tt
band=7
fine=30
stop=6e-6
# Figures after enable: the band search starts at 1 us, acquisition near 4 us
probe_times="1e-6 2e-6 4e-6"
# Short disables before a second enable (en low for this long, in ns)
short_disables=${SHORT_DISABLES:-}

# DCO WITH RING1 AS A PORT
# The ring is held still through ring1, so that the gate line and the starve node can be
# read without the ripple of the running ring and with a long time step.
variant=$RUN_DIR/dco_held.spice
awk '
    /^\.subckt zintap_dco / { keep = 1; head = 1; sub(/zintap_dco /, "zintap_dco_held "); line = $0; next }
    keep && head && /^\+/ { print line; line = $0; next }
    keep && head { sub(/[ \t]+$/, "", line); print line " ring1"; head = 0 }
    keep && /^\.ends/ { print ".ends zintap_dco_held"; keep = 0; next }
    keep { print }
' "$NETLIST" > "$variant"
grep -q '^\.ends zintap_dco_held' "$variant" || die "no zintap_dco subcircuit in $NETLIST"
grep -q ' out ring1$' "$variant" || die "zintap_dco port list changed"

level() { if [ $(( ($1 >> $2) & 1 )) = 1 ]; then echo "{vdd}"; else echo 0; fi; }

# Enable time and en wave of one run. A short disable starts from the enabled DC point.
enable_wave() {
    awk -v w="$1" 'BEGIN {
        if (w == 0) { t = 100e-9; printf "%g [ 0 0 %g 0 %g $&vdd ]\n", t, t, t + 100e-12; exit }
        a = 100e-9; t = a + w * 1e-9
        printf "%g [ 0 $&vdd %g $&vdd %g 0 %g 0 %g $&vdd ]\n", t, a, a + 100e-12, t, t + 100e-12 }'
}

{
    cat <<EOF
DCO start-up through the filtered reference
.include $HEADER
.include $NETLIST
.include $variant
.include $STDCELLS

* SUPPLIES
vsup vdd 0 {vdd}
vdco vdd_dco 0 {vdd}
ven en_level 0 pwl(0 0 1 0)
xbuf_en en_level 0 0 vdd vdd on sky130_fd_sc_hd__buf_2

* CODES
EOF
    bit=0
    for name in band0 band1 band2 band3; do echo "v$name $name 0 $(level $band $bit)"; bit=$((bit + 1)); done
    bit=0
    for name in fine0 fine1 fine2 fine3 fine4 fine5; do echo "v$name $name 0 $(level $fine $bit)"; bit=$((bit + 1)); done
    for name in trk0 trk1 trk2 trk3; do echo "v$name $name 0 0"; done
    cat <<EOF

* OSCILLATOR PATH
xbias vdd 0 on iref zintap_bias
xdco vdd_dco 0 on iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5
+ trk0 trk1 trk2 trk3 dco_out ring1 zintap_dco_held
xhold ring1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout vdd 0 on dco_out clk_out zintap_outbuf
cw_iref iref 0 20f
cw_dco_out dco_out 0 8f
cw_fabric clk_out 0 0.5p

.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
let vdd = $VDD

* DC reference with en high
alter ven pwl = [ 0 \$&vdd 1 \$&vdd ]
op
let final_n = v(xdco.bias_n)
let final_f = v(xdco.iref_f)
let final_i = -i(vdco)
echo "FINAL \$&final_n \$&final_f \$&final_i"
destroy all

* One fine LSB on the starve node
alter vfine0 dc = $( [ $((fine & 1)) = 1 ] && echo 0 || echo "\$&vdd" )
op
let lsb_n = v(xdco.bias_n)
echo "LSB \$&lsb_n"
destroy all
alter vfine0 dc = $( [ $((fine & 1)) = 1 ] && echo "\$&vdd" || echo 0 )
EOF
    for low in 0 $short_disables; do
        read -r enable_at wave <<< "$(enable_wave "$low")"
        cat <<EOF
alter ven pwl = $wave
let peak_i = 1e9
let n1 = 1e9
let n2 = 1e9
let n3 = 1e9
tran 2n $(awk -v a="$enable_at" -v s="$stop" 'BEGIN { print a + s }') 0 5n
let supply = -i(vdco) - i(vsup)
meas tran peak_i max supply from=$enable_at
EOF
        k=1
        for t in $probe_times; do
            echo "meas tran n$k find v(xdco.bias_n) at=$(awk -v a="$enable_at" -v t="$t" 'BEGIN { print a + t }')"
            k=$((k + 1))
        done
        echo "echo \"RUN $low \$&peak_i \$&n1 \$&n2 \$&n3\""
        echo "wrdata startup_$low.txt v(xdco.iref_f) v(xdco.bias_n) v(xdco.kick) supply"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
} > "$RUN_DIR/startup.cir"

run_ngspice startup.cir startup.log
log=$RUN_DIR/startup.log
read -r final_n final_f final_i <<< "$(awk '/^FINAL/ { print $2, $3, $4 }' "$log")"
lsb_n=$(awk '/^LSB/ { print $2 }' "$log")
[ -n "$final_n" ] && [ -n "$lsb_n" ] || die "no DC reference in $log"

# FIGURES
# A meas that fails keeps an old value, so every run line must hold numbers only.
awk -v n="$final_n" -v i="$final_i" -v l="$lsb_n" -v times="$probe_times" '
    BEGIN { count = split(times, at, " "); lsb = l - n; if (lsb < 0) lsb = -lsb
            printf "startup_lsb_mv = %.4f\n", lsb * 1e3
            printf "startup_settled_ma = %.3f\n", i * 1e3 }
    /^RUN/ {
        runs++
        if (NF != 3 + count) { bad = 1; exit }
        for (k = 2; k <= NF; k++) if ($k !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ || $k + 0 == 1e9) { bad = 1; exit }
        name = $2 == 0 ? "" : sprintf("off%dns_", $2)
        printf "startup_%speak_ma = %.3f\n", name, $3 * 1e3
        for (k = 1; k <= count; k++) {
            label = sprintf("%gus", at[k] * 1e6)
            printf "startup_%serr_%s_mv = %.4f\n", name, label, ($(3 + k) - n) * 1e3
            printf "startup_%serr_%s_lsb = %.2f\n", name, label, ($(3 + k) - n) / lsb
        }
    }
    END { if (bad || runs == 0) { print "startup: unreadable RUN line" > "/dev/stderr"; exit 1 } }
' "$log" || die "no start-up figures in $log"

times > "$RUN_DIR/times.txt"
awk '{ for (i = 1; i <= 2; i++) { split($i, part, "m"); t += part[1] * 60 + part[2] } }
    END { printf "startup_cpu_s = %.0f\n", t }' "$RUN_DIR/times.txt"
