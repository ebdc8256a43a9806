#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]


class DatasheetError(Exception):
    pass


# INPUTS
def read_report(path, need_spec=True):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no sign-off report (run signoff first)")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: unreadable report ({error})")
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: the report is not a JSON object")
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: the report has no '{key}'")
    if not need_spec:
        return report
    checks = report["checks"]
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise DatasheetError(f"{path}: the report has no spec check")
    items = checks["spec"].get("items")
    if not isinstance(items, list) or not items:
        raise DatasheetError(f"{path}: the spec check lists no rows")
    for item in items:
        if not isinstance(item, dict) or not {"name", "status", "text"} <= item.keys():
            raise DatasheetError(f"{path}: a spec item lacks name, status or text")
    return report


def read_rows(config):
    """[[spec]] rows of the configuration and of the files it includes, in order."""
    rows, seen = [], set()

    def load(path):
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads((ROOT / path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}")
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(name)
        rows.extend(data.get("spec", []))

    load(config)
    return rows


def read_values(path):
    """Per-corner values from the run's values.csv, the worst sample of each corner."""
    if not path.is_file():
        return None
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise DatasheetError(f"{path}: expected the columns row, where and value")
        for record in reader:
            corner = record["where"].split()[0] if record["where"].split() else ""
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: value '{record['value']}' of {record['row']} is not a number")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(
                (value, record.get("netlist", "")))
    return values


def read_printed(run_dir, bench, corner):
    """Figures that a bench printed as 'name = number' at one corner, or None."""
    log = run_dir / "spec" / bench / corner / "command.log"
    if not log.is_file():
        return None
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*", line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return printed


# FORMAT
def number(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"≥ {low:g}"
    elif high is not None:
        text = f"≤ {high:g}"
    else:
        text = "printed"
    return f"{text} {unit}".strip()


def worst(row, samples):
    """The sample furthest on the wrong side of the row's limits."""
    low, high = row.get("min"), row.get("max")

    def badness(value):
        scores = []
        if low is not None:
            scores.append(low - value)
        if high is not None:
            scores.append(value - high)
        return max(scores) if scores else 0

    return max(samples, key=lambda sample: badness(sample[0]))


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row, netlists, report_notes):
    bench = bench_of(row)
    if bench == "model":
        text = "model"
        if row["name"] == "random_jitter":
            text += ", estimate"
        return text
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "flow netlist"
    kinds = {kind for kind in netlists if kind}
    if kinds:
        return ", ".join(sorted("extracted layout" if "extract" in kind else kind for kind in kinds))
    if any("extracted" in note and "no layout extracted" not in note for note in report_notes):
        return "schematic, see run notes"
    return "schematic"


STATUS_WORDS = {"pass": "met", "fail": "not met", "error": "no figure", "open": "open"}

# Conditions under which a row's figures hold, written beside them in its Status cell
DRIFT_CONDITION = (
    "read from the ring's tenth edge to about 44 ns after it starts, before it has settled; settled, the drift at "
    "tt, 125 °C fails ±3% (-3.12% from 100 to 160 ns in a copy of the bench's deck, schematic, "
    "doc/notes/dco-drift-settled.md, listed in signoff/pending as dco_drift_settled)")


def tie_condition(run_dir):
    """Where the loop run's locked code lay against a carry of the tracking sigma-delta into the fine DAC."""
    codes = {}
    for corner in CORNERS:
        printed = read_printed(run_dir, "loop", corner) or {}
        if "preset_fine" in printed:
            codes[corner] = printed["preset_fine"]
    carry = "a carry of the tracking sigma-delta into the fine DAC"
    if not codes:
        return f"the run printed no preset code, so where its locked code lay against {carry} is not known"
    # The carry comes with a fraction in the top sixteenth of a fine LSB; in lock the code moves by about
    # a tracking step (1/16) a TDC code, so a fraction within two tracking steps of it counts as near.
    near = [corner for corner, code in codes.items() if code - math.floor(code) >= 13 / 16]
    place = (f"near {carry} at {', '.join(near)}, so the figure there may hold such carries" if near
             else f"away from {carry}")
    listed = ", ".join(f"{code:.2f} at {corner}" for corner, code in codes.items())
    return (f"measured at the run's locked code, near its preset (fine {listed}), {place}. A locked code in the "
            "top sixteenth of a fine LSB makes that carry every few cycles, each carry moves the phase for one "
            "cycle, and the TIE is then larger. The loop bench has not measured that case")


