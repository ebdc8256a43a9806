#!/usr/bin/env python3
import sys

PERIOD = 20e-9          # reference period
VDD = 1.8


PRESET_WRITE = 90      # ckr edge of the last preset write


def bus_schedule():
    """(cycle, addr, word) for each ckr rising edge that writes, one write every second cycle."""
    groups = [
        (4, [(0, 0x04F4),     # CTRL: manual override, N 15, wait 4
             (2, 0x0007),     # BAND 7
             (3, 0x2080),     # FINE 32.5
             (0, 0x04F7)]),   # CTRL: enable, start, manual override
        (40, [(3, 0x2088)]),  # FINE 32.53125, tracking code 4.25
        # Loop preset from manual override with the DCO running: start in
        # tracking at band 11, FINE 33.40625, g = 1.0, lock count 16, window 1
        (PRESET_WRITE - 11, [(0, 0x04F7), (6, 0x1001), (2, 0x000B), (3, 0x2168),
                             (4, 0x0020), (0, 0x04FB)]),
    ]
    rows = []
    for cycle, writes in groups:
        for addr, word in writes:
            rows.append((cycle + 1, addr, word))
            cycle += 2
    return rows


# Codes that the bench holds on the DCO through the shell before the logic's first write
HOLD_CYCLES = 3
HOLD_CODES = {"band": 9, "fine": 17, "trk": 5}


def pwl(levels, name):
    """Piecewise-linear source that holds levels[k] around ckr edge k."""
    points = ["0 0"]
    last = 0
    for k, level in enumerate(levels):
        if level != last:
            t = k * PERIOD + 1e-9          # change 9 ns before the ckr edge
            points.append(f"{t - 0.1e-9:.4e} {last * VDD}")
            points.append(f"{t:.4e} {level * VDD}")
            last = level
    return f"v{name} {name} 0 pwl({' '.join(points)})"


def tracking(word, trk_bits):
    """Tracking code of a FINE word, and the share of cycles one above it."""
    scaled = (word & 0xFF) * (1 << trk_bits) / 256
    return int(scaled), scaled - int(scaled)


