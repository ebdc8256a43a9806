# Zintap

Zintap is an all-digital integer-N PLL for SKY130 that clocks the fabric of a network-on-chip
switch. It multiplies a 50 MHz reference by N = 10 to 15, giving 500 to 750 MHz in 50 MHz steps
into a 0.5 pF load, at 1.8 V ±5% from -40 to 125 °C. The phase detector is a 3-bit flash TDC. Its
eight parallel buffers of unequal drive give a nominal 12 ps step. A bang-bang PFD beside it
handles errors beyond the TDC range. A sign-sign LMS normalises the loop gain K_TDC·K_DCO/N
through a multiplier in the digital filter. The analog blocks are hand-written SPICE on the kit's
devices, and the logic is SystemVerilog co-simulated in ngspice through d_cosim and Verilator.

```
              +---------------------------------------------------------------+
 ref_in ----->| refbuf --+--> TDC, 8 paths of unequal drive -- q[7:0] ---+     |
 50 MHz       |          +--> BB-PFD ---------------------- up, dn, lead -+     |
              |          +--> ckr (inverted ref, logic clock)            v     |
              |                                            +------------------+ |
              |   bias (res_high_po) -- iref               | logic at 50 MHz  | |
              |                          |                 | sequencer, band  | |
              |                          v                 | search, LMS, PI, |<-- register bus
              |   DCO, 5 starved stages <-- band fine trk -| sigma-delta, lock| |
              |        |                                   +------------------+ |
              |        +--> outbuf --------------------------------------------------> clk_out, 0.5 pF
              |        +--> divider /10..15 --> fb (to TDC and BB-PFD)          |
              |                  ^ p[2:0], restart retimed by ref               |
              +---------------------------------------------------------------+
```

## Results

Figures at the typical corner (tt, 1.8 V, 27 °C) with ss and ff in parentheses where a row holds
at every corner. "Schematic" means the transistor netlists in `spice/` with estimated junction
areas and wire loads, "model" the C++ loop model on fits of those netlists, and "RTL" the logic
alone. Each figure names the run that made it. Rows that are not met, or whose part is not
built, are listed in `signoff/pending`.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| Lowest frequency of the lowest band reaching 500 MHz | ≤ 500 MHz | 396.7 (ss 398.2, ff 463.5) | schematic | `make dco` at each corner |
| Highest frequency of the highest band | ≥ 750 MHz | 1217.7 (ss 1030.2, ff 1447.9) | schematic | `make dco` at each corner |
| Least overlap of adjacent bands | ≥ 5% | 53.9 (ss 55.6, ff 52.2) | schematic | `make dco` at each corner |
| Fine span over the band step | ≥ 2 | 2.111 (ss 2.174, ff 2.046) | schematic | `make dco` at each corner |
| Shift of a 31/32 fine toggle at 50 MHz | ≤ 0.1 fine LSB | 0.026 (ss 0.016, ff 0.003) | schematic | `make dco` at each corner |
| Shift of a tracking-LSB toggle at 50 MHz | ≤ 0.1 fine LSB | 0.006 (ss 0.002, ff 0.002) | schematic | `make dco` at each corner |
| Tracking step over fine step | 0.1125 to 0.1375 | 0.1262 (ss 0.1300, ff 0.1318) | schematic | `make dco` at each corner |
| DCO drift at fixed codes, -40 to 125 °C | ±3% | -2.44 (ss -2.03, ff +2.10) | schematic | `make dco` at each corner |
| Mean TDC step | 7 to 21 ps | 12.19 (ss 15.42, ff 9.88) | schematic | `make tdc` at each corner |
| Missing TDC codes, 20 mismatch samples | 0 | 0 at tt, ss and ff | schematic | `make tdc MC=1` at each corner |
| Divider's first period after restart, N = 10 and 15 | N | 10 and 15 at tt, ss and ff | schematic | `make divider` at each corner |
| Shortest output pulse with en swept across the input edge | ≥ 45% | 49.70 (ss 49.86, ff 49.80) | schematic | `make outbuf` at each corner |
| Logic bench failures | 0 | 0 of 94 checks | RTL | `make logic` |
| LMS failure flagged in the case that cannot calibrate | 1 | 1 | RTL | `make logic` |
| Unknown outputs after reset | 0 | 0 | RTL | `make reset-test` |
| Closed-loop bandwidth over N = 10 to 15 | 0.6 to 1.8 MHz | 1.01 to 1.26 (ss 1.03 to 1.13; ff 1.12 to 1.42, but the model's linear check fails at N = 14) | model | signoff bench `model` in CI |
| Peaking over N = 10 to 15 | ≤ 2 dB | 1.09 (ss 1.36, ff 1.27) | model | signoff bench `model` in CI |
| Cold-start lock, worst ratio | ≤ 20 µs | 14.5 (ss 16.7, ff 17.7) | model | signoff bench `model` in CI |
| Integrated jitter, 10 kHz to 25 MHz, estimate | ≤ 15 ps rms | 69.5, DCO noise ruling it | model | signoff bench `model` in CI |
| Transistor loop locked, 50 cycles from 50 ps late at 750 MHz | 1 | not measured: the bench does not finish within its 60-minute limit (about 95 CPU minutes for the deck at tt) | schematic | signoff bench `loop` in CI |
| Stand-in loop locked (all six blocks behavioural) | 1 | 1, flag at cycle 25, preset 0.0009% from target, TIE 7.9 ps | stand-ins | `make loop-behavioural` |

The model's figures come from the model bench's own fit of the schematic at each corner. The flow
figures and the logic's share of the power come from the OpenROAD flow and OpenSTA, which are
not built yet.

## Plots

The plots in `doc/plots/` are generated and committed with their generators:

- `dco_tuning_tt.png`, every band's tuning line at tt (schematic), from `make dco` then
  `bash bench/dco/plot.sh build/run/dco/tt doc/plots/dco_tuning_tt.png`
- `phase_noise_tt.png`, the model's estimate of phase noise by source in the closed loop at tt,
  from `make model` then `bash bench/model/plot.sh build/run/model/tt/phase_noise.txt doc/plots/phase_noise_tt.png`
- `loop_lock_tt_standins.png`, phase error, TDC code and fine code per cycle of the stand-in loop
  at tt, from `make loop-behavioural` then
  `bash bench/loop/plot.sh build/run/loop/tt_behavioural doc/plots/loop_lock_tt_standins.png`

`make plots` draws the tuning lines, the transistor loop's lock transient and the phase noise of a corner from its last runs.

## Use

The main job is the closed loop on transistors at 750 MHz, 50 reference cycles from 50 ps off
lock, with the logic in d_cosim:

    make loop              # CORNER=tt by default; ss and ff are the other corners

The tests (measurement code, logic reset test, logic bench, noise estimate and loop model):

    make test

`signoff` is a tool that the project needs. It is installed on the build machines and run by
`make signoff` or `signoff run signoff/zintap.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. CI (`.ci/run`) builds everything from source, runs `make test`,
then the whole sign-off run, and prints `signoff/pending`.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block, and `zintap_top.spice`, which connects them |
| `rtl/` | the logic, one module a file |
| `bench/` | testbenches, one folder a bench; `bench/behavioural/` holds stand-ins of the blocks |
| `meas/` | `zmeas`, the measurement code (C++, tested by ctest) |
| `model/` | the event-driven loop model around the Verilated logic (C++17), with its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, logic, registers, the model's equations, notes on design failures, plots |
| `tests/cases/` | test inputs written for the project |
