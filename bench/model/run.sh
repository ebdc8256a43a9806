#!/usr/bin/env bash
set -euo pipefail
source "$(dirname "$0")/../common/env.sh" model

cpu_start=$(awk '{ print $14 + $15 + $16 + $17 }' /proc/$$/stat)

MODEL=$ROOT/build/model/zintap_model

# MODEL BUILD
# Rebuilt when the logic, the DCO netlist or the model's sources are newer than the binary.
if [ ! -x "$MODEL" ] || [ -n "$(find "$ROOT/rtl" "$ROOT/model" "$ROOT/spice/zintap_dco.spice" -newer "$MODEL" -type f | head -1)" ]; then
    bash "$ROOT/model/build.sh" || die "the model did not build"
fi

# FIT
# Under signoff the bench makes its own fit; make model passes FIT_JSON from make fit.
# The drift points serve only the temperature ramp, so this bench's own fit leaves them out.
if [ -n "${SIGNOFF_DIR:-}" ] || [ -z "${FIT_JSON:-}" ]; then
    FIT_JSON=$RUN_DIR/fit.json
    FIT_DIR=$RUN_DIR/fit
    mkdir -p "$FIT_DIR"
    if [ -n "${SIGNOFF_DIR:-}" ]; then
        SIGNOFF_DIR=$FIT_DIR FIT_JSON=$FIT_JSON FIT_DRIFT=0 bash "$ROOT/bench/model/fit.sh" >&2 || die "the fit failed"
    else
        CORNER=$CORNER VDD=$VDD TEMP=$TEMP RUN_TAG=model${RUN_TAG:+_$RUN_TAG} FIT_JSON=$FIT_JSON FIT_DRIFT=0 \
            bash "$ROOT/bench/model/fit.sh" >&2 || die "the fit failed"
    fi
else
    [ -s "$FIT_JSON" ] || die "no fit at $FIT_JSON (make fit CORNER=$CORNER)"
    FIT_DIR=${FIT_DIR:-${FIT_JSON%.json}}
    mkdir -p "$FIT_DIR"
fi

# NOISE
# The random jitter row is at the typical corner, so the noise estimate runs there alone,
# at the code that the fit found nearest 750 MHz (NOISE=1 adds it at other corners, NOISE=0 leaves it out).
# make model reuses the estimate beside its fit.
noise_args=()
if [ "${NOISE:-}" = 1 ] || { [ "$CORNER" = tt ] && [ "${NOISE:-}" != 0 ]; }; then
    noise=$FIT_DIR/noise.json
    if [ -z "${SIGNOFF_DIR:-}" ] && [ -s "$noise" ]; then
        echo "model: noise estimate from $noise" >&2
    elif [ ! -f "$ROOT/bench/noise/run.sh" ]; then
        echo "model: bench/noise/run.sh is missing, so there is no random jitter estimate" >&2
    else
        read -r band fine < <(python3 -c "import json, sys; c = json.load(open(sys.argv[1]))['dco']['code_750']; print(c[0], c[1])" \
            "$FIT_JSON") || die "no 750 MHz code in $FIT_JSON"
        rm -f "$noise"
        if [ -n "${SIGNOFF_DIR:-}" ]; then
            mkdir -p "$RUN_DIR/noise"
            SIGNOFF_DIR=$RUN_DIR/noise FIT_DIR=$FIT_DIR NOISE_BAND=$band NOISE_FINE=$fine \
                bash "$ROOT/bench/noise/run.sh" > "$RUN_DIR/noise.out" 2>&1 ||
                echo "model: the noise estimate failed (see $RUN_DIR/noise.out)" >&2
        else
            CORNER=$CORNER VDD=$VDD TEMP=$TEMP FIT_DIR=$FIT_DIR NOISE_BAND=$band NOISE_FINE=$fine \
                RUN_TAG=model${RUN_TAG:+_$RUN_TAG} bash "$ROOT/bench/noise/run.sh" > "$RUN_DIR/noise.out" 2>&1 ||
                echo "model: the noise estimate failed (see $RUN_DIR/noise.out)" >&2
        fi
    fi
    [ -s "$noise" ] && noise_args=(--noise "$noise" --psd "$RUN_DIR/phase_noise.txt")
fi