def deck(so_path, cycles, trk_bits):
    rows = {r[0]: r for r in bus_schedule()}
    bits = {"we": []}
    for i in range(3):
        bits[f"a{i}"] = []
    for i in range(16):
        bits[f"b{i}"] = []
    for k in range(cycles):
        _, addr, word = rows.get(k, (k, None, 0))
        bits["we"].append(int(addr is not None))
        for i in range(3):
            bits[f"a{i}"].append(((addr or 0) >> i) & 1)
        for i in range(16):
            bits[f"b{i}"].append((word >> i) & 1)
    held = [int(k < HOLD_CYCLES) for k in range(cycles)]
    bits["hold"] = held
    for name, width in (("band", 4), ("fine", 6), ("trk", 4)):
        for i in range(width):
            bits[f"h{name}{i}"] = [level * ((HOLD_CODES[name] >> i) & 1) for level in held]
    inputs = (["rstn", "ckr", "fb"] + [f"q{i}" for i in range(7, -1, -1)] + ["up", "dn", "lead"]
              + ["hold"] + [f"hband{i}" for i in range(3, -1, -1)] + [f"hfine{i}" for i in range(5, -1, -1)]
              + [f"htrk{i}" for i in range(3, -1, -1)]
              + ["we", "a2", "a1", "a0"] + [f"b{i}" for i in range(15, -1, -1)])
    outputs = ([f"band{i}" for i in range(3, -1, -1)] + [f"fine{i}" for i in range(5, -1, -1)]
               + [f"trk{i}" for i in range(trk_bits - 1, -1, -1)] + [f"p{i}" for i in range(2, -1, -1)]
               + ["divrst", "biasen", "dcoen", "outen", "lock", "st2", "st1", "st0"])
    lines = [
        "zintap_cosim manual override check",
        f"vrstn rstn 0 pwl(0 0 50n 0 50.1n {VDD})",
        # ckr rises at 10 ns, the middle of the reference period
        f"vckr ckr 0 pulse(0 {VDD} 10n 50p 50p 9.95n 20n)",
        "vfb fb 0 0",
        "vq7 q7 0 0", "vq6 q6 0 0", "vq5 q5 0 0", "vq4 q4 0 0",
        f"vq3 q3 0 {VDD}", f"vq2 q2 0 {VDD}", f"vq1 q1 0 {VDD}", f"vq0 q0 0 {VDD}",
        "vup up 0 0", "vdn dn 0 0", "vlead lead 0 0",
    ]
    for name, levels in bits.items():
        lines.append(pwl(levels, name))
    lines += [
        ".model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)",
        ".model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)",
        f".model logic d_cosim simulation=\"{so_path}\" delay=10p",
        f"ain [{' '.join(inputs)}] [{' '.join('d_' + n for n in inputs)}] adc",
        f"alogic [{' '.join('d_' + n for n in inputs)}] [{' '.join('o_' + n for n in outputs)}] logic",
        f"aout [{' '.join('o_' + n for n in outputs)}] [{' '.join(outputs)}] dac",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 0.2n {cycles * PERIOD * 1e9:.0f}n",
        "wrdata cosim_check.dat " + " ".join(f"v({n})" for n in outputs),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check(path, cycles, trk_bits):
    with open(path) as f:
        header = f.readline().split()
        table = [list(map(float, line.split())) for line in f if line.strip()]
    if not table:
        sys.exit("cosim_check: empty waveform table")
    col = {name: i for i, name in enumerate(header)}

    def value(row, names):
        v = 0
        for n in names:
            v = (v << 1) | (row[col[f"v({n})"]] > 0.9)
        return v

    samples = []
    for k in range(cycles - 1):
        t = k * PERIOD + 19e-9               # just before ckr edge k + 1
        row = min(table, key=lambda r: abs(r[0] - t))
        samples.append({
            "band": value(row, [f"band{i}" for i in range(3, -1, -1)]),
            "fine": value(row, [f"fine{i}" for i in range(5, -1, -1)]),
            "trk": value(row, [f"trk{i}" for i in range(trk_bits - 1, -1, -1)]),
            "p": value(row, [f"p{i}" for i in range(2, -1, -1)]),
            "divrst": value(row, ["divrst"]),
            "en": value(row, ["biasen", "dcoen", "outen"]),
            "state": value(row, ["st2", "st1", "st0"]),
            "lock": value(row, ["lock"]),
        })
    for k, s in enumerate(samples):
        print(f"{k:3d} {s}", file=sys.stderr)
    fails = []
    held = samples[:HOLD_CYCLES - 1]
    if any((s["band"], s["fine"], s["trk"]) != tuple(HOLD_CODES.values()) for s in held):
        fails.append("codes held by the bench before the first write: band {band}, fine {fine}, "
                     "tracking {trk}".format(**HOLD_CODES))
    steady = samples[25:40]
    dither = samples[46:PRESET_WRITE - 11]
    half, _ = tracking(0x2080, trk_bits)
    if any(s["band"] != 7 or s["fine"] != 32 or s["trk"] != half for s in steady):
        fails.append(f"FINE 32.5: band 7, fine 32, tracking {half}")
    if any(s["state"] != 6 or s["en"] != 7 or s["divrst"] != 0 or s["p"] != 7 for s in steady):
        fails.append("manual state with bias, DCO and output on, divider running at N = 15")
    low, share = tracking(0x2088, trk_bits)
    above = sum(s["trk"] == low + 1 for s in dither)
    if any(s["band"] != 7 or s["fine"] != 32 or s["trk"] not in (low, low + 1) for s in dither) \
            or abs(above / len(dither) - share) > 0.05:
        fails.append(f"FINE 32.53125: tracking {low} and {low + 1}, {share:.2f} of cycles at {low + 1} "
                     f"({above}/{len(dither)})")
    # Preset: the codes hold from the FINE write on, through WAIT (divider
    # held again) and TRACK five edges later, where the divider is released.
    # Lock follows 3 ignored and 16 good samples.
    w = PRESET_WRITE
    locked = next((k for k in range(w, len(samples)) if samples[k]["lock"]), None)
    tracked = samples[w - 3:]
    low, share = tracking(0x2168, trk_bits)
    above = sum(s["trk"] == low + 1 for s in tracked)
    release = next((k for k in range(w + 1, len(samples)) if samples[k]["divrst"] == 0), None)
    if samples[w]["state"] != 6 or samples[w + 1]["state"] != 1 or samples[w + 1]["divrst"] != 1 \
            or release != w + 6 or samples[w + 6]["state"] != 5:
        fails.append(f"preset: WAIT at {w + 1}, TRACK and divider release at {w + 6} (release at {release})")
    if locked is None or locked != w + 6 + 19:
        fails.append(f"preset: lock 19 cycles after the release (at {locked})")
    if any(s["band"] != 11 or s["fine"] != 33 or s["trk"] not in (low, low + 1) or s["en"] not in (6, 7)
           for s in tracked) \
            or abs(above / len(tracked) - share) > 0.07:
        fails.append(f"preset: band 11, fine 33, tracking {low} and {low + 1}, {share:.2f} of cycles at {low + 1} "
                     f"({above}/{len(tracked)})")
    for f in fails:
        print(f"cosim_check: failed: {f}", file=sys.stderr)
    print(f"cosim_failures = {len(fails)}")
    return len(fails)


if __name__ == "__main__":
    mode, cycles, trk_bits = sys.argv[1], int(sys.argv[3]), int(sys.argv[4])
    if mode == "deck":
        sys.stdout.write(deck(sys.argv[2], cycles, trk_bits))
    else:
        sys.exit(1 if check(sys.argv[2], cycles, trk_bits) else 0)
