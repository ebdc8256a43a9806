#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
so=${COSIM_DIR:-$root/build/cosim}/zintap_cosim.so
work=${COSIM_CHECK_DIR:-$root/build/cosim_check}
cycles=140
die() { echo "cosim_check: $*" >&2; exit 1; }

[ -f "$so" ] || die "$so is missing (bash bench/logic/build_cosim.sh)"
trk_bits=$(bash "$root/bench/logic/trk_bits.sh") || die "no tracking width"
mkdir -p "$work"
cd "$work"
rm -f cosim_check.dat
printf 'set num_threads=1\n' > .spiceinit
python3 "$root/bench/logic/cosim_check.py" deck "$so" $cycles "$trk_bits" > cosim_check.cir
ngspice -b cosim_check.cir > cosim_check.log 2>&1 || die "ngspice failed (see $work/cosim_check.log)"
[ -s cosim_check.dat ] || die "no waveform table (see $work/cosim_check.log)"
python3 "$root/bench/logic/cosim_check.py" check cosim_check.dat $cycles "$trk_bits" 2> cosim_check.txt ||
    die "checks failed (see $work/cosim_check.txt)"
