#!/usr/bin/env python3
"""Key of the TDC mismatch-sample thresholds at one corner: a SHA-256 over every input of their
search. The model bench compares it with the key stored beside the committed thresholds, and
tdc_samples.sh writes it there.

Inputs: the extracted zintap_tdc subcircuit, the corner's header without its title, mismatch
switch and seed (which the samples set), the standard-cell netlist, bench/tdc/search.py, the
search's options and ngspice's version line."""
import argparse
import hashlib
import re
import subprocess
import sys


def tdc_subckt(path):
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            if re.match(r"\.subckt\s+zintap_tdc\s", line, re.I):
                inside = True
            if inside:
                lines.append(line.rstrip())
                if re.match(r"\.ends\b", line, re.I):
                    return lines
    sys.exit(f"sample_key: no complete zintap_tdc subcircuit in {path}")


def header(path):
    with open(path) as handle:
        lines = [line.rstrip() for line in handle]
    kept = [line for line in lines[1:]
            if not re.match(r"\.param\s+MC_MM_SWITCH\s*=", line, re.I)
            and not re.match(r"\.option\s+seed\s*=", line, re.I)]
    if not any(line.startswith(".temp ") for line in kept):
        sys.exit(f"sample_key: no .temp line in {path}")
    return kept


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    sys.exit("sample_key: ngspice -v printed no version")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", required=True, help="a netlist holding the extracted zintap_tdc")
    parser.add_argument("--header", required=True, help="the corner's header")
    parser.add_argument("--stdcells", required=True)
    parser.add_argument("--search", required=True, help="bench/tdc/search.py")
    parser.add_argument("--options", required=True, help="the search's options, as passed")
    args = parser.parse_args()
    digest = hashlib.sha256()
    for part in (tdc_subckt(args.netlist), header(args.header)):
        digest.update("\n".join(part).encode() + b"\n\0")
    for path in (args.stdcells, args.search):
        with open(path, "rb") as handle:
            digest.update(hashlib.sha256(handle.read()).digest())
    digest.update(args.options.encode() + b"\0" + ngspice_version().encode())
    print(digest.hexdigest())


if __name__ == "__main__":
    main()
