#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
die() { echo "trk_bits: $*" >&2; exit 1; }

# tracking width of the cosim shell: its override, else the logic's default
bits=$(sed -nE 's/.*\.TRK_BITS\s*\(\s*([0-9]+)\s*\).*/\1/p' "$root/rtl/zintap_cosim.sv" | head -1)
[ -n "$bits" ] ||
    bits=$(sed -nE 's/^\s*parameter\s+int\s+TRK_BITS\s*=\s*([0-9]+).*/\1/p' "$root/rtl/zintap_logic.sv" | head -1)
[ -n "$bits" ] || die "no TRK_BITS in rtl/zintap_cosim.sv or rtl/zintap_logic.sv"
[ "$bits" -ge 3 ] && [ "$bits" -le 4 ] || die "TRK_BITS = $bits, the benches take 3 or 4"
echo "$bits"
