# Run folder, corner header and cell netlist come from SIGNOFF_* under signoff, and are built here from make.

bench_name=$1
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
KIT=$PDK_ROOT/sky130A
STDCELLS=$KIT/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ZMEAS=$ROOT/build/bin/zmeas
LEAF_CELLS="zintap_bias zintap_dco zintap_divider zintap_tdc zintap_bbpfd zintap_outbuf"
# The threshold search of the TDC mismatch samples that the model's cold-start survey takes
TDC_SAMPLE_OPTIONS="--mode bench --resolution 1e-12 --no-power"

die() { echo "$bench_name: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] && [ -d "$KIT" ] || die "PDK_ROOT does not hold sky130A"
command -v ngspice >/dev/null || die "ngspice is not on PATH"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    RUN_DIR=$SIGNOFF_DIR
    HEADER=$SIGNOFF_HEADER
    NETLIST=$SIGNOFF_NETLIST
    CORNER=$SIGNOFF_CORNER
    VDD=$SIGNOFF_VDD
    TEMP=$SIGNOFF_TEMP
    SEED=${SIGNOFF_SEED:-}
else
    CORNER=${CORNER:-tt}
    case $CORNER in
        tt) process=tt; rc=typical; res=nom; cap=nom; vdd_default=1.8;  temp_default=27 ;;
        ss) process=ss; rc=high;    res=high; cap=high; vdd_default=1.71; temp_default=125 ;;
        ff) process=ff; rc=low;     res=low; cap=low; vdd_default=1.89; temp_default=-40 ;;
        *) die "unknown corner '$CORNER' (tt, ss or ff)" ;;
    esac
    VDD=${VDD:-$vdd_default}
    TEMP=${TEMP:-$temp_default}
    SEED=${SEED:-}
    mc=0
    [ "${MC:-0}" != 0 ] && { mc=1; SEED=${SEED:-1}; }
    RUN_DIR=$ROOT/build/run/$bench_name/$CORNER${RUN_TAG:+_$RUN_TAG}
    mkdir -p "$RUN_DIR"
    HEADER=$RUN_DIR/header.spice
    models=$KIT/libs.tech/combined
    rcname=res_${rc}__cap_${rc}
    [ "$rc" = typical ] && rcname=res_typical__cap_typical
    {
        echo "* $CORNER"
        echo ".param MC_MM_SWITCH=$mc"
        echo ".param MC_PR_SWITCH=0"
        echo ".param corner_factor=1"
        echo ".param process_mc_factor=1"
        echo ".param mismatch_factor=1"
        for f in parameters_fet_$process parameters_res_$res parameters_cap_$cap \
                 models_global models_fet models_bjt models_diodes models_resistors models_capacitors; do
            echo ".include $models/continuous/$f.spice"
        done
        echo ".include $models/corners/$process.spice"
        echo ".include $models/corners/$process/specialized_cells.spice"
        echo ".include $models/rescap/$rcname.spice"
        echo ".include $models/rescap/${rcname}__lin.spice"
        [ -n "$SEED" ] && echo ".option seed=$SEED"
        echo ".temp $TEMP"
        echo ".param vdd=$VDD"
    } > "$HEADER"
    NETLIST=$RUN_DIR/cells.spice
    : > "$NETLIST"
    for cell in $LEAF_CELLS; do
        [ -f "$ROOT/spice/$cell.spice" ] && cat "$ROOT/spice/$cell.spice" >> "$NETLIST"
    done
fi

mkdir -p "$RUN_DIR"
# Replaced in one step, because two benches can share a run folder and start ngspice at once
cat > "$RUN_DIR/.spiceinit.$$" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
INIT
mv -f "$RUN_DIR/.spiceinit.$$" "$RUN_DIR/.spiceinit"

# ngspice in the run folder, so that .spiceinit applies; its log stays there
run_ngspice() {
    local deck=$1 log=${2:-${1%.*}.log}
    ( cd "$RUN_DIR" && ngspice -b "$deck" > "$log" 2>&1 ) ||
        die "ngspice failed on $deck (see $RUN_DIR/$log)"
    grep -qiE '^(error|.*fatal)|timestep too small|singular matrix' "$RUN_DIR/$log" &&
        die "ngspice reported an error on $deck (see $RUN_DIR/$log)"
    return 0
}
