#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys

TARGET_HZ = 750e6
DETAIL_CODES = (0, 16, 32, 48, 63)


def die(message):
    print(f"fit_dco: {message}", file=sys.stderr)
    sys.exit(1)


def dco_ports(netlist):
    """Port list of zintap_dco from the netlist, continuation lines included."""
    text = open(netlist).read()
    match = re.search(r"^\.subckt\s+zintap_dco\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if not match:
        die(f"no zintap_dco in {netlist}")
    return match.group(1).replace("\n+", " ").split()


def code_widths(ports):
    widths = {}
    for name in ("band", "fine", "trk"):
        bits = sorted(int(p[len(name):]) for p in ports if re.fullmatch(name + r"\d+", p))
        if not bits or bits != list(range(len(bits))):
            die(f"zintap_dco ports {name}N are missing or not numbered from 0")
        widths[name] = len(bits)
    return widths


# DECK
# Each point starts from its own operating point with the ring kicked, since
# a code step settles over tens of ns. The step deck moves the fine code
# through PWL sources, after the ring has run for step_at.
def deck(args):
    ports = dco_ports(args.netlist)
    widths = code_widths(ports)
    code_ports = [p for p in ports if re.fullmatch(r"(band|fine|trk)\d+", p)]
    points = []
    if args.kind == "bands":
        for band in range((1 << widths["band"]) - 1, -1, -1):
            for fine in (63, 0):
                points.append((f"b{band}_f{fine}", band, fine, 0))
    elif args.kind == "detail":
        for fine in DETAIL_CODES:
            points.append((f"d_f{fine}", args.band, fine, 0))
        points.append(("d_trk", args.band, args.fine, (1 << widths["trk"]) - 1))
        points.append(("d_base", args.band, args.fine, 0))
        # the same code at the temperature extremes other than the corner's own
        if args.temp is not None:
            for name, temp in (("d_cold", -40.0), ("d_hot", 125.0)):
                if abs(temp - args.temp) > 0.5:
                    points.append((name, args.band, args.fine, 0, temp))

    def levels(band, fine, trk):
        values = {"band": band, "fine": fine, "trk": trk}
        return {p: (values[p.rstrip("0123456789")] >> int(re.sub(r"\D", "", p))) & 1 for p in code_ports}

    out = [f"* Zintap DCO fit, {args.kind}", f".include {args.header}", f".include {args.netlist}",
           f".include {args.stdcells}", "", "* SUPPLIES", "vsup vdd 0 {vdd}", "",
           "* CODES AND ENABLES", "* Static levels through 1 kOhm, stepped only in the settling run",
           "xon vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2", "xoff 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2"]
    step_start = levels(args.band, args.fine, 0)
    step_end = levels(args.band, args.fine + args.step, 0)
    for p in code_ports:
        if args.kind == "step" and step_start[p] != step_end[p]:
            a, b = ("{vdd}" if step_start[p] else "0"), ("{vdd}" if step_end[p] else "0")
            out.append(f"v{p} {p}_s 0 dc 0 pwl(0 {a} {args.step_at:.4e} {a} {args.step_at + 100e-12:.4e} {b})")
        else:
            out.append(f"v{p} {p}_s 0 dc 0")
        out.append(f"r{p} {p}_s {p} 1k")
    rename = {"vss": "0", "en": "on", "out": "dco_out"}
    out += ["", "* DCO AND ITS LOADS", "xbias vdd 0 on iref zintap_bias",
            "xdco " + " ".join(rename.get(p, p) for p in ports) + " zintap_dco",
            "xdiv vdd 0 dco_out on on on off fb zintap_divider",
            "xout vdd 0 on dco_out clk_out zintap_outbuf",
            "xfb_logic fb 0 0 vdd vdd fb_logic sky130_fd_sc_hd__buf_2",
            "cw_iref iref 0 20f", "cw_dco_out dco_out 0 8f", "cw_fb fb 0 15f", "cw_fabric clk_out 0 0.5p",
            ".ic v(xdco.ring1)=0", ".save v(dco_out) v(fb)", "",
            ".options method=trap klu reltol=2e-3",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for name, band, fine, trk, *temp in points:
        for p, level in levels(band, fine, trk).items():
            out.append(f"alter v{p} dc={args.vdd if level else 0}")
        if temp:
            out.append(f"option temp={temp[0]}")
        out += [f"tran {args.tmax} {args.length:.4e} 0 {args.tmax}", f"wrdata point_{name}.txt v(dco_out)",
                "destroy all"]
        if temp:
            out.append(f"option temp={args.temp}")
    if args.kind == "step":
        for p, level in step_start.items():
            out.append(f"alter v{p} dc={args.vdd if level else 0}")
        out += [f"tran {args.tmax} {args.step_at + args.step_length:.4e} 0 {args.tmax}",
                "wrdata point_d_step.txt v(dco_out) v(fb)", "destroy all"]
    out += ["quit", ".endc", ".end"]
    with open(args.output, "w") as f:
        f.write("\n".join(out) + "\n")
    plan = {"widths": widths, "points": points, "settle": args.settle, "length": args.length,
            "step": args.step, "step_at": args.step_at}
    if args.kind == "step":
        plan["points"] = [("d_step", args.band, args.fine, 0)]
    json.dump(plan, open(args.output + ".json", "w"))


# ANALYSIS
def read_edges(path):
    try:
        edges = [float(x) for x in open(path).read().split()]
    except (OSError, ValueError) as e:
        die(f"cannot read edges from {path}: {e}")
    if len(edges) < 3:
        die(f"too few edges in {path}")
    return edges


def fit_period(edges):
    """Least-squares slope of edge time against index."""
    n = len(edges)
    mean_i = (n - 1) / 2
    mean_t = sum(edges) / n
    num = sum((i - mean_i) * (t - mean_t) for i, t in enumerate(edges))
    den = sum((i - mean_i) ** 2 for i in range(n))
    return num / den


def point_freq(folder, name, settle, length):
    """Frequency from the edges after settle; the slowest bands at ss give too few there,
    so they are read from half that time."""
    edges = read_edges(f"{folder}/point_{name}.edges")
    chosen = [t for t in edges if settle <= t <= length]
    if len(chosen) < 4:
        chosen = [t for t in edges if settle / 2 <= t <= length]
    if len(chosen) < 4:
        die(f"point {name}: {len(chosen)} edges after {settle / 2:.2e} s, 4 needed")
    return 1 / fit_period(chosen)


def analyse_bands(args):
    plan = json.load(open(args.plan))
    table = {}
    for name, band, fine, *_ in plan["points"]:
        table.setdefault(band, {})[fine] = point_freq(args.folder, name, plan["settle"], plan["length"])
    bands = [[table[b][0], table[b][63]] for b in sorted(table)]
    for b, (low, high) in enumerate(bands):
        if not high > low:
            die(f"band {b} does not rise from fine 0 to 63")

    # band whose fine range is best centred on 750 MHz, and the code there
    best, distance = None, 2.0
    for band, (low, high) in enumerate(bands):
        if low < TARGET_HZ < high and abs((TARGET_HZ - low) / (high - low) - 0.5) < distance:
            best, distance = band, abs((TARGET_HZ - low) / (high - low) - 0.5)
    if best is None:
        die("no band holds 750 MHz")
    low, high = bands[best]
    fine = int(63 * (TARGET_HZ - low) / (high - low))
    fine = max(2, min(fine, 55))
    json.dump({"ends_hz": bands, "detail_band": best, "detail_fine": fine, "widths": plan["widths"]},
              open(args.output, "w"), indent=1)


def analyse_detail(args):
    plan = json.load(open(args.plan))
    result = json.load(open(args.bands))
    band = result["detail_band"]
    codes = list(DETAIL_CODES)
    detail = [point_freq(args.folder, f"d_f{c}", plan["settle"], plan["length"]) for c in codes]
    if any(b <= a for a, b in zip(detail, detail[1:])):
        die(f"band {band} does not rise with the fine code: {detail}")

    # every band: its own ends, with the curvature of the detailed band as a share of its span
    span = detail[-1] - detail[0]
    shape = [(f - detail[0]) / span for f in detail]
    bands_hz = []
    for b, (low, high) in enumerate(result["ends_hz"]):
        bands_hz.append(detail if b == band else [low + s * (high - low) for s in shape])

    f_trk = point_freq(args.folder, "d_trk", plan["settle"], plan["length"])
    f_base = point_freq(args.folder, "d_base", plan["settle"], plan["length"])
    k = 0
    while k + 2 < len(codes) and result["detail_fine"] >= codes[k + 1]:
        k += 1
    fine_lsb = (detail[k + 1] - detail[k]) / (codes[k + 1] - codes[k])
    trk_max = (1 << plan["widths"]["trk"]) - 1

    # Settling: f = f_new + kick * step * exp(-(t - t0) / tau). A plain lag gives kick = -1,
    # an overshoot a positive kick; tau is fitted from the extreme on, and kick so that the
    # excess phase over the response is the measured one.
    edges = read_edges(f"{args.folder}/point_d_step.edges")
    t0 = plan["step_at"]
    before = [t for t in edges if plan["settle"] <= t <= t0]
    after = [t for t in edges if t > t0 + 2e-9]
    if len(before) < 5 or len(after) < 40:
        die("too few edges about the code step")
    # The size of the step comes from the operating-point codes, since the ring is still
    # drifting from its start when the step comes; the settled value from the last quarter.
    def law(code):
        k = 0
        while k + 2 < len(codes) and code > codes[k + 1]:
            k += 1
        return detail[k] + (code - codes[k]) * (detail[k + 1] - detail[k]) / (codes[k + 1] - codes[k])
    step_hz = law(result["detail_fine"] + plan["step"]) - law(result["detail_fine"])
    times = [(a + b) / 2 - t0 for a, b in zip(after, after[1:])]
    freqs = [1 / (b - a) for a, b in zip(after, after[1:])]
    tail = freqs[-len(freqs) // 4:]
    f_new = sum(tail) / len(tail)
    if not step_hz > 0:
        die(f"the fine step does not raise the frequency ({step_hz:.4e} Hz)")

    # decay time from the extreme on, excess phase over the whole response
    peak = max(range(len(freqs)), key=lambda k: abs(freqs[k] - f_new))
    best = None
    for i in range(1, 400):
        tau = i * 0.25e-9
        x = [math.exp(-(t - times[peak]) / tau) for t in times[peak:]]
        sxx = sum(v * v for v in x)
        amplitude = sum(v * (f - f_new) for v, f in zip(x, freqs[peak:])) / sxx
        residual = sum((f - f_new - amplitude * v) ** 2 for v, f in zip(x, freqs[peak:]))
        if best is None or residual < best[0]:
            best = (residual, tau)
    tau = best[1]
    edges_after = [t for t in edges if t > t0]
    area = sum((1 / (b - a) - f_new) * (b - a) for a, b in zip(edges_after, edges_after[1:]))
    kick = area / (tau * step_hz)

    fb = read_edges(f"{args.folder}/point_d_step.fb")
    delays = []
    for t in fb:
        earlier = [e for e in edges if e < t]
        if earlier:
            delays.append(t - earlier[-1])
    if len(delays) < 2:
        die("too few divider edges for its delay")
    delays.sort()

    drift = [[point[4], point_freq(args.folder, point[0], plan["settle"], plan["length"]) / f_base]
             for point in plan["points"] if len(point) > 4]
    result.update({"drift": drift, "fine_codes": codes, "bands_hz": bands_hz, "trk_lsb_in_fine": (f_trk - f_base) / trk_max / fine_lsb,
                   "fine_lsb_hz": fine_lsb, "settle_tau_s": tau, "settle_kick": kick, "step_hz": [step_hz, f_new],
                   "divider_delay_s": delays[len(delays) // 2]})
    json.dump(result, open(args.output, "w"), indent=1)


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="mode", required=True)
    p = sub.add_parser("deck")
    p.add_argument("kind", choices=["bands", "detail", "step"])
    for name in ("header", "netlist", "stdcells", "output"):
        p.add_argument("--" + name, required=True)
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--tmax", default="20p")
    p.add_argument("--length", type=float, default=20e-9)
    p.add_argument("--settle", type=float, default=10e-9)
    p.add_argument("--band", type=int, default=0)
    p.add_argument("--fine", type=int, default=32)
    p.add_argument("--step", type=int, default=8)
    p.add_argument("--step-at", type=float, default=30e-9)
    p.add_argument("--step-length", type=float, default=70e-9)
    p.add_argument("--temp", type=float)
    p = sub.add_parser("bands")
    for name in ("plan", "folder", "output"):
        p.add_argument("--" + name, required=True)
    p = sub.add_parser("detail")
    for name in ("plan", "bands", "folder", "output"):
        p.add_argument("--" + name, required=True)
    args = parser.parse_args()
    {"deck": deck, "bands": analyse_bands, "detail": analyse_detail}[args.mode](args)


if __name__ == "__main__":
    main()
