#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
MODEL=$ROOT/build/model/zintap_model
die() { echo "agreement: $*" >&2; exit 1; }

[ $# -eq 1 ] || die "usage: agreement.sh RUN_DIR"
run_dir=$1
preset=$run_dir/preset.env
cycles=$run_dir/loop.txt.cycles.csv
[ -s "$preset" ] || die "no $preset"
[ -s "$cycles" ] || die "no $cycles"

# MODEL BUILD
if [ ! -x "$MODEL" ] || [ -n "$(find "$ROOT/rtl" "$ROOT/model" "$ROOT/spice/zintap_dco.spice" -newer "$MODEL" -type f | head -1)" ]; then
    bash "$ROOT/model/build.sh" >&2 || die "the model did not build"
fi

# PRESET
# Read as plain assignments, never executed; every name must be there and numeric.
values=$(awk -F= '
    /^[[:space:]]*(#|$)/ { next }
    {
        name = $1; value = substr($0, length($1) + 2)
        gsub(/^[[:space:]]+|[[:space:]]+$/, "", name); gsub(/^["'\'' ]+|["'\'' ]+$/, "", value)
        if (name !~ /^[A-Z_][A-Z0-9_]*$/ || value !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "bad line " NR ": " $0 > "/dev/stderr"; bad = 1; exit }
        v[name] = value
    }
    END {
        if (bad) exit 1
        n = split("BAND FINE_CODE GAIN TDC_STEP_PS FINE_STEP_HZ RATIO LATE", need, " ")
        for (i = 1; i <= n; i++) {
            if (!(need[i] in v)) { print "no " need[i] > "/dev/stderr"; exit 1 }
            printf "%s ", v[need[i]]
        }
        print ""
    }' "$preset") || die "cannot read $preset"
read -r band fine_code gain tdc_step_ps fine_step_hz ratio late <<< "$values"
[ "$ratio" = 15 ] || die "the model's step runs at N = 15, the preset has RATIO $ratio"

# The DCO's frequency at the held preset codes in the loop deck, when the bench timed it
held_hz=
if [ -s "$run_dir/loop.meta" ]; then
    held_hz=$(awk '{ sub(/^[a-z0-9]*\./, "", $1) } $1 == "held_ok" && $3 + 0 == 1 { ok = 1 } $1 == "held_hz" { f = $3 }
        END { if (ok && f > 0) print f }' "$run_dir/loop.meta")
fi

trk_bits=$(awk '/^\.subckt zintap_dco/ { on = 1 } on && /^\+|^\.subckt/ { for (i = 1; i <= NF; i++) if ($i ~ /^trk[0-9]+$/) n++ }
    on && !/^\+|^\.subckt/ { exit } END { print n + 0 }' "$ROOT/spice/zintap_dco.spice")
[ "$trk_bits" -gt 0 ] || die "no trk ports on zintap_dco"

# FIT FROM THE LOOP BENCH
# A straight fine law at the preset band with the bench's own slope, through the held frequency at
# the preset code, an ideal tracking step, TDC thresholds from the bench's search when its folder
# holds them (else equal steps), and no DAC settling. FIT_JSON, when given, supplies thresholds,
# settling, divider delay and arbiter offset from a full fit at the same corner instead.
fit=$run_dir/agreement_fit.json
thresholds=
[ -s "$run_dir/thresholds.txt" ] && thresholds=$run_dir/thresholds.txt
python3 - "$fit" "$band" "$fine_code" "$fine_step_hz" "$tdc_step_ps" "$ratio" "$trk_bits" "${held_hz:-}" \
    "$thresholds" "${FIT_JSON:-}" <<'PY' || die "cannot write $fit"
import json, sys
out, band, fine_code, slope, step_ps, ratio, trk_bits, held, thresholds, base = sys.argv[1:]
band, trk_bits = int(float(band)), int(trk_bits)
slope, step = float(slope), float(step_ps) * 1e-12
if not (slope > 0 and step > 0 and 0 <= band < 16):
    sys.exit("agreement: fine slope, TDC step and band must be positive and in range")
centre = float(fine_code) / 256
f_centre = float(held) if held else int(ratio) * 50e6

# other bands half a fine span apart, only so that the law rises everywhere
bands = [[f_centre + (b - band) * 32 * slope + (c - centre) * slope for c in (0, 63)] for b in range(16)]
fit = {
    "corner": "loop",
    "dco": {"fine_codes": [0, 63], "bands_hz": bands, "trk_lsb_in_fine": 1 / (1 << trk_bits), "trk_bits": trk_bits,
            "settle_tau_s": 0.0, "settle_kick": -1.0},
    "divider": {"delay_s": 250e-12},
    "tdc": {"thresholds_s": [(i - 3.5) * step for i in range(8)]},
    "bbpfd": {"arbiter_offset_s": 0.0},
}
if thresholds:
    rows = [line.split() for line in open(thresholds) if line.strip()]
    if len(rows) != 8:
        sys.exit(f"agreement: {thresholds} holds {len(rows)} thresholds, not 8")
    fit["tdc"]["thresholds_s"] = [float(r[1]) for r in sorted(rows, key=lambda r: int(r[0]))]
if base:
    b = json.load(open(base))
    fit["dco"]["settle_tau_s"] = b["dco"]["settle_tau_s"]
    fit["dco"]["settle_kick"] = b["dco"]["settle_kick"]
    fit["divider"] = b["divider"]
    fit["bbpfd"] = b["bbpfd"]
    if not thresholds:
        fit["tdc"] = b["tdc"]
json.dump(fit, open(out, "w"), indent=1)
PY
echo "agreement: band $band, FINE $fine_code, GAIN $gain, ${held_hz:-no held} Hz at the preset," \
    "thresholds ${thresholds:-of equal ${tdc_step_ps} ps steps}" >&2

# LOCK POINTS
# Each loop settles where its own TDC balances, which for the transistors lies tens of ps from
# the aligned edges that the bench's step is taken from. Each error is therefore taken from its
# own loop's lock point (the mean of its last 10 cycles), and the model is given the same step
# from its lock point as the transistors had from theirs.
late_ps=$(awk -v x="$late" 'BEGIN { printf "%.3f", x * 1e12 }')
bench_lock=$(awk -F, 'FNR > 1 && $1 ~ /^[0-9]+$/ && $3 != "" { e[$1] = $3; if ($1 + 0 > last) last = $1 + 0; n++ }
    END { if (n < 30) exit 1; for (k = last - 9; k <= last; k++) { if (!(k in e)) exit 1; s += e[k] } printf "%.3f", s / 10 }' \
    "$cycles") || die "fewer than 30 cycles, or a gap in the last 10, in $cycles"
model_step() {     # late_ps cycles output
    "$MODEL" step --fit "$fit" --band "$band" --fine-code "$fine_code" --gain "$gain" --late-ps "$1" --cycles "$2" \
        > "$3" 2> "$3.err" || die "the model's step failed (see $3.err)"
}
model_step "$late_ps" 80 "$run_dir/agreement_lock.txt"
model_lock=$(awk '/^[0-9]/ { e[$1] = $2; n++ } END { if (n < 80) exit 1; for (k = 70; k < 80; k++) s += e[k]; printf "%.3f", s / 10 }' \
    "$run_dir/agreement_lock.txt") || die "the model's lock run is short (see $run_dir/agreement_lock.txt)"
model_late=$(awk -v l="$late_ps" -v b="$bench_lock" -v m="$model_lock" 'BEGIN { printf "%.3f", l - b + m }')
applied_ps=$(awk -v l="$late_ps" -v b="$bench_lock" 'BEGIN { printf "%.3f", l - b }')
awk -v a="$applied_ps" 'BEGIN { exit !(a > 0) }' ||
    die "the transistors' lock point ($bench_lock ps) is not before the step ($late_ps ps), so no step was applied"
echo "agreement: lock points $bench_lock ps (transistors) and $model_lock ps (model), step applied $applied_ps ps," \
    "model step from $model_late ps" >&2

# MODEL STEP
model_step "$model_late" 30 "$run_dir/agreement_model.txt"

# COMPARISON
# Each error from its own lock point, averaged over the 8 cycles ending at each cycle from 7 to 29;
# peak difference as a share of the step applied from the lock point. The bench's cycle 0 is the
# feedback edge against the reference before it was moved, so its cycle k + 1 is the model's k.
awk -v late="$applied_ps" -v table="$run_dir/agreement.txt" -v bench_lock="$bench_lock" -v model_lock="$model_lock" '
    FNR == 1 { file++ }
    file == 1 && /^[0-9]/ { model[$1] = $2 - model_lock; nm++ }
    file == 2 && FNR > 1 { split($0, f, ","); if (f[1] ~ /^[0-9]+$/ && f[1] > 0 && f[3] != "") { bench[f[1] - 1] = f[3] - bench_lock; nb++ } }
    END {
        for (k = 0; k < 30; k++)
            if (!(k in model) || !(k in bench)) { printf "agreement: cycle %d is missing (model %d, bench %d cycles)\n", k, nm, nb > "/dev/stderr"; exit 1 }
        print "# cycle model_ps bench_ps model_mean8_ps bench_mean8_ps, each from its own lock point" > table
        peak = 0
        for (k = 0; k < 30; k++) {
            line = k " " model[k] " " bench[k]
            if (k >= 7) {
                sm = sb = 0
                for (j = k - 7; j <= k; j++) { sm += model[j]; sb += bench[j] }
                d = (sm - sb) / 8; if (d < 0) d = -d
                if (d > peak) { peak = d; at = k }
                line = line sprintf(" %.3f %.3f", sm / 8, sb / 8)
            }
            print line > table
        }
        printf "agreement: peak difference %.2f ps at cycle %d\n", peak, at > "/dev/stderr"
        printf "model_error_pct = %.2f\n", 100 * peak / late
    }' "$run_dir/agreement_model.txt" "$cycles" || die "the comparison failed"
