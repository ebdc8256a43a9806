#!/usr/bin/env bash
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/../.." && pwd)
MODEL=$ROOT/build/model/zintap_model
LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RATIO=15
CYCLES=200
die() { echo "logic_power: $*" >&2; exit 1; }

[ $# -eq 1 ] || die "usage: logic_power.sh RUN_DIR"
work=$1/logic_power
[ -f "$LIBERTY" ] || die "no $LIBERTY"
command -v yosys >/dev/null || die "yosys is not on PATH"
command -v sta >/dev/null || die "sta is not on PATH"
trk_bits=$(bash "$ROOT/bench/logic/trk_bits.sh") || die "no tracking width"
rm -rf "$work"
mkdir -p "$work"

# The loop model needs a DCO law. The loop bench's own, written by its agreement step from the
# preset it measured, is taken unless FIT_JSON names a fit of the same corner.
fit=${FIT_JSON:-$1/agreement_fit.json}
[ -s "$fit" ] || die "no fit for the loop model: $fit (run from the loop bench, or give FIT_JSON)"

# MODEL BUILD
if [ ! -x "$MODEL" ] || [ -n "$(find "$ROOT/rtl" "$ROOT/model" "$ROOT/spice/zintap_dco.spice" -newer "$MODEL" -type f | head -1)" ]; then
    bash "$ROOT/model/build.sh" >&2 || die "the model did not build"
fi

# LOCKED RUN
# Cold start at 750 MHz, then the Verilated logic's signals over 200 locked cycles
"$MODEL" locked --fit "$fit" --vcd "$work/locked.vcd" --ratio $RATIO --cycles $CYCLES \
    > "$work/model.log" 2>&1 || die "the model did not lock (see $work/model.log)"
[ -s "$work/locked.vcd" ] || die "the model wrote no VCD"

# SYNTHESIS
# The flow's own cell choice: no power-gating (lpflow) or probe cells. The state machines keep
# their RTL encoding (-nofsm), so that every register is a signal of the VCD.
dont_use="-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"
cat > "$work/synth.ys" <<EOF
read_liberty -lib $LIBERTY
read_slang --top zintap_logic -G TRK_BITS=$trk_bits $ROOT/rtl/zintap_*.sv
synth -top zintap_logic -flatten -nofsm
dfflibmap -liberty $LIBERTY $dont_use
abc -liberty $LIBERTY $dont_use
opt_clean
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert
tee -o $work/stat.txt stat -liberty $LIBERTY
write_verilog -noattr -noexpr $work/netlist.v
EOF
yosys -q -l "$work/yosys.log" "$work/synth.ys" > /dev/null 2>&1 || die "yosys failed (see $work/yosys.log)"
cells=$(awk '$2 ~ /^[0-9.E+]+$/ && $3 == "cells" { print $1 }' "$work/stat.txt")
area=$(sed -nE "s/.*Chip area for module '.zintap_logic': ([0-9.]+).*/\1/p" "$work/stat.txt")
[ -n "$cells" ] && [ -n "$area" ] || die "no cell count or area in $work/stat.txt"

# REGISTER ACTIVITY
# read_vcd annotates only pins, and the registers of a flat netlist have no pins named after the
# RTL. Their Q nets keep the RTL names, so each register's toggles and duty are counted from the
# VCD here and set on its Q pin; OpenSTA propagates the rest through the gates.
python3 - "$work/locked.vcd" "$work/netlist.v" "$work/activity.tcl" "$trk_bits" > "$work/activity.log" <<'PY' ||
import re, sys

vcd_path, netlist_path, tcl_path, trk_bits = sys.argv[1:]
top = "zintap_logic"

# REGISTERS
netlist = open(netlist_path).read()
registers = {}
for kind, instance, pins in re.findall(r"(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\((.*?)\);", netlist, re.S):
    if kind.startswith("sky130_fd_sc_hd__df"):
        q = re.search(r"\.Q\(\s*(.*?)\s*\)", pins, re.S)
        if not q:
            sys.exit(f"register {instance} has no Q")
        net = q.group(1).lstrip("\\").replace(" ", "")
        registers[net] = instance
if not registers:
    sys.exit("no registers in the netlist")

# VCD HEADER
wanted = {}      # id -> [(bit, net)]
scope = []
with open(vcd_path) as vcd:
    for line in vcd:
        words = line.split()
        if not words:
            continue
        if words[0] == "$scope":
            scope.append(words[2])
        elif words[0] == "$upscope":
            scope.pop()
        elif words[0] == "$var":
            code, name = words[3], words[4]
            width = int(words[2])
            if len(scope) < 2 or scope[1] != top:
                continue
            if name == "TRK_BITS" and len(scope) == 2:
                wanted.setdefault(code, []).append((None, "TRK_BITS"))
                continue
            path = ".".join(scope[2:] + [name])
            low = 0
            if len(words) > 5 and words[5].startswith("["):
                low = int(words[5].strip("[]").split(":")[-1])
            for bit in range(width):
                net = f"{path}[{bit + low}]" if width > 1 or len(words) > 6 else path
                if net in registers:
                    wanted.setdefault(code, []).append((bit, net))
        elif words[0] == "$enddefinitions":
            break

    # VALUE CHANGES
    value, since, high, toggles = {}, {}, {}, {}
    start = end = None
    time = 0
    trk = None
    for line in vcd:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line[0] == "#":
            time = int(line[1:])
            if start is None:
                start = time
            end = time
            continue
        if line[0] in "bB":
            bits, code = line[1:].split()
        else:
            bits, code = line[0], line[1:]
        if code not in wanted:
            continue
        for bit, net in wanted[code]:
            if net == "TRK_BITS":
                trk = int(bits, 2)
                continue
            level = bits[-1 - bit] if bit < len(bits) else ("0" if bits[0] in "01" else bits[0])
            if net in value:
                if value[net] == "1":
                    high[net] = high.get(net, 0) + time - since[net]
                if level != value[net]:
                    toggles[net] = toggles.get(net, 0) + 1
            value[net] = level
            since[net] = time

if trk is not None and trk != int(trk_bits):
    sys.exit(f"the model's logic has TRK_BITS {trk}, the cosim shell {trk_bits}")
if start is None or end <= start:
    sys.exit("the VCD holds no time window")
for net in value:
    if value[net] == "1":
        high[net] = high.get(net, 0) + end - since[net]

# ACTIVITY
# transitions a ckr cycle, from the window's length in 20 ns cycles
cycles = (end - start) / 20000.0
found = [net for net in registers if net in value]
with open(tcl_path, "w") as tcl:
    for net in found:
        activity = toggles.get(net, 0) / cycles
        duty = high.get(net, 0) / (end - start)
        tcl.write(f"set_power_activity -pins [get_pins {{{registers[net]}/Q}}] -activity {activity:.6f} "
                  f"-duty {duty:.6f} -clock ckr\n")
missing = sorted(set(registers) - set(found))
print(f"registers = {len(registers)}")
print(f"registers_from_vcd = {len(found)}")
print(f"window_cycles = {cycles:.1f}")
for net in missing:
    print(f"not in the VCD: {net}")
if len(found) < len(registers):
    sys.exit(f"{len(missing)} of {len(registers)} registers are not in the VCD")
PY
    die "register activity failed (see $work/activity.log)"

# POWER
cat > "$work/power.tcl" <<EOF
read_liberty $LIBERTY
read_verilog $work/netlist.v
link_design zintap_logic
create_clock -name ckr -period 20 [get_ports clk]
read_vcd -scope TOP/zintap_logic $work/locked.vcd
source $work/activity.tcl
report_activity_annotation
report_power -digits 6
EOF
sta -no_init -exit "$work/power.tcl" > "$work/sta.log" 2>&1 || die "sta failed (see $work/sta.log)"
grep -qiE '^(error|warning)' "$work/sta.log" && die "sta reported a problem (see $work/sta.log)"
watts=$(awk '$1 == "Total" && NF >= 5 { print $5 }' "$work/sta.log")
[ -n "$watts" ] || die "no total power in $work/sta.log"

echo "logic_cells = $cells"
echo "logic_area_um2 = $area"
awk -F' = ' '$1 ~ /^(registers|registers_from_vcd)$/ { print "logic_" $1 " = " $2 }' "$work/activity.log"
awk -v w="$watts" 'BEGIN { printf "logic_power_mw = %.4f\n", w * 1e3 }'