def row_condition(name, run_dir):
    if name == "loop_tie":
        return tie_condition(run_dir)
    if name == "dco_drift":
        return DRIFT_CONDITION
    return ""


# SECTIONS
def run_section(report, report_path, tdc_report, tdc_path, values_path, run_name):
    lines = ["## Run", ""]
    known = f" ({run_name})" if run_name else ""
    lines.append(
        f"The figures of the results, power, output clock and start-up tables come from one sign-off run, "
        f"the report `{report_path}`{known} of "
        f"configuration `{report['name']}`, written by signoff {report['version']} with the verdict "
        f"{report['verdict']}.")
    commit = report.get("commit")
    date = report.get("date")
    if commit or date:
        lines.append(f"The report names commit {commit or 'none'} and date {date or 'none'}.")
    else:
        lines.append("The report holds no commit or date, so the run is identified by the netlists it read.")
    lines.append("")
    inputs = report.get("inputs") or {}
    if inputs:
        lines += ["| Input | SHA-256 (first 12) | Same as this tree |", "|---|---|---|"]
        for name, digest in sorted(inputs.items()):
            path = ROOT / name
            here = "missing here"
            if path.is_file():
                here = "yes" if hashlib.sha256(path.read_bytes()).hexdigest() == digest else "no"
            lines.append(f"| `{name}` | {str(digest)[:12]} | {here} |")
        lines.append("")
    if values_path is None:
        lines.append("The run's table of values per corner was not found beside the report, so the results "
                     "table gives each row's worst value at its corner and the range the report states.")
        lines.append("")
    if tdc_report is not None:
        lines.append(f"The TDC's own configuration was read from `{tdc_path}` (signoff "
                     f"{tdc_report.get('version', '?')}, verdict {tdc_report.get('verdict', '?')}).")
        lines.append("")
    notes = report["checks"]["spec"].get("notes") or []
    if notes:
        lines.append("The run's notes:")
        lines.append("")
        lines += [f"- {note}" for note in notes]
        lines.append("")
    return lines


