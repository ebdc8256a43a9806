#!/usr/bin/env python3
import contextlib
import io
import shutil
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

CASES = datasheet.ROOT / "tests/cases/datasheet"
failures = []


def run(report, out, tdc=None):
    arguments = ["--report", str(report), "--out", str(out),
                 "--tdc-report", str(tdc or CASES / "tdc/absent.json")]
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
        status = datasheet.main(arguments)
    return status, errors.getvalue()


def check(condition, text):
    if not condition:
        failures.append(text)


def row_of(sheet, name):
    return next((line for line in sheet.splitlines() if line.startswith(f"| {name} |")), "")


with tempfile.TemporaryDirectory() as scratch:
    scratch = Path(scratch)

    # KNOWN ANSWERS
    out = scratch / "datasheet.md"
    status, errors = run(CASES / "run/report.json", out, CASES / "tdc/report.json")
    check(status == 0, f"the good case failed: {errors}")
    sheet = out.read_text() if out.is_file() else ""

    # worst of each corner against a max limit, and against a min limit
    check(row_of(sheet, "dco_low_end").startswith("| dco_low_end | ≤ 500 MHz | 450 | 470 | 430 | 430 to 470 |"),
          f"dco_low_end row: {row_of(sheet, 'dco_low_end')}")
    check(row_of(sheet, "dco_high_end").startswith("| dco_high_end | ≥ 750 MHz | 990 | 800 | 760 | 760 to 990 |"),
          f"dco_high_end row: {row_of(sheet, 'dco_high_end')}")
    # the worst sample of a corner, found last at tt and first at ss
    check("| tdc_missing_codes | ≤ 0 codes | 2 | 3 | none |" in sheet,
          f"tdc_missing_codes row: {row_of(sheet, 'tdc_missing_codes')}")
    check(row_of(sheet, "tdc_missing_codes").endswith("| not met, open |"), "pending row not marked open")
    check("two samples of the test case miss a code" in sheet, "pending reason missing")

    # a failure that is not pending is said so, and jitter is an estimate from the model
    jitter = row_of(sheet, "random_jitter")
    check("| 20.50 | - | - |" in jitter and "model, estimate" in jitter and "not met |" in jitter,
          f"random_jitter row: {jitter}")
    check("not on the pending list" in sheet, "a failure off the pending list is not called out")

    # power by block from the bench logs, area of the drawn block
    check("| analog blocks on the IP's supply (transistor deck) | 9.50 | schematic | loop at tt |" in sheet,
          "analog power missing")
    check("| logic at 50 MHz (OpenSTA on its netlist) | 2.75 | flow netlist | loop at tt |" in sheet,
          "logic power missing")
    check("| output buffer into 0.5 pF at 750 MHz, on its own bench | 1.74 | schematic | outbuf at tt |" in sheet,
          "output buffer power missing")
    check("| zintap_tdc | 1234.5 |" in sheet, "drawn TDC area missing")
    check("| zintap_dco | no layout figure |" in sheet, "undrawn block not marked")
    check("| `spice/zintap_absent.spice` | 001122334455 | missing here |" in sheet, "run inputs missing")
    check("holds no commit or date" in sheet, "the run's identity is not stated")
    check("| 0 | CTRL | 7:4 | ratio | 15 | divide ratio N, 10 to 15 |" in sheet, "CTRL.ratio from the RTL missing")
    check("| 6 | LOCK | 15:8 | lock_count | 64 |" in sheet, "LOCK.lock_count from the RTL missing")

    check("| power_stretch (stretch) | ≤ 16 mW | 12.25 | - | - |" in sheet and
          row_of(sheet, "power_stretch (stretch)").endswith("| stretch, met |"),
          f"stretch row: {row_of(sheet, 'power_stretch (stretch)')}")
    check("| delay from the DCO (ps) | 292.4 | none | none |" in sheet, "output clock table missing")
    check("| ss | 13 | 0.08 | 1.02 | 2.90 | 6.60 | 8.04 | 1.28 | 19.92 |" in sheet, "cold-start breakdown missing")

    # the loop's locked code against a carry of the tracking sigma-delta, from the run's printed preset
    for codes, near in (({"tt": 36.61, "ss": 41.55}, None), ({"tt": 27.97, "ff": 30.31}, "tt")):
        loop_run = scratch / f"loop_{near}"
        for corner, code in codes.items():
            (loop_run / "spec/loop" / corner).mkdir(parents=True)
            (loop_run / "spec/loop" / corner / "command.log").write_text(f"preset_fine = {code}\n")
        text = datasheet.tie_condition(loop_run)
        listed = ", ".join(f"{code:.2f} at {corner}" for corner, code in codes.items())
        check(f"(fine {listed})" in text, f"locked codes not listed: {text}")
        check(("away from a carry" in text) == (near is None) and
              (near is None or f"into the fine DAC at {near}," in text), f"carry placed wrongly: {text}")
    check("no preset code" in datasheet.tie_condition(scratch / "absent"), "a run without a preset code is not said so")

    # MISSING OR GARBLED INPUT
    for case in ("absent/report.json", "garbled/report.json", "no_spec/report.json"):
        status, errors = run(CASES / case, scratch / "bad.md")
        check(status != 0 and "datasheet:" in errors, f"{case} did not fail")
        check(not (scratch / "bad.md").exists(), f"{case} left an output")

    bad = scratch / "bad_values"
    shutil.copytree(CASES / "run", bad)
    (bad / "spec/values.csv").write_text("row,where,value,unit,netlist\ndco_low_end,tt,abc,MHz,schematic\n")
    status, errors = run(bad / "report.json", scratch / "bad.md")
    check(status != 0 and "not a number" in errors, "a garbled values.csv did not fail")

if failures:
    print("datasheet tests: " + str(len(failures)) + " failed", file=sys.stderr)
    for failure in failures:
        print("  " + failure, file=sys.stderr)
    sys.exit(1)
print("datasheet tests: all passed")