# COLD-START SURVEY
# At every corner, cold starts at every ratio from 1000 DCO phases over TDC threshold sets: the
# fit's own, the fit's own with its centre code narrowed to 4 ps about its middle, the corner's sets
# in tests/cases/model, and the TDC bench's 20 mismatch samples. The samples' searches (seeds 1 to
# 20, to 1 ps) are made by bench/model/tdc_samples.sh and committed; their key must match this
# run's extracted TDC, corner header, cells, search and ngspice. SURVEY=0 leaves it out.
survey_figures=""
if [ "${SURVEY:-}" != 0 ]; then
    survey=$RUN_DIR/survey
    mkdir -p "$survey"
    sets=$survey/thresholds.txt
    python3 - "$FIT_JSON" > "$sets" <<'PY' || die "no thresholds in $FIT_JSON"
import json, sys
t = json.load(open(sys.argv[1]))["tdc"]["thresholds_s"]
print("fit", *("%.4e" % x for x in t))
middle = (t[3] + t[4]) / 2
narrow = t[:3] + [middle - 2e-12, middle + 2e-12] + t[5:]
print("fit_narrow_centre", *("%.4e" % x for x in narrow))
PY
    [ "$CORNER" != ff ] || grep -v '^#' "$ROOT/tests/cases/model/narrow_centre_thresholds.txt" >> "$sets"
    awk -v corner="$CORNER" '!/^#/ && $1 == corner { $1 = ""; sub(/^ /, ""); print }' \
        "$ROOT/tests/cases/model/mismatch_thresholds.txt" >> "$sets"
    samples=$ROOT/tests/cases/model/tdc_sample_thresholds.txt
    [ -s "$samples" ] || die "no $samples (make tdc-samples)"
    stored=$(awk -v corner="$CORNER" '$1 == "key" && $2 == corner { print $3 }' "$samples")
    [ -n "$stored" ] || die "no key for $CORNER in $samples"
    key=$(python3 "$ROOT/bench/model/sample_key.py" --netlist "$NETLIST" --header "$HEADER" --stdcells "$STDCELLS" \
        --search "$ROOT/bench/tdc/search.py" --options "$TDC_SAMPLE_OPTIONS") || die "no key of this run's TDC sample inputs"
    [ "$key" = "$stored" ] ||
        die "the TDC samples in $samples were searched on another TDC, corner, cell set, search or ngspice (key $stored, this run $key): make tdc-layout tdc-samples"
    count=$(awk -v corner="$CORNER" '$1 == corner && $2 ~ /^tdc_sample_[0-9]+$/ && NF == 10 { $1 = ""; sub(/^ /, ""); print }' \
        "$samples" | tee -a "$sets" | wc -l)
    [ "$count" -eq 20 ] || die "$count TDC samples for $CORNER in $samples, not 20"
    "$MODEL" survey --fit "$FIT_JSON" --thresholds "$sets" --phases 1000 > "$RUN_DIR/survey.out" 2> "$RUN_DIR/survey.err" ||
        die "the cold-start survey failed (see $RUN_DIR/survey.err)"
    grep '^#' "$RUN_DIR/survey.out" | grep -v ': no lock in ' >&2 || true
    survey_figures=$(grep -E '^survey_[a-z_]+ = [-0-9.eE+]+$' "$RUN_DIR/survey.out") ||
        die "the cold-start survey printed no figures"
fi

# MODEL
# Exit 3 (no noise estimate) and 4 (a ratio without lock) leave those figures out, so their rows
# fail as not measured; a disagreement with the linear transfer (1) or a crash fails the run.
status=0
"$MODEL" signoff --fit "$FIT_JSON" "${noise_args[@]}" --sweep "$RUN_DIR/sweep" > "$RUN_DIR/model.out" 2> "$RUN_DIR/model.err" ||
    status=$?
cat "$RUN_DIR/model.err" >&2
grep '^#' "$RUN_DIR/model.out" >&2 || true
grep -vE '^#' "$RUN_DIR/model.out" | grep -E '^[a-z_]+ = [-0-9.eE+]+$' || true
[ -z "$survey_figures" ] || echo "$survey_figures"
awk -v start="$cpu_start" -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.0f\n", ($14 + $15 + $16 + $17 - start) / hz }' /proc/$$/stat
case $status in
    0) ;;
    3) echo "model: no random jitter estimate, so rj_ps is not printed" >&2 ;;
    4) echo "model: a ratio did not lock, so bw_min_mhz, bw_max_mhz, peaking_db and lock_us are not printed" >&2 ;;
    *) die "the model run failed (status $status)" ;;
esac
