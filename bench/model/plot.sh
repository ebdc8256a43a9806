#!/usr/bin/env bash
# usage: bench/model/plot.sh PHASE_NOISE_TABLE OUTPUT.png
set -euo pipefail
table=$1
out=$2
command -v gnuplot > /dev/null || { echo "plot: gnuplot is not installed" >&2; exit 1; }
[ -s "$table" ] || { echo "plot: no phase noise table at $table" >&2; exit 1; }
grep -q '^# offset_hz dco tdc_noise quantization sigma_delta total' "$table" ||
    { echo "plot: $table is not a model phase noise table" >&2; exit 1; }

gnuplot <<PLOT
set terminal pngcairo size 900,600 font "sans,11"
set output "$out"
set grid
set logscale x
set format x "%.0s%c"
set xrange [1e4:2.5e7]
set yrange [-170:-50]
set xlabel "offset (Hz)"
set ylabel "phase noise at 750 MHz (dBc/Hz)"
set key top right
set title "Model estimate of phase noise by source, closed loop at tt, N = 15"
plot "$table" using 1:2 with lines lw 2 title "DCO through 1 - H", \
     "" using 1:3 with lines lw 2 title "TDC noise through H", \
     "" using 1:4 with lines lw 2 title "TDC quantization through H", \
     "" using 1:5 with lines lw 2 title "tracking sigma-delta through 1 - H", \
     "" using 1:6 with lines lw 3 lc rgb "black" title "total"
PLOT
