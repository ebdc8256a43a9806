#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" bbpfd_restart
shopt -s inherit_errexit

[ -x "$ZMEAS" ] || die "zmeas not built at $ZMEAS"

# CELLS
# The top level, the divider and the BB-PFD are the real ones. The bias, TDC and output buffer
# are the behavioural stand-ins, and the DCO is a clock source of exact frequency behind kit
# drivers, written into each deck.
TOP=${TOP:-$ROOT/spice/zintap_top.spice}
SPICE=${SPICE:-$ROOT/spice}
cells=$RUN_DIR/restart_cells.spice
cat "$SPICE/zintap_divider.spice" "$SPICE/zintap_bbpfd.spice" > "$cells"
for cell in bias tdc outbuf; do
    cat "$ROOT/bench/behavioural/zintap_$cell.spice" >> "$cells"
done

# CASES
# name and DCO period: with N = 15, the feedback period is 1% short of the reference period,
# or 1% long.
cases=${CASES:-"fast 1.32e-9
slow 1.3466666667e-9"}

# STIMULUS
# The divider is held in restart from the start. div_rst falls 10.3 ns after the third
# reference edge, as from the logic on ckr, so the top level releases it on the fourth, and
# eight reference cycles follow.
period=20e-9
t_ref=5e-9
release=$(awk -v p="$period" -v t="$t_ref" 'BEGIN { printf "%.6e\n", t + 2 * p + 10.3e-9 }')
t_stop=$(awk -v p="$period" -v t="$t_ref" 'BEGIN { printf "%.6e\n", t + 12 * p }')
while read -r name dco_period; do
    {
        echo "bbpfd restart $name, $CORNER"
        echo ".include $HEADER"
        echo ".include $STDCELLS"
        echo ".include $cells"
        echo ".include $TOP"
        echo
        echo ".subckt zintap_dco vdd vss en iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5"
        echo "+ trk0 trk1 trk2 trk3 out"
        echo "vclock clock_src vss pulse(0 {vdd} 1n 30p 30p {$dco_period/2-30p} $dco_period)"
        echo "rload vdd iref 10k"
        echo "rclock clock_src clock_r 100"
        echo "xdrive1 clock_r vss vss vdd vdd clock_b sky130_fd_sc_hd__inv_2"
        echo "xdrive2 clock_b vss vss vdd vdd out sky130_fd_sc_hd__inv_4"
        echo ".ends zintap_dco"
        echo
        echo "vdd vdd 0 {vdd}"
        echo "vhigh high 0 {vdd}"
        echo "vlow low 0 0"
        echo "vref ref_src 0 pulse(0 {vdd} $t_ref 100p 100p {$period/2-100p} $period)"
        echo "rref ref_src ref_in 100"
        echo "vrst rst_src 0 pwl(0 {vdd} $release {vdd} {$release+50p} 0)"
        echo "rrst rst_src rst_r 100"
        echo "xrst rst_r 0 0 vdd vdd div_rst sky130_fd_sc_hd__buf_2"
        echo "xtop vdd 0 ref_in clk_out low low low low low low low low low low low low low low" \
             "high high high div_rst high high low ref ckr fb q0 q1 q2 q3 q4 q5 q6 q7 up dn lead zintap_top"
        echo "cout clk_out 0 0.5p"
        for out in up dn lead; do
            echo "x$out $out 0 0 vdd vdd ${out}_logic sky130_fd_sc_hd__buf_1"
        done
        echo
        echo ".options method=trap"
        echo ".control"
        echo "tran 5p $t_stop 0 20p"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "option numdgt=12"
        echo "wrdata restart_$name.dat v(ref) v(fb) v(ckr) v(up) v(dn) v(lead) v(xtop.rst_rt)"
        echo ".endc"
        echo ".end"
    } > "$RUN_DIR/restart_$name.cir"
    run_ngspice "restart_$name.cir"
done <<< "$cases"

# MEASUREMENT
# For each reference cycle after the release: fb edge minus reference edge, paired from the
# release, and the retimed up, dn and lead at the middle of the next ckr cycle.
level=$(awk -v v="$VDD" 'BEGIN { print v / 2 }')
edges() {
    "$ZMEAS" edges "$wave" "$@" --level "$level" || die "zmeas edges $wave $*"
}
while read -r name _; do
    wave=$RUN_DIR/restart_$name.dat
    [ -s "$wave" ] || die "no waveform for $name"
    release_edge=$(edges "v(xtop.rst_rt)" --falling | head -n 1)
    [ -n "$release_edge" ] || die "$name: the divider was not released"
    ref_edges=$(edges "v(ref)" --from "$release_edge")
    fb_edges=$(edges "v(fb)" --from "$release_edge")
    ckr_edges=$(edges "v(ckr)" --from "$release_edge")
    header=$(head -n 1 "$wave")
    awk -v name="$name" -v refs="$ref_edges" -v fbs="$fb_edges" -v ckrs="$ckr_edges" -v head="$header" \
        -v vdd="$VDD" 'BEGIN {
        nc = split(head, h, " ")
        for (i = 1; i <= nc; i++) col[h[i]] = i
        nr = split(refs, r, "\n"); nf = split(fbs, f, "\n"); nk = split(ckrs, k, "\n")
        if (nf < 6 || nk < 6) exit 1
    }
    NR > 1 { rows++; t[rows] = $1
      u[rows] = $col["v(up)"]; d[rows] = $col["v(dn)"]; l[rows] = $col["v(lead)"] }
    function at(x, v,   i) { for (i = 1; i <= rows; i++) if (t[i] >= x) return v[i] > vdd / 2 ? 1 : 0; exit 1 }
    END {
        # reference edge k+m pairs with fb edge m
        for (m = 1; m <= nf && m < nr; m++) {
            e = (f[m] - r[m]) * 1e12
            # first ckr edge after both, sampled 5 ns later
            for (j = 1; j <= nk; j++) if (k[j] > f[m] && k[j] > r[m]) break
            if (j > nk) break
            s = k[j] + 5e-9
            printf "%s_cycle%d: e_ps = %.1f up = %d dn = %d lead = %d\n", name, m, e, at(s, u), at(s, d), at(s, l)
            last = at(s, l)
        }
        printf "%s_lead_last = %d\n", name, last
    }' "$wave" || die "$name: too few edges after the release"
done <<< "$cases"