def results_section(report, rows, values, run_dir, reasons=None):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    notes = report["checks"]["spec"].get("notes") or []
    lines = ["## Results", ""]
    lines.append(
        "The table gives every row of the specification and of the project at each corner: tt (1.8 V, "
        "27 °C), ss (1.71 V, 125 °C) and ff (1.89 V, -40 °C). A row is met when its worst value is "
        "inside the limit, and open when it is listed as pending, with the reason below the table. A "
        "dash marks a corner at which the row is not held, none a corner that gave no figure, and not "
        "listed a corner whose figure the report gives only within the range of all corners. "
        "Schematic means the transistor netlists with estimated junction areas and wire loads, model the "
        "C++ loop model on its own fit of those netlists at the corner, and RTL the logic alone.")
    lines.append("")
    lines += ["| Row | Limit | tt | ss | ff | Range | Source | Bench | Status |",
              "|---|---|---|---|---|---|---|---|---|"]
    pending = []
    for row in rows:
        name = row["name"]
        item = items.get(name)
        stretch = bool(row.get("stretch"))
        held = row.get("corners", CORNERS)
        cells = {corner: ("" if corner in held else "-") for corner in CORNERS}
        span = ""
        netlists = []
        measured = name
        if stretch and values is not None and name not in values:
            measured = next((other["name"] for other in rows
                             if other["figure"] == row["figure"] and other["name"] in values), name)
        if values is not None and measured in values:
            found = []
            for corner, samples in values[measured].items():
                value, netlist = worst(row, samples)
                if corner in cells:
                    cells[corner] = number(value)
                netlists.append(netlist)
                found += [sample[0] for sample in samples]
            if len(found) > 1:
                span = f"{number(min(found))} to {number(max(found))}"
        elif item is not None:
            match = re.match(r"(-?[0-9.]+(?:e[-+]?[0-9]+)?) [^(]*\((?:at least|at most)[^)]*\) at (\w+)",
                             item["text"])
            if match and match.group(2) in cells:
                cells[match.group(2)] = number(float(match.group(1)))
            missing = re.match(r"\d+ of \d+ runs gave no value: at (\w+)", item["text"])
            if missing and missing.group(1) in cells:
                cells[missing.group(1)] = "none"
            for corner in CORNERS:
                if cells[corner] == "":
                    cells[corner] = "not listed"
            many = re.search(r"\d+ values from (-?[0-9.eE+-]+) to (-?[0-9.eE+-]+)", item["text"])
            if many:
                span = f"{number(float(many.group(1)))} to {number(float(many.group(2)))}"
        if item is not None:
            status = STATUS_WORDS.get(item["status"], item["status"])
            if item.get("pending"):
                status += ", open"
                pending.append((name, (reasons or {}).get(name, item["pending"])))
            elif item["status"] in ("fail", "error"):
                pending.append((name, item["text"] + " (not on the pending list)"))
        elif stretch:
            note = next((note for note in notes if note.startswith(f"stretch row {name}")), "")
            figures = [float(cell) for cell in cells.values() if re.fullmatch(r"-?[0-9.]+", cell)]
            if "not measured" in note or not figures:
                status = "stretch, not measured"
            else:
                inside = all((row.get("min") is None or value >= row["min"]) and
                             (row.get("max") is None or value <= row["max"]) for value in figures)
                status = "stretch, " + ("met" if inside else "not met")
        else:
            status = "not in the report"
        for corner in CORNERS:
            if cells[corner] == "":
                cells[corner] = "none"
        condition = row_condition(name, run_dir) if item is not None else ""
        if condition:
            status += f"; {condition}"
        label = name + (" (stretch)" if stretch else "")
        lines.append(
            f"| {label} | {limit_text(row)} | {cells['tt']} | {cells['ss']} | {cells['ff']} | {span} | "
            f"{source_of(row, netlists, notes)} | {bench_of(row)} | {status} |")
    lines.append("")
    if pending:
        lines.append("Open rows, with the reason that the pending list or the run gives:")
        lines.append("")
        lines += [f"- {name}: {reason}" for name, reason in pending]
        lines.append("")
    lines.append(
        "Random jitter is an estimate. ngspice has no periodic noise analysis and its devices are silent "
        "in transient, so the model adds the DCO's phase noise from its impulse sensitivity and .noise at "
        "the cycle's bias points, the TDC's noise from .noise, and quantization. The jitter of a "
        "noiseless run is never given as random jitter.")
    lines.append("")
    return lines


def power_section(report, run_dir):
    lines = ["## Power", ""]
    loop = read_printed(run_dir, "loop", "tt")
    outbuf = read_printed(run_dir, "outbuf", "tt")
    table = []
    if loop:
        for key, label in (("analog_power_mw", "analog blocks on the IP's supply (transistor deck)"),
                           ("logic_power_mw", "logic at 50 MHz (OpenSTA on its netlist)"),
                           ("interface_power_mw", "bridges and kit buffers of the co-simulation, outside the IP"),
                           ("power_mw", "whole IP, the power row's figure")):
            if key in loop:
                table.append((label, number(loop[key]), "schematic" if key != "logic_power_mw" else "flow netlist",
                              "loop at tt"))
    if outbuf and "power_mw" in outbuf:
        table.append(("output buffer into 0.5 pF at 750 MHz, on its own bench", number(outbuf["power_mw"]),
                      "schematic", "outbuf at tt"))
    lines.append(
        "Power is stated at 750 MHz (N = 15) at the typical corner, as the specification holds it. The "
        "loop bench measures the IP's supply over the last 10 reference cycles of the locked run.")
    lines.append("")
    if table:
        lines += ["| Part | mW | Source | Bench |", "|---|---|---|---|"]
        lines += [f"| {label} | {value} | {source} | {bench} |" for label, value, source, bench in table]
        lines.append("")
    if not loop:
        lines.append("The loop bench left no figures at tt in this run, so no block's share of the loop's "
                     "power is measured here.")
    elif "logic_power_mw" not in loop:
        lines.append("The logic's power is not measured, because the loop bench printed no logic_power_mw.")
    if not outbuf:
        lines.append("The output buffer bench left no figures at tt in this run.")
    lines.append("The bias, DCO, divider, TDC and BB-PFD are not metered one by one, so their shares are "
                 "not measured.")
    lines.append("")
    return lines


