#!/bin/bash
set -euo pipefail
# No corner bears at RTL, and under signoff the corner variables may be absent.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    export SIGNOFF_HEADER=${SIGNOFF_HEADER:-} SIGNOFF_NETLIST=${SIGNOFF_NETLIST:-}
    export SIGNOFF_CORNER=${SIGNOFF_CORNER:-tt} SIGNOFF_VDD=${SIGNOFF_VDD:-1.8} SIGNOFF_TEMP=${SIGNOFF_TEMP:-27}
fi
source "$(dirname "$0")/../common/env.sh" logic
cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

command -v verilator >/dev/null || die "verilator is not on PATH"
bench=$ROOT/bench/logic

# CLOSED-LOOP BENCH
trk_bits=$(bash "$bench/trk_bits.sh") || die "no tracking width"
rm -rf "$RUN_DIR/obj"
# The bench links the loop model's plant from model/src, which needs the trace library.
verilator --cc --exe --build --trace -j 1 -O2 \
    -CFLAGS "-O2 -std=c++17 -DTRK_BITS=$trk_bits -DZINTAP_TRK_BITS=$trk_bits -I$ROOT/model/src" \
    -Wno-fatal --top-module zintap_logic -GTRK_BITS="$trk_bits" -Mdir "$RUN_DIR/obj" -o tb_loop \
    "$ROOT/rtl/"zintap_*.sv "$bench/tb_loop.cpp" "$ROOT/model/src/"{json,fit,loop}.cpp \
    > "$RUN_DIR/verilator.log" 2>&1 || die "verilator build failed (see $RUN_DIR/verilator.log)"
"$RUN_DIR/obj/tb_loop" "$RUN_DIR" > "$RUN_DIR/tb_loop.out" 2> "$RUN_DIR/tb_loop.log" ||
    die "tb_loop failed (see $RUN_DIR/tb_loop.log)"
cat "$RUN_DIR/tb_loop.log" >&2
for figure in failures lms_fail_flagged latency_cycles; do
    grep -qE "^$figure = -?[0-9]+$" "$RUN_DIR/tb_loop.out" || die "tb_loop gave no $figure"
done

# RESET TEST
RESET_TEST_DIR=$RUN_DIR/reset bash "$bench/reset_test.sh" > "$RUN_DIR/reset.out" ||
    die "reset test failed"
grep -qE '^reset_unknown_outputs = [0-9]+$' "$RUN_DIR/reset.out" || die "reset test gave no figure"

cat "$RUN_DIR/tb_loop.out" "$RUN_DIR/reset.out"
awk -v start="$cpu_start" -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.1f\n", ($14 + $15 + $16 + $17 - start) / hz }' /proc/$$/stat

# A miss fails make test and make logic. Under signoff the figures are
# judged by their rows, so the script ends normally there.
failures=$(sed -n 's/^failures = //p' "$RUN_DIR/tb_loop.out")
flagged=$(sed -n 's/^lms_fail_flagged = //p' "$RUN_DIR/tb_loop.out")
unknown=$(sed -n 's/^reset_unknown_outputs = //p' "$RUN_DIR/reset.out")
if [ -z "${SIGNOFF_DIR:-}" ] && { [ "$failures" != 0 ] || [ "$flagged" != 1 ] || [ "$unknown" != 0 ]; }; then
    die "$failures bench misses, lms_fail_flagged = $flagged, $unknown unknown outputs after reset"
fi
