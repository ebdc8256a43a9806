#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${RESET_TEST_DIR:-$root/build/reset_test}
die() { echo "reset_test: $*" >&2; exit 1; }

command -v iverilog >/dev/null || die "iverilog is not on PATH"
mkdir -p "$work"
trk_bits=$(bash "$root/bench/logic/trk_bits.sh") || die "no tracking width"
iverilog -g2012 -P tb_reset.TRK_BITS="$trk_bits" -o "$work/tb_reset.vvp" -s tb_reset \
    "$root/bench/logic/tb_reset.sv" "$root/rtl/"*.sv \
    > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log" >&2; die "iverilog failed"; }
vvp -n "$work/tb_reset.vvp" > "$work/vvp.log" 2> "$work/vvp.err" ||
    { cat "$work/vvp.log" "$work/vvp.err" >&2; die "vvp failed"; }
cat "$work/vvp.err" >&2
line=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/vvp.log") || die "no result in $work/vvp.log"
echo "$line"