def area_section(tdc_report, netlist_dir, liberty):
    lines = ["## Area", ""]
    drawn = {}
    if tdc_report is not None:
        for key, value in (tdc_report.get("figures") or {}).items():
            if key.endswith(".area_um2"):
                drawn[key.split(".")[0]] = value
    lines.append(
        "A drawn block's area comes from its layout in the sign-off run. For every block the table also "
        "gives, from this tree's schematic, the sum of W·L over its transistors and resistors and the kit cells' "
        "own areas from Liberty. Those two are a lower bound, not a layout area. The top level holds "
        "the reference buffer and the restart flop and muxes.")
    lines.append("")
    lines += ["| Block | Drawn area (µm²) | Device W·L (µm²) | Kit cells (µm²) |", "|---|---|---|---|"]
    for cell in ["zintap_bias", "zintap_dco", "zintap_divider", "zintap_tdc", "zintap_bbpfd", "zintap_outbuf",
                 "zintap_top"]:
        gate, cells = schematic_area(netlist_dir / f"{cell}.spice", liberty)
        area = number(drawn[cell]) if cell in drawn else "no layout figure"
        lines.append(f"| {cell} | {area} | {number(gate) or 'no netlist'} | "
                     f"{'no Liberty' if cells is None and gate is not None else number(cells)} |")
    lines.append("| logic | no layout figure | not synthesised | not synthesised |")
    lines.append("")
    return lines


def cell_areas(liberty):
    areas = {}
    if liberty is None or not liberty.is_file():
        return areas
    text = liberty.read_text(errors="replace")
    for match in re.finditer(r'cell \("(sky130_fd_sc_hd__\w+)"\)\s*\{(.*?)\barea\s*:\s*([0-9.]+)', text, re.S):
        areas[match.group(1)] = float(match.group(3))
    return areas


def schematic_area(path, liberty_areas):
    if not path.is_file():
        return None, None
    gate = cells = 0.0
    text = path.read_text().replace("\n+", " ")
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = next((word for word in words if "=" not in word and word.startswith("sky130_")), None)
        if model is None:
            continue
        if model.startswith("sky130_fd_pr__res_") and "l" in params:
            width = re.search(r"_(\d+)p(\d+)$", model)
            default = float(f"{width.group(1)}.{width.group(2)}") if width else None
            if "w" not in params and default is None:
                raise DatasheetError(f"{path}: no width for the resistor in '{line}'")
            gate += float(params.get("w", default)) * float(params["l"]) * float(params.get("m", 1))
        elif model.startswith("sky130_fd_pr__") and "w" in params and "l" in params:
            gate += float(params["w"]) * float(params["l"]) * float(params.get("m", 1))
        elif model.startswith("sky130_fd_sc_hd__"):
            if model not in liberty_areas:
                return gate, None
            cells += liberty_areas[model]
    return gate, cells


def plots_section(plot_dir):
    captions = {
        "dco_tuning_tt.png": "Every band's tuning line at tt (schematic, DCO bench).",
        "phase_noise_tt.png": "Phase noise by source in the closed loop at tt (model, estimate).",
        "loop_lock_tt_standins.png": "Phase error, TDC code and fine code per cycle of the stand-in loop at tt "
                                     "(behavioural blocks, not transistors).",
        "tdc_layout.png": "The TDC layout (drawn in Magic).",
    }
    lines = ["## Plots", ""]
    plots = sorted(plot_dir.glob("*.png")) if plot_dir.is_dir() else []
    if not plots:
        lines += ["No plots are committed.", ""]
    for plot in plots:
        caption = captions.get(plot.name, plot.stem.replace("_", " "))
        lines += [f"![{caption}](plots/{plot.name})", "", caption, ""]
    return lines


# FIXED TEXT
OVERVIEW = """\
Zintap is an all-digital integer-N PLL that clocks the fabric of a network-on-chip switch. It multiplies a
50 MHz reference by N = 10 to 15 to give 500 to 750 MHz in 50 MHz steps into a 0.5 pF load, on SKY130 at
1.8 V ±5% from -40 to 125 °C. The phase detector is a 3-bit flash TDC of eight buffers of unequal drive with a
nominal 12 ps step, with a bang-bang PFD beside it for errors beyond its range. A sign-sign LMS normalises the
loop gain K_TDC·K_DCO/N through a multiplier in the digital filter and raises a flag when it cannot converge.
The DCO is a five-stage current-starved ring with a 4-bit band, a 6-bit fine and a 3-bit tracking DAC.
"""

