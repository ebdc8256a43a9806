#!/usr/bin/env python3
import argparse
import sys

REF_PERIOD = 20e-9
REF_EDGE = 250e-12          # 0-100% edge of the reference source
REF_R = 50                  # source impedance of the reference
BUS_SETUP = 2e-9            # bus changes this long after a reference rising edge
BRIDGE_DELAY = "10p"        # every bridge and the co-simulation, set explicitly
DAC_EDGE = "60p"

COSIM_IN = (["rst_n", "ckr", "fb"] + [f"q{i}" for i in range(7, -1, -1)]
            + ["up", "dn", "lead", "bus_we", "bus_hi", "bus_a2", "bus_a1", "bus_a0"]
            + [f"bus_b{i}" for i in range(7, -1, -1)])
COSIM_OUT = ([f"band{i}" for i in range(3, -1, -1)] + [f"fine{i}" for i in range(5, -1, -1)]
             + [f"trk{i}" for i in range(2, -1, -1)] + [f"p{i}" for i in range(2, -1, -1)]
             + ["div_rst", "bias_en", "dco_en", "out_en", "lock", "state2", "state1", "state0"])
TO_BLOCKS = [name for name in COSIM_OUT if name not in ("lock", "state2", "state1", "state0")]
FROM_BLOCKS = ["ckr", "fb"] + [f"q{i}" for i in range(8)] + ["up", "dn", "lead"]
BENCH_DRIVEN = ["rst_n", "bus_we", "bus_hi", "bus_a2", "bus_a1", "bus_a0"] + [f"bus_b{i}" for i in range(8)]
PRESET_ENABLES = ("bias_en", "dco_en")
CODES = [f"band{i}" for i in range(4)] + [f"fine{i}" for i in range(6)] + [f"trk{i}" for i in range(3)]


# Transients with KLU; KLU is never used for .noise
CONTROL_START = [".options method=trap klu", ".control", "set wr_singlescale", "set wr_vecnames",
                 "option numdgt=12"]


def pwl_line(name, node, points):
    body = " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points)
    return f"v{name} {node} 0 pwl({body})"


def bus_points(writes, start, first_cycle):
    """Byte-wide bus: high byte then low byte, one reference cycle each."""
    levels = {name: [(0.0, 0)] for name in BENCH_DRIVEN if name != "rst_n"}

    def put(name, time, value):
        last = levels[name][-1][1]
        if value != last:
            levels[name] += [(time, last), (time + 100e-12, value)]

    cycle = first_cycle
    for address, value in writes:
        for high in (1, 0):
            time = start + cycle * REF_PERIOD + BUS_SETUP
            byte = (value >> 8) & 0xFF if high else value & 0xFF
            put("bus_we", time, 1)
            put("bus_hi", time, high)
            for bit in range(3):
                put(f"bus_a{bit}", time, (address >> bit) & 1)
            for bit in range(8):
                put(f"bus_b{bit}", time, (byte >> bit) & 1)
            cycle += 1
    put("bus_we", start + cycle * REF_PERIOD + BUS_SETUP, 0)
    return levels, cycle


def header_lines(args, title):
    return [title, f".include {args.header}", f".include {args.stdcells}", f".include {args.netlist}"]


