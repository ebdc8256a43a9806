#!/usr/bin/env bash
# usage: bench/dco/plot.sh RUN_DIR OUTPUT.png
set -euo pipefail
run=$1
out=$2
command -v gnuplot > /dev/null || { echo "plot: gnuplot is not installed" >&2; exit 1; }
[ -s "$run/bands.txt" ] || { echo "plot: no bands.txt in $run" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 900,600 font "sans,11"
set output "$out"
set grid
set xrange [0:63]
set xlabel "fine code"
set ylabel "frequency (MHz)"
set key off
set title "DCO bands 0 (bottom) to 15 (top) at fine 0 and 63, trk 0"
set arrow from 0,500 to 63,500 nohead dashtype 2 lc rgb "red"
set arrow from 0,750 to 63,750 nohead dashtype 2 lc rgb "red"
plot for [band=0:15] "$run/bands.txt" using (\$1 == band ? \$2 : 1/0):(\$3 / 1e6) with lines lw 2 lc band
PLOT
