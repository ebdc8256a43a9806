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
# Each point starts from its own operating point with the ring kicked and is
# read from 10 to 20 ns. A sweep through the codes in one transient was
# tried and reads the steps unsettled (see the fit note), while two points
# started alike creep alike, so their difference is sound.
WINDOW = (10e-9, 20e-9)

# TIMED RUN
# The tracking span and the local fine LSB are differences of about 0.2% of
# the frequency, so they are read in one transient after the start-up creep,
# which moves the operating code by about 1 MHz and lasts until about 90 ns
# at tt. A code change leaves a tail of about 0.1 MHz for 10 to 15 ns, and
# the periods scatter by about 0.1 MHz, so each code is held for 45 ns and
# read over its last 30. Both are taken against the operating code read
# last, after the creep. The fine step then gives the settling and is read
# for long enough that a DAC several times slower than the nominal one
# still shows its time constant.
TIMED = (           # name, end of the segment, length of its read
    ("t_base", 70e-9, 25e-9),
    ("t_trk", 115e-9, 30e-9),
    ("t_next", 160e-9, 30e-9),
    ("t_again", 190e-9, 18e-9),
)
STEP_READ = 40e-9

# The tracking step may differ from 1/16 of the local fine LSB by this share.
# The local LSB changes with the code (the step is +0.8% from 1/16 at tt and
# ss and -1.6% at ff at the fit's codes, against -0.2% at the DCO bench's fine
# 31), and the read scatters by about 0.5%, so 0.5% would fail sound fits.
TRK_TOLERANCE = 0.03


def band_subset(count, every):
    bands = list(range(0, count, every))
    if bands[-1] != count - 1:
        bands.append(count - 1)
    return bands