PORTS = """\
## Ports

| Port | Dir | Width | Description |
|---|---|---|---|
| ref_in | in | 1 | 50 MHz reference |
| clk_out | out | 1 | 500 to 750 MHz fabric clock, rated into 0.5 pF |
| rst_n | in | 1 | asynchronous reset, released on the second ckr edge |
| bus_we, bus_addr, bus_wdata | in | 1, 3, 16 | register writes, sampled on the rising edge of ckr |
| bus_rdata | out | 16 | register read data, follows bus_addr without a clock |
| lock | out | 1 | lock flag |
| state | out | 3 | sequencer state |
| vdd, vss | supply | | 1.8 V and ground |

ckr is the inverted reference, so the bus is timed against the falling edge of ref_in.

## Supplies

| Supply | Min | Typical | Max | Unit |
|---|---|---|---|---|
| vdd | 1.71 | 1.8 | 1.89 | V |
| temperature | -40 | 27 | 125 | °C |
| ref_in | | 50 | | MHz |
"""

MODES = """\
## Modes

Cold start is the normal mode. A single write of 0x3203 | N << 4 to CTRL (0x32F3 for N = 15) enables the IP and
starts the sequencer. It waits CTRL.wait cycles (50, 1 µs) for the bias and DCO, searches the band in four steps
of 36 cycles with the fine code at 16, acquires from fine code 32 in a high gear, calibrates g with the LMS, and
enters tracking. The lock flag rises after 64 consecutive cycles within ±1 TDC code with the LMS converged.
A change of ratio restarts the band search and the calibration, and a loss of lock returns to acquisition.

Manual override (CTRL.manual) drives the DACs from BAND and FINE through the tracking sigma-delta with the
filter off, and passes the output. It is the way to load presets, since BAND, FINE and GAIN take writes only
under manual override.

Start in tracking (CTRL.track_start) loads BAND, FINE with its fraction and GAIN after the wait, freezes the
LMS and marks it converged, and releases the divider into TRACK. It skips the search and the calibration, so it
needs presets close to lock. The loop bench starts this way.
"""

def output_clock_section(run_dir):
    lines = []
    printed = {corner: read_printed(run_dir, "outbuf", corner) for corner in CORNERS}
    columns = (("delay_ps", "delay from the DCO (ps)"), ("rise_ps", "rise 20 to 80% (ps)"),
               ("fall_ps", "fall 80 to 20% (ps)"), ("duty_pct", "duty (%)"),
               ("min_pulse_pct", "shortest pulse while gating (% of period)"),
               ("input_cap_ff", "load on the DCO (fF)"))
    if not any(printed.values()):
        return ["The output buffer bench left no figures in this run, so its edges into 0.5 pF are not "
                "given here.", ""]
    lines += ["clk_out into 0.5 pF at 750 MHz (schematic, bench outbuf):", ""]
    lines += ["| Figure | tt | ss | ff |", "|---|---|---|---|"]
    for key, label in columns:
        cells = [number(printed[corner].get(key)) if printed[corner] else "none" for corner in CORNERS]
        lines.append(f"| {label} | {' | '.join(cell or 'none' for cell in cells)} |")
    lines.append("")
    return lines


def start_up_section(run_dir):
    lines = []
    found = {}
    for corner in CORNERS:
        log = run_dir / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = re.search(r"cold start at N (\d+): (.*)", line)
            if match:
                phases = re.findall(r"(\w+) (-?[0-9.]+) us", match.group(2))
                found[corner] = (match.group(1), phases)
    if not found:
        return ["The model bench left no cold-start breakdown in this run.", ""]
    names = [name for name, _ in next(iter(found.values()))[1]]
    lines += ["Cold start by sequencer state, at the ratio that the model bench breaks down (model, bench "
              "model, µs):", ""]
    lines += ["| Corner | N | " + " | ".join(names) + " | total |",
              "|---|---|" + "---|" * (len(names) + 1)]
    for corner, (ratio, phases) in found.items():
        times = dict(phases)
        total = sum(float(value) for value in times.values())
        lines.append(f"| {corner} | {ratio} | " + " | ".join(times.get(name, "") for name in names) +
                     f" | {total:.2f} |")
    lines.append("")
    return lines


