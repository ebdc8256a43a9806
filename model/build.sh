#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/model
die() { echo "model build: $*" >&2; exit 1; }

command -v verilator >/dev/null || die "verilator is not on PATH"
mkdir -p "$out"

# Benches at several corners may ask for the build at once, so they take turns.
exec 9> "$out/build.lock"
flock 9

# VERILATED LOGIC
# The tracking width follows the DCO's trk ports, and the logic takes it as TRK_BITS when it has
# that parameter; the fit is checked against it at run time.
trk_bits=${TRK_BITS:-$(awk '/^\.subckt zintap_dco/ { on = 1 } on && /^\+|^\.subckt/ { for (i = 1; i <= NF; i++) if ($i ~ /^trk[0-9]+$/) n++ }
    on && !/^\+|^\.subckt/ { exit } END { print n + 0 }' "$root/spice/zintap_dco.spice")}
[ "$trk_bits" -gt 0 ] || die "no trk ports on zintap_dco in spice/zintap_dco.spice"
verilator_params=()
if grep -qE 'parameter\s+int\s+TRK_BITS' "$root/rtl/zintap_logic.sv"; then
    verilator_params=(-GTRK_BITS=$trk_bits)
else
    port_bits=$(sed -nE 's/^\s*output\s+logic\s+\[([0-9]+):0\]\s+trk\b.*/\1/p' "$root/rtl/zintap_logic.sv")
    [ -n "$port_bits" ] || die "no trk port in rtl/zintap_logic.sv"
    [ $((port_bits + 1)) = "$trk_bits" ] || die "the logic has $((port_bits + 1)) tracking bits and the DCO $trk_bits"
fi
rm -rf "$out/obj"
verilator --cc --trace --build -j 2 -O2 -CFLAGS -O2 -Wno-fatal --top-module zintap_logic -Mdir "$out/obj" "${verilator_params[@]}" \
    "$root/rtl/"zintap_*.sv > "$out/verilator.log" 2>&1 || die "verilator failed (see $out/verilator.log)"

# FULL GAIN
# GAIN reads g with 5 fraction bits, which is up to 9% coarse at the low gains of some corners,
# so the model reads the LMS accumulator itself when its declaration is as expected.
include=$(verilator --getenv VERILATOR_ROOT)/include
flags=(-std=c++17 -O2 -DZINTAP_TRK_BITS=$trk_bits -I"$out/obj" -I"$include" -I"$include/vltstd" -I"$root/model/src")
lms=$root/rtl/zintap_lms.sv
acc_fraction=$(sed -nE 's/^\s*logic \[15:0\] gain_acc;.*g with ([0-9]+) fraction bits.*/\1/p' "$lms")
acc_drop=$(sed -nE 's/^\s*assign gain = gain_acc\[15:([0-9]+)\];.*/\1/p' "$lms")
if [ -n "$acc_fraction" ] && [ -n "$acc_drop" ] &&
    grep -q 'zintap_logic__DOT__u_lms__DOT__gain_acc;' "$out/obj/Vzintap_logic___024root.h"; then
    flags+=(-DZINTAP_GAIN_FRACTION=$acc_fraction -DZINTAP_GAIN_DROP=$acc_drop)
else
    echo "model build: the LMS accumulator was not found, so g is read from GAIN" >&2
fi

# MODEL AND TESTS
libs=("$out/obj/libVzintap_logic.a" "$out/obj/libverilated.a" -pthread -latomic)
sources=("$root/model/src/"{json,fit,loop,linear}.cpp)
g++ "${flags[@]}" "${sources[@]}" "$root/model/src/main.cpp" "${libs[@]}" -o "$out/zintap_model.new" && mv "$out/zintap_model.new" "$out/zintap_model" ||
    die "the model did not compile"
g++ "${flags[@]}" "${sources[@]}" "$root/model/tests/model_tests.cpp" "${libs[@]}" -o "$out/model_tests.new" && mv "$out/model_tests.new" "$out/model_tests" ||
    die "the model tests did not compile"
echo "model build: $out/zintap_model, $out/model_tests (trk $trk_bits bits)" >&2
