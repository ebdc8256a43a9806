#!/usr/bin/env bash
# Usage: CORNER=ff bash bench/flow/clock_to_q.sh (tt, ss or ff)
set -euo pipefail
shopt -s inherit_errexit
source "$(dirname "$0")/../common/env.sh" flow_clock_to_q

# STIMULUS
# ref rises at 2 ns and then every 20 ns; ckr is its inverse through the top level's buffers.
# fb rises with ref at 2 ns, which leaves the PFD idle, then at these offsets from each
# reference edge from 22 ns, so that every retimed output rises and falls at least once:
#   0: +1 ns (q and lead 1)     1: -1 ns (q and lead 0)      2: +1 ns
#   3: +12 ns (up 1 at ckr)     4: +1 ns (up 0)              5: +1 and +5 ns (dn 1)
#   6: none (dn 0, lead 0)      7: -1 ns (q 0)               8: +1 ns (q and lead 1)
offsets="1 -1 1 12 1 1,5 none -1 1"
t_stop=205e-9

fb_points=$(awk -v offsets="$offsets" 'BEGIN {
    n = split(offsets, cycle, " ")
    edges[1] = 2e-9; count = 1
    for (k = 1; k <= n; k++) {
        if (cycle[k] == "none") continue
        m = split(cycle[k], shift, ",")
        for (j = 1; j <= m; j++) edges[++count] = 22e-9 + (k - 1) * 20e-9 + shift[j] * 1e-9
    }
    printf "0 0"
    for (i = 1; i <= count; i++)
        printf " %.4e 0 %.4e {vdd} %.4e {vdd} %.4e 0", edges[i], edges[i] + 50e-12, edges[i] + 2e-9, edges[i] + 2.05e-9
}')

outputs="q0 q1 q2 q3 q4 q5 q6 q7 up dn lead"
deck=clock_to_q.spice
cat > "$RUN_DIR/$deck" <<EOF
* retiming clock-to-output of zintap_tdc and zintap_bbpfd, $CORNER
.include $HEADER
.include $NETLIST
.include $STDCELLS

vdd vdd 0 {vdd}
vss vss 0 0

* REFERENCE AND CKR
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rref ref_src ref_in 50
xrefin ref_in vss vss vdd vdd ref_b sky130_fd_sc_hd__clkinv_2
xrefdrv ref_b vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4
xckrdrv ref_b vss vss vdd vdd ckr sky130_fd_sc_hd__clkbuf_4
cw_ref_b ref_b vss 3f
cw_ref ref vss 12f
cw_ckr ckr vss 25f

* FEEDBACK
vfb fb_src 0 pwl($fb_points)
rfb fb_src fb_in 50
xfbdrv fb_in vss vss vdd vdd fb sky130_fd_sc_hd__buf_2
cw_fb fb vss 15f

* BLOCKS
xtdc vdd vss ref fb ckr q0 q1 q2 q3 q4 q5 q6 q7 zintap_tdc
xpfd vdd vss ref fb ckr up dn lead zintap_bbpfd

* LOGIC INPUTS
$(for out in $outputs; do
    echo "xload_$out $out vss vss vdd vdd ${out}_logic sky130_fd_sc_hd__buf_1"
    echo "cw_$out $out vss 3f"
done)

.options method=trap
.tran 5p $t_stop 0 10p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata clock_to_q.txt v(ckr) $(for out in $outputs; do printf 'v(%s) ' "$out"; done)
.endc
.end
EOF

run_ngspice "$deck"
[ -s "$RUN_DIR/clock_to_q.txt" ] || die "ngspice wrote no waveforms"

# EDGES
# Each output crossing of half the supply is paired with the last ckr rise before it. Every
# output must rise and fall at least as often as the stimulus makes it, else the run fails.
# A flop's first edge depends on its start state, so the counts are lower bounds.
python3 - "$RUN_DIR/clock_to_q.txt" "$VDD" "$CORNER" <<'EOF'
import sys

path, vdd, corner = sys.argv[1], float(sys.argv[2]), sys.argv[3]
rows = [line.split() for line in open(path)]
names = [name.lower() for name in rows[0]]
data = [[float(value) for value in row] for row in rows[1:]]
time = [row[0] for row in data]
columns = {name: [row[index] for row in data] for index, name in enumerate(names) if name != "time"}

def crossings(values, level):
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1] - level, values[i] - level
        if a < 0 <= b or a >= 0 > b:
            t = time[i - 1] + (time[i] - time[i - 1]) * (-a) / (b - a)
            found.append((t, "rise" if b >= 0 else "fall"))
    return found

ckr_rises = [t for t, sense in crossings(columns["v(ckr)"], vdd / 2) if sense == "rise"]
expected = {"q": (2, 2), "up": (1, 1), "dn": (1, 1), "lead": (2, 2)}
results = {"tdc": [], "pfd": []}
failed = False
for name in ["q%d" % i for i in range(8)] + ["up", "dn", "lead"]:
    values = columns["v(%s)" % name]
    lows, highs = crossings(values, 0.2 * vdd), crossings(values, 0.8 * vdd)
    # skip the settling of the first cycles, before the first full reference period
    edges = [(t, sense) for t, sense in crossings(values, vdd / 2) if t > 21e-9]
    rises = sum(1 for _, sense in edges if sense == "rise")
    falls = len(edges) - rises
    least = expected["q" if name.startswith("q") else name]
    if rises < least[0] or falls < least[1]:
        print("%s: %d rises and %d falls, fewer than %d and %d" % (name, rises, falls, *least), file=sys.stderr)
        failed = True
        continue
    for t, sense in edges:
        before = [c for c in ckr_rises if c < t]
        if not before or t - before[-1] > 2e-9:
            print("%s: %s at %.3f ns has no ckr rise within 2 ns before it" % (name, sense, t * 1e9), file=sys.stderr)
            failed = True
            continue
        low = max(x for x, s in lows if x <= t + 1e-12) if sense == "rise" else min(x for x, s in lows if x >= t - 1e-12)
        high = min(x for x, s in highs if x >= t - 1e-12) if sense == "rise" else max(x for x, s in highs if x <= t + 1e-12)
        block = "tdc" if name.startswith("q") else "pfd"
        results[block].append((t - before[-1], abs(high - low)))
if failed:
    sys.exit(1)
for block, found in results.items():
    delays = [d for d, _ in found]
    slews = [s for _, s in found]
    print("%s %s delay_ns %.3f %.3f slew_ns %.3f %.3f" % (
        corner, block, min(delays) * 1e9, max(delays) * 1e9, min(slews) * 1e9, max(slews) * 1e9))
EOF