def loads(ports):
    rename = {"vss": "0", "en": "on", "out": "dco_out"}
    return ["", "* DCO AND ITS LOADS", "xbias vdd 0 on iref zintap_bias",
            "xdco " + " ".join(rename.get(p, p) for p in ports) + " zintap_dco",
            "xdiv vdd 0 dco_out on on on off fb zintap_divider",
            "xout vdd 0 on dco_out clk_out zintap_outbuf",
            "xfb_logic fb 0 0 vdd vdd fb_logic sky130_fd_sc_hd__buf_2",
            "cw_iref iref 0 20f", "cw_dco_out dco_out 0 8f", "cw_fb fb 0 15f", "cw_fabric clk_out 0 0.5p",
            ".ic v(xdco.ring1)=0", ".save v(dco_out) v(fb)", "",
            "* The shunts let the operating point converge at ff with the ring held, where gmin",
            "* and source stepping both fail at some codes",
            ".options method=trap klu reltol=2e-3 rshunt=1e12",
            ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


def deck(args):
    ports = dco_ports(args.netlist)
    widths = code_widths(ports)
    code_ports = [p for p in ports if re.fullmatch(r"(band|fine|trk)\d+", p)]
    trk_max = (1 << widths["trk"]) - 1
    points = []     # name, band, fine, trk, temperature
    if args.kind == "bands":
        for band in band_subset(1 << widths["band"], args.band_every):
            for fine in (0, 63):
                points.append((f"b{band}_f{fine}", band, fine, 0, args.temp))
    elif args.kind == "detail":
        for fine in DETAIL_CODES:
            points.append((f"d_f{fine}", args.band, fine, 0, args.temp))
    elif args.kind == "drift":
        for name, temp in (("d_ref", args.temp), ("d_cold", -40.0), ("d_hot", 125.0)):
            if name == "d_ref" or abs(temp - args.temp) > 0.5:
                points.append((name, args.band, args.fine, 0, temp))

    def levels(band, fine, trk):
        values = {"band": band, "fine": fine, "trk": trk}
        return {p: (values[p.rstrip("0123456789")] >> int(re.sub(r"\D", "", p))) & 1 for p in code_ports}

    out = [f"* Zintap DCO fit, {args.kind}", f".include {args.header}", f".include {args.netlist}",
           f".include {args.stdcells}", "", "* SUPPLIES", "vsup vdd 0 {vdd}", "",
           "* CODES AND ENABLES", "* Static levels through 1 kOhm",
           "xon vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2", "xoff 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2"]
    # timed run: name, start, fine, trk, read from, read to
    timed = args.kind == "detail"
    segments = []
    if timed:
        codes = {"t_base": (args.fine, 0), "t_trk": (args.fine, trk_max), "t_next": (args.fine + 1, 0),
                 "t_again": (args.fine, 0)}
        start = 0.0
        for name, end, length in TIMED:
            segments.append((name, start, *codes[name], end - length, end))
            start = end
        step_at = segments[-1][5]
        segments.append(("t_step", step_at, args.fine + args.step, 0, step_at, step_at + STEP_READ))

    # A timed bit adds a PWL source in series, which stays at zero until the first change,
    # so the static points (all shorter than the first segment) see their altered levels alone.
    first = levels(args.band, args.fine, 0)
    for p in code_ports:
        wave = []
        for _, start, fine, trk, _, _ in segments[1:]:
            level = args.vdd * (levels(args.band, fine, trk)[p] - first[p])
            previous = wave[-1][2] if wave else 0.0
            if level != previous:
                wave.append((start, previous, level))
        if wave:
            corners = ["0 0"]
            for start, previous, level in wave:
                corners += [f"{start:.4e} {previous}", f"{start + 100e-12:.4e} {level}"]
            out.append(f"v{p} {p}_m 0 dc 0")
            out.append(f"vtimed_{p} {p}_s {p}_m pwl({' '.join(corners)})")
        else:
            out.append(f"v{p} {p}_s 0 dc 0")
        out.append(f"r{p} {p}_s {p} 1k")
    out += loads(ports)

    plan_points, waves = [], []
    for name, band, fine, trk, temp in points:
        for p, level in levels(band, fine, trk).items():
            out.append(f"alter v{p} dc={args.vdd if level else 0}")
        out += [f"option temp={temp}", f"tran {args.tmax} {WINDOW[1]:.4e} 0 {args.tmax}",
                f"wrdata point_{name}.txt v(dco_out)", "destroy all"]
        plan_points.append([name, band, fine, trk, WINDOW[0], WINDOW[1], 0.0, f"point_{name}.edges", temp])
        waves.append([f"point_{name}.txt", "v(dco_out)", f"point_{name}.edges"])
    if timed:
        for p, level in first.items():
            out.append(f"alter v{p} dc={args.vdd if level else 0}")
        out += [f"option temp={args.temp}", f"tran {args.tmax} {segments[-1][5]:.4e} 0 {args.tmax}",
                "wrdata point_timed.txt v(dco_out) v(fb)", "destroy all"]
        for name, start, fine, trk, read_from, read_to in segments:
            plan_points.append([name, args.band, fine, trk, read_from, read_to, start, "point_timed.edges", args.temp])
        waves += [["point_timed.txt", "v(dco_out)", "point_timed.edges"],
                  ["point_timed.txt", "v(fb)", "point_timed.fb"]]
    out += ["quit", ".endc", ".end"]
    with open(args.output, "w") as f:
        f.write("\n".join(out) + "\n")
    json.dump({"widths": widths, "points": plan_points, "waves": waves, "step": args.step},
              open(args.output + ".json", "w"))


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


_edges = {}


def edges_of(folder, name):
    if name not in _edges:
        _edges[name] = read_edges(f"{folder}/{name}")
    return _edges[name]


def point_freq(folder, point):
    """Frequency over the point's window, at least three edges."""
    name, _, _, _, start, end, _, edges_file = point[:8]
    chosen = [t for t in edges_of(folder, edges_file) if start <= t <= end]
    if len(chosen) < 3:
        die(f"point {name}: {len(chosen)} edges from {start:.3e} to {end:.3e} s, 3 needed")
    return 1 / fit_period(chosen)


def analyse_bands(args):
    plan = json.load(open(args.plan))
    table = {}
    for point in plan["points"]:
        table.setdefault(point[1], {})[point[2]] = point_freq(args.folder, point)
    measured = sorted(table)
    count = 1 << plan["widths"]["band"]

    # Bands between the measured ones from a cubic in the band code, at fine 0 and 63 alike;
    # the law is smooth in the band code (see the fit note), and the detailed band is measured.
    ends = {}
    for fine in (0, 63):
        x = [float(b) for b in measured]
        y = [table[b][fine] for b in measured]
        coefficients = polyfit(x, y, min(3, len(x) - 1))
        ends[fine] = [table[b][fine] if b in table else sum(c * b ** k for k, c in enumerate(coefficients))
                      for b in range(count)]
    bands = [[ends[0][b], ends[63][b]] for b in range(count)]
    for b, (low, high) in enumerate(bands):
        if not high > low:
            die(f"band {b} does not rise from fine 0 to 63")
        if b and not low > bands[b - 1][0]:
            die(f"band {b} does not lie above band {b - 1} at fine 0")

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
    json.dump({"ends_hz": bands, "measured_bands": measured, "detail_band": best, "detail_fine": fine,
               "widths": plan["widths"]}, open(args.output, "w"), indent=1)


def polyfit(x, y, degree):
    """Least-squares polynomial, lowest power first, by the normal equations on a scaled abscissa."""
    scale = max(abs(v) for v in x) or 1.0
    u = [v / scale for v in x]
    n = degree + 1
    a = [[sum(ui ** (i + j) for ui in u) for j in range(n)] for i in range(n)]
    b = [sum(yi * ui ** i for ui, yi in zip(u, y)) for i in range(n)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(a[r][col]))
        a[col], a[pivot], b[col], b[pivot] = a[pivot], a[col], b[pivot], b[col]
        for r in range(n):
            if r != col:
                m = a[r][col] / a[col][col]
                a[r] = [v - m * w for v, w in zip(a[r], a[col])]
                b[r] -= m * b[col]
    return [b[i] / a[i][i] / scale ** i for i in range(n)]


def analyse_detail(args):
    plan = json.load(open(args.plan))
    result = json.load(open(args.bands))
    band = result["detail_band"]
    points = {p[0]: p for p in plan["points"]}
    codes = list(DETAIL_CODES)
    detail = [point_freq(args.folder, points[f"d_f{c}"]) for c in codes]
    if any(b <= a for a, b in zip(detail, detail[1:])):
        die(f"band {band} does not rise with the fine code: {detail}")

    # every band: its own ends, with the curvature of the detailed band as a share of its span
    span = detail[-1] - detail[0]
    shape = [(f - detail[0]) / span for f in detail]
    bands_hz = []
    for b, (low, high) in enumerate(result["ends_hz"]):
        bands_hz.append(detail if b == band else [low + s * (high - low) for s in shape])

    # TRACKING SPAN AND FINE LSB
    # The span over all tracking codes is read as the DCO bench reads it.
    def read(name):
        return point_freq(args.folder, points[name])
    f_base, f_again = read("t_base"), read("t_again")
    trk_max = (1 << plan["widths"]["trk"]) - 1
    span = read("t_trk") - f_again
    fine_lsb = read("t_next") - f_again
    if not fine_lsb > 0:
        die(f"fine {result['detail_fine'] + 1} does not lie above fine {result['detail_fine']}")
    trk_lsb = span / trk_max / fine_lsb
    ratio_error = trk_lsb * (trk_max + 1) - 1
    print(f"fit_dco: tracking step {trk_lsb:.5f} fine LSB ({100 * ratio_error:+.2f}% from 1/{trk_max + 1}), "
          f"fine LSB {fine_lsb / 1e6:.4f} MHz, creep {(f_base - f_again) / 1e3:+.0f} kHz from the first read to the last", file=sys.stderr)
    if abs(ratio_error) > TRK_TOLERANCE:
        die(f"the tracking step is {100 * ratio_error:+.2f}% from 1/{trk_max + 1}, more than "
            f"{100 * TRK_TOLERANCE:.1f}% (the carry would leave a gap)")

    # SETTLING
    # f = f_new + kick * step * exp(-(t - t0) / tau). A plain lag gives kick = -1, an
    # overshoot a positive kick. Over the read, tau, f_new and the amplitude are fitted
    # together from the extreme on, so the settled value does not come from an unsettled
    # tail; kick is chosen so that the excess phase, the tail past the read included,
    # is the fitted one.
    step_point = points["t_step"]
    edges = edges_of(args.folder, step_point[7])
    t0, t_end = step_point[6], step_point[5]
    after = [t for t in edges if t0 + 2e-9 < t <= t_end]
    if len(after) < 16:
        die(f"{len(after)} edges after the code step, 16 needed")
    times = [(a + b) / 2 - t0 for a, b in zip(after, after[1:])]
    freqs = [1 / (b - a) for a, b in zip(after, after[1:])]
    f_before = f_again
    rough = sum(freqs[-len(freqs) // 4:]) / (len(freqs) // 4)
    peak = max(range(len(freqs)), key=lambda k: abs(freqs[k] - rough))
    best = None
    for i in range(1, 400):
        tau = i * 0.25e-9
        x = [math.exp(-(t - times[peak]) / tau) for t in times[peak:]]
        y = freqs[peak:]
        n, sx, sy = len(x), sum(x), sum(y)
        sxx, sxy = sum(v * v for v in x), sum(v * w for v, w in zip(x, y))
        det = n * sxx - sx * sx
        if det <= 0:
            continue
        amplitude = (n * sxy - sx * sy) / det
        settled = (sy - amplitude * sx) / n
        residual = sum((w - settled - amplitude * v) ** 2 for v, w in zip(x, y))
        if best is None or residual < best[0]:
            best = (residual, tau, settled, amplitude)
    _, tau, f_new, amplitude = best
    step_hz = f_new - f_before
    if not step_hz > 0:
        die(f"the fine step does not raise the frequency ({step_hz:.4e} Hz)")
    step_codes = plan["step"]
    law_step = step_codes * fine_lsb
    if abs(step_hz / law_step - 1) > 0.2:
        die(f"the settled step {step_hz / 1e6:.3f} MHz lies more than 20% from {step_codes} fine LSB "
            f"({law_step / 1e6:.3f} MHz)")
    edges_after = [t for t in edges if t0 < t <= t_end]
    area = sum((1 / (b - a) - f_new) * (b - a) for a, b in zip(edges_after, edges_after[1:]))
    area += amplitude * tau * math.exp(-(t_end - t0 - times[peak]) / tau)
    kick = area / (tau * step_hz)
    print(f"fit_dco: settling tau {tau * 1e9:.2f} ns, kick {kick:.3f}, step {step_hz / 1e6:.3f} MHz "
          f"against {law_step / 1e6:.3f} MHz from the fine LSB", file=sys.stderr)

    # divider delay: each feedback edge less the DCO edge before it, over the stepped run
    fb = read_edges(f"{args.folder}/{[w[2] for w in plan['waves'] if w[2].endswith('.fb')][0]}")
    delays = []
    for t in fb:
        earlier = [e for e in edges if e < t]
        if earlier:
            delays.append(t - earlier[-1])
    if len(delays) < 2:
        die("too few divider edges for its delay")
    delays.sort()

    drift = []
    if args.drift:
        drift_plan = json.load(open(args.drift))
        at = {p[0]: (p[8], point_freq(args.folder, p)) for p in drift_plan["points"]}
        f_ref = at.pop("d_ref")[1]
        drift = [[temp, f / f_ref] for temp, f in at.values()]
    result.update({"drift": drift, "fine_codes": codes, "bands_hz": bands_hz,
                   "trk_lsb_in_fine": trk_lsb,
                   "fine_lsb_hz": fine_lsb, "settle_tau_s": tau, "settle_kick": kick, "step_hz": [step_hz, f_new],
                   "divider_delay_s": delays[len(delays) // 2]})
    json.dump(result, open(args.output, "w"), indent=1)


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="mode", required=True)
    p = sub.add_parser("deck")
    p.add_argument("kind", choices=["bands", "detail", "drift"])
    for name in ("header", "netlist", "stdcells", "output"):
        p.add_argument("--" + name, required=True)
    p.add_argument("--vdd", type=float, required=True)
    p.add_argument("--tmax", default="25p")
    p.add_argument("--band-every", type=int, default=5)
    p.add_argument("--band", type=int, default=0)
    p.add_argument("--fine", type=int, default=32)
    p.add_argument("--step", type=int, default=8)
    p.add_argument("--temp", type=float, default=27.0)
    p = sub.add_parser("bands")
    for name in ("plan", "folder", "output"):
        p.add_argument("--" + name, required=True)
    p = sub.add_parser("detail")
    for name in ("plan", "bands", "folder", "output"):
        p.add_argument("--" + name, required=True)
    p.add_argument("--drift")
    args = parser.parse_args()
    {"deck": deck, "bands": analyse_bands, "detail": analyse_detail}[args.mode](args)


if __name__ == "__main__":
    main()
