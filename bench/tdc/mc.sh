#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
corner=${CORNER:-tt}
samples=${SAMPLES:-20}
out=$here/../../build/run/tdc/mc_$corner
mkdir -p "$out"
rm -f "$out"/seed*.txt

# Every path goes to full resolution here, so that the code widths below are exact.
run_seed() {
    CORNER=$corner MC=1 SEED=$1 RUN_TAG=seed$1 TDC_FULL_SEARCH=1 \
        bash "$here/run.sh" > "$out/seed$1.txt" 2> "$out/seed$1.log"
}
export -f run_seed
export here corner out

seq 1 "$samples" | xargs -P 2 -I{} bash -c 'run_seed {}' ||
    { echo "tdc mc: a sample failed (logs in $out)" >&2; exit 1; }

# WORST CASE OVER THE SET
for seed in $(seq 1 "$samples"); do
    f=$out/seed$seed.txt
    for name in step_ps missing_codes dnl_max_lsb; do
        grep -q "^$name = " "$f" || { echo "tdc mc: $name missing for seed $seed" >&2; exit 1; }
    done
done
cat "$out"/seed*.txt | awk '
    $1 == "step_ps" { if (n == 0 || $3 < smin) smin = $3; if (n == 0 || $3 > smax) smax = $3; n++ }
    $1 == "missing_codes" { if ($3 > miss) miss = $3 }
    $1 == "dnl_max_lsb" { if ($3 > dnl) dnl = $3 }
    $1 == "cpu_s" { cpu += $3 }
    $1 ~ /^threshold[0-7]_ps$/ {
        i = substr($1, 10, 1)
        if (i > 0 && (wmin == "" || $3 - last < wmin)) wmin = $3 - last
        last = $3
    }
    END {
        printf "samples = %d\nstep_min_ps = %.3f\nstep_max_ps = %.3f\n", n, smin, smax
        printf "missing_codes = %d\ndnl_max_lsb = %.4f\nwidth_min_ps = %.2f\n", miss, dnl, wmin
        printf "cpu_s = %.0f\n", cpu
    }'