def loop_deck(args):
    """Closed loop. The run stops at the first feedback edge after the divider's release and moves
    the reference so that its next edge comes `late` before the feedback edge after that one."""
    writes = [(int(a, 0), int(v, 0)) for a, v in (w.split(":") for w in args.writes.split(","))]
    levels, last_cycle = bus_points(writes, args.ref_start, args.first_write_cycle)
    # divider held in restart from two cycles after the last write until the release
    guard = args.ref_start + (last_cycle + 2) * REF_PERIOD
    limit = guard + (args.wait_cycles + 10 + args.cycles + 2) * REF_PERIOD
    half = args.vdd / 2
    width = REF_PERIOD / 2 - REF_EDGE
    pulse = f"0 {args.vdd} {{}} {REF_EDGE:.4e} {REF_EDGE:.4e} {width:.6e} {REF_PERIOD:.6e}"
    lines = header_lines(args, "* Zintap closed loop with the logic in d_cosim") + [
        f".include {args.top}",
        "",
        "* SUPPLIES",
        "vip vdd_ip 0 {vdd}",
        "vdig vdd_dig 0 {vdd}",
        "",
        "* REFERENCE",
        f"vref ref_src 0 pulse({pulse.format(f'{args.ref_start:.6e}')})",
        f"rref ref_src ref_in {REF_R}",
        "",
        "* IP",
        "xtop vdd_ip 0 ref_in clk_out " + " ".join(
            CODES + [f"p{i}" for i in range(3)] + ["div_rst", "bias_en", "dco_en", "out_en"]
            + ["ref", "ckr", "fb"] + [f"q{i}" for i in range(8)] + ["up", "dn", "lead"]) + " zintap_top",
        "cfabric clk_out 0 0.5p",
        "",
        "* LOGIC",
        f".model to_logic adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
        f".model from_logic dac_bridge(out_low=0 out_high={{vdd}} t_rise={DAC_EDGE} t_fall={DAC_EDGE})",
        f'.model logic d_cosim simulation="{args.cosim}" delay={BRIDGE_DELAY}',
    ]
    for name in FROM_BLOCKS:
        lines.append(f"xin_{name} {name} 0 0 vdd_dig vdd_dig {name}_l sky130_fd_sc_hd__buf_2")
    for name in BENCH_DRIVEN:
        lines.append(f"xin_{name} {name}_s 0 0 vdd_dig vdd_dig {name}_l sky130_fd_sc_hd__buf_2")
    lines.append("ain [" + " ".join(f"{n}_l" for n in COSIM_IN) + "] ["
                 + " ".join(f"d_{n}" for n in COSIM_IN) + "] to_logic")
    lines.append("alogic [" + " ".join(f"d_{n}" for n in COSIM_IN) + "] ["
                 + " ".join(f"o_{n}" for n in COSIM_OUT) + "] logic")
    lines.append("aout [" + " ".join(f"o_{n}" for n in COSIM_OUT) + "] ["
                 + " ".join(f"{n}_l" for n in COSIM_OUT) + "] from_logic")
    for name in TO_BLOCKS:
        if name in PRESET_ENABLES:
            lines.append(f"xout_{name} {name}_l preset 0 0 vdd_dig vdd_dig {name} sky130_fd_sc_hd__or2_1")
        else:
            lines.append(f"xout_{name} {name}_l 0 0 vdd_dig vdd_dig {name} sky130_fd_sc_hd__buf_2")
    release = args.ref_start + (args.first_write_cycle + 3) * REF_PERIOD
    lines += ["", "* PRESET VOLTAGES",
              "* Bias and DCO start at their operating point, held on until the logic's first write",
              "* has enabled them. A DCO started from its enable edge creeps by about 1% over 2 us.",
              pwl_line("preset", "preset", [(0.0, 1), (release, 1), (release + 100e-12, 0)]),
              ".ic v(xtop.xdco.ring1)=0",
              "", "* BENCH STIMULUS",
              pwl_line("rst_n", "rst_n_s", [(0.0, 0), (args.ref_start + 1.2 * REF_PERIOD, 0),
                                            (args.ref_start + 1.2 * REF_PERIOD + 100e-12, 1)])]
    for name, points in levels.items():
        lines.append(pwl_line(name, f"{name}_s", points))
    probes = (["v(ref)", "v(fb)", "v(ckr)", "v(clk_out)", "v(lock_l)", "v(div_rst)"]
              + [f"v(q{i})" for i in range(8)] + [f"v(fine{i})" for i in range(6)]
              + [f"v(trk{i})" for i in range(3)] + ["v(vdd_ip)", "i(vip)", "v(vdd_dig)", "i(vdig)"])
    lines += [
        "",
        *CONTROL_START,
        f"stop when time > {guard:.6e}",
        f"tran {args.tmax} {limit:.6e} 0 {args.tmax}",
        "",
        "* FIRST FEEDBACK EDGE AFTER THE RELEASE",
        "delete all",
        f"stop when v(fb) > {half}",
        "resume",
        "let last = length(time) - 1",
        f"let edge = time[last - 1] + ({half} - v(fb)[last - 1]) * (time[last] - time[last - 1])"
        " / (v(fb)[last] - v(fb)[last - 1])",
        "",
        "* REFERENCE STEP",
        f"meas tran source_edge when v(ref_src)={half} rise=2",
        f"meas tran buffer_edge when v(ref)={half} rise=2",
        f"let delay = edge + {REF_PERIOD:.6e} - {args.late:.6e} - (buffer_edge - source_edge) - {REF_EDGE / 2:.6e}",
        f"alter @vref[pulse] = [ {pulse.format('$&delay')} ]",
        f"let finish = edge + {REF_PERIOD:.6e} + {args.cycles} * {REF_PERIOD:.6e} + 1e-9",
        "delete all",
        "stop when time > $&finish",
        "resume",
        "",
        f"print edge delay finish > {args.meta}",
        f"wrdata {args.wrdata} " + " ".join(probes),
        "quit",
        ".endc",
        ".end",
    ]
    print(f"writes end at cycle {last_cycle}, guard {guard:.3e} s", file=sys.stderr)
    return "\n".join(lines) + "\n"