INTEGRATION = """\
## Integration in the network-on-chip fabric

- clk_out is rated into 0.5 pF, the fabric's clock tree root. A larger load slows its edges and lowers the
  duty cycle margin, which the output buffer bench holds above 45% of the period.
- clk_out is gated glitch-free: out_en passes two flops on the falling edge of the DCO clock and a latch
  transparent while it is low, so a pulse is passed whole or not at all. The clock starts two to three DCO
  periods after the sequencer enters TRACK and stops low. The flops clear when the DCO has been stopped
  for a few nanoseconds, so the output never passes stale cycles when the DCO restarts.
- The fabric must treat clk_out as valid only while lock is high. STATUS.lock_lost, lms_fail and rail are
  sticky and clear on a write of 1. After lms_fail the loop tracks at the last gain with lock low.
- Start-up: release rst_n with ref_in running, then write CTRL. The cold-start row of the specification
  (20 µs from that write to lock, band search and LMS included) is judged in the model at every corner,
  one start a ratio (row cold_lock), and over 1000 DCO phases at enable and the TDC's 20 mismatch samples
  with narrow-centre and mismatch cases (row cold_lock_survey). The results table gives both.
- clk_out runs only in TRACK and MANUAL. A loss of lock stops it low through the new acquisition, and a
  change of ratio (one CTRL write) stops it through the new band search and calibration, so the fabric
  must hold its clock tree off until lock rises again.
"""


# REGISTERS FROM THE RTL
FIELDS = {
    "enable": "0 holds the sequencer in RESET with bias, DCO and output off",
    "manual": "manual override: BAND and FINE drive the DACs, the filter is off",
    "track_start": "start in tracking from BAND, FINE and GAIN",
    "ratio": "divide ratio N, 10 to 15",
    "wait_cycles": "ckr cycles in WAIT for the bias and DCO",
    "lock": "lock flag",
    "lock_lost": "loss of lock while locked, sticky",
    "lms_fail": "calibration failed, sticky",
    "rail": "integer fine code at 0 or 63 in TRACK, sticky",
    "ratio_error": "a ratio outside 10 to 15 was refused, sticky",
    "lms_converged": "g calibrated, or frozen by start in tracking",
    "state": "sequencer state, 0 RESET to 6 MANUAL",
    "band_preset": "band for manual override and start in tracking",
    "band_live": "band in use",
    "fine_preset": "fine code, 6 integer and 8 fraction bits",
    "gain_preset": "preset g, 5 fraction bits (32 = 1.0)",
    "gain_live": "g in use, 5 fraction bits",
    "kp_shift": "Kp = 2^-kp_shift fine LSB per TDC code at g = 1",
    "ki_shift": "Ki = 2^-ki_shift fine LSB per TDC code and cycle at g = 1",
    "lock_window": "lock window in TDC codes about the centre code",
    "lock_count": "consecutive cycles in the window before lock",
}


