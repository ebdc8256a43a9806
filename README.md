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

Figures at the typical corner (tt, 1.8 V, 27 °C) unless a corner is named. "Schematic" means
the transistor netlists in `spice/` with estimated junction areas and wire loads. Each figure
names the run that made it. Rows that are not met, or whose part is not built, are listed in
`signoff/pending`.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| Lowest frequency of the lowest band reaching 500 MHz | ≤ 500 MHz | 420.9 (ss 453.7, ff 422.8) | schematic | `make dco` at each corner |
| Highest frequency of the highest band | ≥ 750 MHz | 1094.4 (ss 914.2, ff 1309.1) | schematic | `make dco` at each corner |
| Least overlap of adjacent bands | ≥ 5% | 34.5 (ss 24.0, ff 38.0) | schematic | `make dco` at each corner |
| DCO drift at fixed codes, -40 to 125 °C | ±3% | -2.67 (ss -20.2, ff -0.93) | schematic | `make dco` at each corner |
| Mean TDC step | 7 to 21 ps | 12.19 (ss 15.42, ff 9.88) | schematic | `make tdc` at each corner |
| Missing TDC codes, 20 mismatch samples | 0 | 0 at tt, ss and ff | schematic | `make tdc MC=1` at each corner |
| Logic bench failures | 0 | 0 | RTL | `make logic` |
| LMS failure flagged in the case that cannot calibrate | 1 | 1 | RTL | `make logic` |
| Unknown outputs after reset | 0 | 0 | RTL | `make reset-test` |
| Transistor loop locked, 50 cycles from 50 ps late at 750 MHz | 1 | not locked: the DCO's mean frequency moves with its own code switching, so it leaves its preset | schematic | `make loop` at tt |
| Stand-in loop locked (all six blocks behavioural) | 1 | 1, flag at cycle 26, codes 3 to 4 in the last 10 cycles | stand-ins | `make loop-behavioural` |
| Each block alone in the stand-in loop | locks | TDC, BB-PFD, divider, bias with output buffer lock; the DCO does not | schematic and stand-ins | `bench/loop/run.sh` with `BEHAVIOURAL` |

Bandwidth, peaking, cold-start lock time, random jitter and the model's agreement with the
transistors come from the loop model, which is not built yet. The flow figures come from the
OpenROAD flow script, which is not built yet either.

## Plots

The plots in `doc/plots/` are generated and committed with their generators:

- `dco_tuning_tt.png`, every band's tuning line at tt, from `make dco` then `bash bench/dco/plot.sh build/run/dco/tt doc/plots/dco_tuning_tt.png` (`make plots` draws it with the loop's plot)
- `loop_lock_tt_standins.png`, phase error, TDC code and fine code per cycle of the stand-in loop at tt, from `make loop-behavioural` then `bash bench/loop/plot.sh build/run/loop/tt_behavioural doc/plots/loop_lock_tt_standins.png`. The transistor loop's plot (`make plots`) follows once it locks.

## Use

The main job is the closed loop on transistors at 750 MHz, 50 reference cycles from 50 ps off
lock, with the logic in d_cosim:

    make loop              # CORNER=tt by default; ss and ff are the other corners

The tests (measurement code, logic reset test and logic bench):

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
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, notes on design failures, plots |
| `tests/cases/` | test inputs written for the project |