def dco_deck(args):
    """The DCO with the loop's loads, its codes stepped through segments by kit buffers. Bias and
    DCO run from their operating point, with the ring kicked, as they do in the loop."""
    segments = [tuple(float(x) for x in seg.split(":")) for seg in args.segments.split(",")]
    bits = {name: [] for name in CODES}
    time = args.start
    for band, fine, trk, length in segments:
        for name, value, count in (("band", band, 4), ("fine", fine, 6), ("trk", trk, 3)):
            for bit in range(count):
                level = (int(value) >> bit) & 1
                points = bits[f"{name}{bit}"]
                if not points:
                    points.append((0.0, level))
                elif points[-1][1] != level:
                    points += [(time, points[-1][1]), (time + 100e-12, level)]
        time += length
    lines = header_lines(args, "* Zintap DCO at preset codes, with the loop's loads") + [
        "",
        "* SUPPLIES",
        "vip vdd_ip 0 {vdd}",
        "vdig vdd_dig 0 {vdd}",
        "",
        "* CODES AND ENABLES THROUGH LOGIC-LIKE DRIVERS",
        "xon vdd_dig 0 0 vdd_dig vdd_dig on sky130_fd_sc_hd__buf_2",
    ]
    for name, points in bits.items():
        lines.append(pwl_line(name, f"{name}_s", points))
        lines.append(f"x{name} {name}_s 0 0 vdd_dig vdd_dig {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* DCO AND ITS LOADS",
        "xbias vdd_ip 0 on iref zintap_bias",
        "xdco vdd_ip 0 on iref " + " ".join(CODES) + " dco_out zintap_dco",
        "xdiv vdd_ip 0 dco_out vdd_ip vdd_ip vdd_ip 0 fb zintap_divider",
        "xout vdd_ip 0 on dco_out clk_out zintap_outbuf",
        "cw_iref iref 0 20f",
        "cw_dco_out dco_out 0 8f",
        "cw_fb fb 0 15f",
        "cfabric clk_out 0 0.5p",
        ".ic v(xdco.ring1)=0",
        "",
        *CONTROL_START,
        f"tran {args.tmax} {time:.6e} 0 {args.tmax}",
        f"wrdata {args.wrdata} v(dco_out)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["loop", "dco"])
    parser.add_argument("--header", required=True)
    parser.add_argument("--stdcells", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--wrdata", required=True)
    parser.add_argument("--tmax", default="13.3p")
    parser.add_argument("--vdd", type=float, default=1.8)
    # dco mode
    parser.add_argument("--segments", help="band:fine:trk:seconds,... for the dco mode")
    parser.add_argument("--start", type=float, default=10e-9, help="dco mode: settling time before the first segment")
    # loop mode
    parser.add_argument("--top")
    parser.add_argument("--cosim")
    parser.add_argument("--writes", help="address:value,... in order")
    parser.add_argument("--ref-start", type=float, default=5e-9)
    parser.add_argument("--first-write-cycle", type=int, default=4)
    parser.add_argument("--wait-cycles", type=int, default=10)
    parser.add_argument("--cycles", type=int, default=50)
    parser.add_argument("--late", type=float, default=50e-12)
    parser.add_argument("--meta", default="loop.meta")
    args = parser.parse_args()
    needed = ["segments"] if args.mode == "dco" else ["top", "cosim", "writes"]
    missing = [name for name in needed if getattr(args, name) is None]
    if missing:
        parser.error("the %s mode needs --%s" % (args.mode, ", --".join(missing)))
    sys.stdout.write(dco_deck(args) if args.mode == "dco" else loop_deck(args))


if __name__ == "__main__":
    main()
