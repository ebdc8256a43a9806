#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${COSIM_DIR:-$root/build/cosim}
die() { echo "build_cosim: $*" >&2; exit 1; }

command -v ngspice >/dev/null || die "ngspice is not on PATH"
command -v verilator >/dev/null || die "verilator is not on PATH"
trk_bits=$(bash "$root/bench/logic/trk_bits.sh") || die "no tracking width"
out_msb=$((20 + trk_bits))

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen names its output after a .v source; with only .sv sources the
# base name is empty, so it writes .so and _obj_dir. The -- keeps ngspice
# from parsing the Verilator options.
ngspice -- vlnggen --top-module zintap_cosim "$root/rtl/"*.sv > vlnggen.log 2>&1 ||
    die "vlnggen failed (see $out/vlnggen.log)"
[ -f .so ] || die "vlnggen made no library (see $out/vlnggen.log)"
mv .so zintap_cosim.so

# Three input vectors, because the shim sets a bit by an int shift (31 bits at most a port), and
# one output of 21 bits and the tracking code. The shim takes the ports in the order of inputs.h,
# which follows Verilator's storage types, so the order that the loop deck writes is checked here.
inputs=$(grep VL_DATA _obj_dir/inputs.h | sed -E 's/VL_DATA\([0-9]*,/VL_DATA(,/' | tr -d ' ' | paste -sd' ')
[ "$inputs" = "VL_DATA(,din,13,0) VL_DATA(,din_hold,14,0) VL_DATA(,din_bus,19,0)" ] ||
    die "inputs.h holds '$inputs', not din[13:0], din_hold[14:0] and din_bus[19:0] in that order"
grep -q "VL_DATA(,dout,$out_msb,0)" _obj_dir/outputs.h || die "outputs.h does not hold dout[$out_msb:0]"
[ "$(grep -c VL_DATA _obj_dir/outputs.h)" = 1 ] || die "outputs.h holds more than dout"
echo "build_cosim: $out/zintap_cosim.so" >&2
