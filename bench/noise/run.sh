#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" noise

if [ -n "${SIGNOFF_DIR:-}" ]; then
    FIT_DIR=${FIT_DIR:-$RUN_DIR}
else
    FIT_DIR=${FIT_DIR:-$ROOT/build/fit/$CORNER}
fi
mkdir -p "$FIT_DIR"

python3 "$ROOT/bench/noise/estimate.py" \
    --corner "$CORNER" --vdd "$VDD" --run-dir "$RUN_DIR" \
    --header "$HEADER" --netlist "$NETLIST" --stdcells "$STDCELLS" \
    --band "${NOISE_BAND:-}" --fine "${NOISE_FINE:-}" \
    --output "$FIT_DIR/noise.json" || die "noise estimate failed"