def register_section(rtl_path):
    text = rtl_path.read_text()
    addresses = dict((name, int(value)) for name, value in
                     re.findall(r"\b(A_[A-Z]+)\s*=\s*3'd(\d)", text))
    if len(addresses) != 7:
        raise DatasheetError(f"{rtl_path}: expected 7 register addresses, found {len(addresses)}")
    widths = {}
    for line in text.splitlines():
        line = line.split("//")[0]
        declaration = re.search(r"\blogic\b\s*(?:\[(\d+):(\d+)\])?(.*)", line)
        if not declaration or "localparam" in line:
            continue
        size = int(declaration.group(1)) - int(declaration.group(2)) + 1 if declaration.group(1) else 1
        for name in re.split(r"[\s,;)]+", declaration.group(3)):
            if re.fullmatch(r"[A-Za-z_]\w*", name):
                widths[name] = size
    resets = dict(re.findall(r"^\s*(\w+)\s*<=\s*(\d+'[dhb][0-9A-Fa-f_]+);", text.split("end else begin")[0], re.M))
    reads = dict(re.findall(r"^\s*(A_[A-Z]+):\s*bus_rdata\s*=\s*\{(.*?)\};", text, re.M))
    if set(reads) != set(addresses):
        raise DatasheetError(f"{rtl_path}: the read multiplexer does not cover every register")
    lines = ["## Registers", ""]
    lines.append(
        "Seven 16-bit registers sit on a synchronous bus in the ckr domain. The fields and reset values are "
        "read from the logic's register block. Writes of BAND, FINE and GAIN act only under manual "
        "override, and a CTRL write with a ratio outside 10 to 15 is refused and sets STATUS.ratio_error. "
        "Sticky STATUS bits clear on a write of 1.")
    lines.append("")
    lines += ["| Address | Register | Bits | Field | Reset | Content |", "|---|---|---|---|---|---|"]
    for name, address in sorted(addresses.items(), key=lambda pair: pair[1]):
        position = 16
        for part in [part.strip() for part in reads[name].split(",")]:
            constant = re.fullmatch(r"(\d+)'[dbh]\w+", part)
            size = int(constant.group(1)) if constant else widths.get(part)
            if size is None:
                raise DatasheetError(f"{rtl_path}: no width for '{part}' in {name}")
            position -= size
            if constant:
                continue
            bits = f"{position + size - 1}:{position}" if size > 1 else f"{position}"
            reset = resets.get(part)
            reset_text = str(int(reset.split("'")[1][1:].replace("_", ""),
                                 {"d": 10, "h": 16, "b": 2}[reset.split("'")[1][0]])) if reset else "live"
            lines.append(f"| {address} | {name[2:]} | {bits} | {part} | {reset_text} | {FIELDS.get(part, '')} |")
        if position != 0:
            raise DatasheetError(f"{rtl_path}: {name} reads {16 - position} bits, not 16")
    lines.append("")
    lines.append("CTRL.start (bit 1) is a write-only strobe and reads 0. FILTER and LOCK are written in "
                 "the same layout as they read. Fields marked live follow the logic.")
    lines.append("")
    return lines


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from a sign-off report.")
    parser.add_argument("--report", default="build/signoff/zintap/report.json")
    parser.add_argument("--tdc-report", default="build/signoff/tdc/report.json")
    parser.add_argument("--config", default="signoff/zintap.toml")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--liberty", default=None,
                        help="Liberty for kit cell areas (default: the kit's tt Liberty)")
    parser.add_argument("--run-name", default=None, help="how the run is known, when the report is a copy")
    parser.add_argument("--pending", default=None,
                        help="the pending list whose reasons replace those recorded in the report")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    try:
        report_path = Path(args.report)
        report = read_report(report_path)
        tdc_path = Path(args.tdc_report)
        tdc_report = read_report(tdc_path, need_spec=False) if tdc_path.is_file() else None
        rows = read_rows(args.config)
        run_dir = report_path.parent
        values_path = run_dir / "spec" / "values.csv"
        values = read_values(values_path)
        liberty = Path(args.liberty) if args.liberty else None
        if liberty is None:
            import os
            kit = os.environ.get("PDK_ROOT")
            if kit:
                liberty = Path(kit) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

        lines = ["# Zintap datasheet", ""]
        known = f" ({args.run_name})" if args.run_name else ""
        lines.append(f"Generated by `make datasheet` (tools/datasheet.py) from `{report_path}`{known}. Edits by "
                     "hand are lost at the next run.")
        lines += ["", OVERVIEW]
        lines += PORTS.splitlines() + [""]
        lines += register_section(ROOT / "rtl/zintap_regs.sv")
        lines += MODES.splitlines() + [""]
        reasons = {}
        if args.pending:
            # The report keeps the reasons of the list as it stood when the run was made
            for line in Path(args.pending).read_text().splitlines():
                key, _, reason = line.partition(" ")
                if key.startswith("zintap:spec:") and reason.strip():
                    reasons[key.split(":")[-1]] = reason.strip()
        lines += results_section(report, rows, values, run_dir, reasons)
        lines += power_section(report, run_dir)
        lines += area_section(tdc_report, ROOT / "spice", cell_areas(liberty))
        lines += INTEGRATION.splitlines() + [""]
        lines += output_clock_section(run_dir)
        lines += start_up_section(run_dir)
        lines += run_section(report, report_path, tdc_report, tdc_path if tdc_report else None,
                             values_path if values is not None else None, args.run_name)
        lines += plots_section(Path(args.plots))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
