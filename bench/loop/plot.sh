#!/usr/bin/env bash
# usage: bench/loop/plot.sh RUN_DIR OUTPUT.png
set -euo pipefail
run=$1
out=$2
command -v gnuplot > /dev/null || { echo "plot: gnuplot is not installed" >&2; exit 1; }
[ -s "$run/loop.txt.cycles.csv" ] && [ -s "$run/loop.txt" ] || { echo "plot: no loop run in $run" >&2; exit 1; }

# FINE CODE PER CYCLE
# Sampled 15 ns into each cycle, after the code register has moved: fine + trk/2^bits, with as
# many tracking bits as the run probed.
awk -F, 'NR > 1 { print $2 + 15e-9 }' "$run/loop.txt.cycles.csv" > "$run/plot.times"
awk 'NR == FNR { want[++n] = $1; next }
     FNR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; k = 1
                bits = 0; while (("v(trk" bits ")") in column) bits++
                next }
     k <= n && $1 >= want[k] {
         code = 0
         for (bit = 0; bit < 6; bit++) if ($(column["v(fine" bit ")"]) > level) code += 2 ^ bit
         for (bit = 0; bit < bits; bit++) if ($(column["v(trk" bit ")"]) > level) code += 2 ^ bit / 2 ^ bits
         print k - 1, code; k++ }' level=0.9 "$run/plot.times" "$run/loop.txt" > "$run/plot.fine"
awk -F, 'NR > 1 { print $1, $3, $4 }' "$run/loop.txt.cycles.csv" > "$run/plot.error"

gnuplot <<PLOT
set terminal pngcairo size 900,560 font "sans,11"
set output "$out"
set multiplot layout 2,1
set grid
set xrange [0:50]
set ylabel "phase error (ps)"
set y2label "TDC code"
set y2range [-0.5:8.5]
set y2tics 1
set ytics nomirror
plot "$run/plot.error" using 1:2 with linespoints pt 7 ps 0.6 title "t(fb) - t(ref)", \
     "$run/plot.error" using 1:3 axes x1y2 with steps title "TDC code"
set xlabel "reference cycle after the 50 ps step"
set ylabel "fine code (LSB)"
unset y2label
unset y2tics
plot "$run/plot.fine" using 1:2 with steps title "fine + tracking"
unset multiplot
PLOT
