#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" tdc

[ -x "$ZMEAS" ] || die "zmeas is missing at $ZMEAS (make meas)"

deck=tdc_search.spice
thresholds=$RUN_DIR/thresholds.txt
supply=$RUN_DIR/supply.txt
rm -f "$thresholds" "$supply"

# SEARCH SETTINGS
# fb source delay is swept about the ref edge; the search window and resolution are in seconds
window=200e-12
resolution=0.2e-12
max_runs=120
# queries end the ref pulse after 2 ns, so that ckr retimes q near 2.9 ns
# instead of 10.9 ns; the drawn retiming flop needs 0.4 ns at tt to pass q on
query_ref_width=1.9e-9
query_stop=5.5e-9

read_q=""
update=""
for i in 0 1 2 3 4 5 6 7; do
    read_q+="  let q[$i] = v(q$i)[length(time) - 1]"$'\n'
    read_q+="  if abs(q[$i] - $VDD / 2) < 0.3 * $VDD"$'\n'"    echo \"unresolved q$i\""$'\n'"    quit 1"$'\n'"  end"$'\n'
    update+="  if q[$i] > $VDD / 2"$'\n'"    if x < hi[$i]"$'\n'"      let hi[$i] = x"$'\n'"    end"$'\n'
    update+="  else"$'\n'"    if x > lo[$i]"$'\n'"      let lo[$i] = x"$'\n'"    end"$'\n'"  end"$'\n'
done

cat > "$RUN_DIR/$deck" <<EOF
* zintap_tdc threshold search
.include $HEADER
.include $NETLIST
.include $STDCELLS

* SUPPLIES
vdd vdd 0 {vdd}
vtdc vdd_tdc 0 {vdd}
vss vss 0 0

* REFERENCE SIDE
* 50 MHz, rising at 0.3 ns and falling 10 ns later, so that ckr rises 10 ns after ref
vref ref_src 0 pulse(0 {vdd} 0.3n 100p 100p 9.9n 20n)
rref ref_src ref_in 50
xrefdrv ref_in vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4
xckr ref vss vss vdd vdd ckr sky130_fd_sc_hd__clkinv_2
* bang-bang detector pins and wire
cw_ref ref vss 15f
cw_ckr ckr vss 10f

* FEEDBACK SIDE
* held high past the search window so that a query has no falling fb edge
vfb fb_src 0 pulse(0 {vdd} 0.3n 100p 100p 14.9n 20n)
rfb fb_src fb_in 50
xfbdrv fb_in vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
cw_fb fb vss 12f

* DEVICE UNDER TEST
xtdc vdd_tdc vss ref fb ckr q0 q1 q2 q3 q4 q5 q6 q7 zintap_tdc

* LOGIC INPUTS
$(for i in 0 1 2 3 4 5 6 7; do
    echo "xload$i q$i vss vss vdd vdd logic$i sky130_fd_sc_hd__buf_1"
    echo "cw_q$i q$i vss 3f"
done)

.options method=trap
* default tolerances misplace a decision by up to 7 ps once the step grows to 250 ps
.options trtol=1 reltol=3e-4 klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* search state lives in the constant plot, so that destroy keeps it
let lo = unitvec(8) * (-$window)
let hi = unitvec(8) * $window
let q = unitvec(8)
let x = 0
let td = 0
let runs = 0
let j = 0

* whole cycle at zero source skew: port skew and supply power
tran 1p 20.5n 0 250p
meas tran tref when v(ref)=$VDD/2 rise=1
meas tran tfb when v(fb)=$VDD/2 rise=1
let skew = tfb - tref
echo "port_skew_s \$&skew"
wrdata $supply v(vdd_tdc) i(vtdc)
destroy all

* The early ref fall starts the delay-line reset while fb is still high, and
* the sampling latches hold their decisions until fb falls.
alter @vref[pulse] = [ 0 $VDD 0.3e-9 1e-10 1e-10 $query_ref_width 2e-8 ]

* bisection path by path; every query narrows every path that it informs
while j < 8
  while hi[j] - lo[j] > $resolution
    let x = (hi[j] + lo[j]) / 2
    let td = 0.3e-9 + x
    alter @vfb[pulse] = [ 0 $VDD \$&td 1e-10 1e-10 14.9e-9 2e-8 ]
    tran 1p $query_stop 0 250p
$read_q
    destroy all
$update
    let runs = runs + 1
    if runs > $max_runs
      echo "search_aborted"
      quit 1
    end
  end
  let j = j + 1
end

let k = 0
while k < 8
  let mid = (lo[k] + hi[k]) / 2
  echo "threshold_src \$&k \$&mid"
  let k = k + 1
end
echo "search_runs \$&runs"
.endc
.end
EOF

run_ngspice "$deck" tdc_search.log
log=$RUN_DIR/tdc_search.log

# PORT SKEW AND WINDOW CHECKS
skew=$(awk '$1 == "port_skew_s" { print $2 }' "$log")
[ -n "$skew" ] || die "port skew not measured (see $log)"
awk -v w="$window" '$1 == "threshold_src" && ($3 < -w * 0.999 || $3 > w * 0.999) { bad = 1 }
    END { exit bad }' "$log" || die "a threshold lies at the edge of the +-$window s window (see $log)"

# THRESHOLDS AT THE PORTS
awk -v skew="$skew" '$1 == "threshold_src" { printf "%d %.6e\n", $2, $3 + skew }' "$log" > "$thresholds"
[ "$(wc -l < "$thresholds")" -eq 8 ] || die "expected 8 thresholds in $log"

figures=$("$ZMEAS" tdc "$thresholds") || die "zmeas tdc failed on $thresholds"
power=$("$ZMEAS" power "$supply" 'v(vdd_tdc)' 'i(vtdc)' --from 0.3e-9 --to 20.3e-9) ||
    die "zmeas power failed on $supply"

echo "$figures"
awk '{ printf "threshold%d_ps = %.2f\n", $1, $2 * 1e12 }' "$thresholds"
echo "$power"
echo "runs: $(awk '$1 == "search_runs" { print $2 }' "$log"), port skew $skew s" >&2
