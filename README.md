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
areas and wire loads, "extracted" the drawn TDC's capacitance-only extraction, which the
sign-off runs simulate in every bench that holds the TDC, "model" the C++ loop model on fits of
those netlists, and "RTL" the logic alone. Unless the row says otherwise, each figure comes from
the clean-clone CI run of commit 93cce54 (`.ci/run`, both sign-off runs), whose circuits, logic
and benches are those of this revision. Rows that are not met are listed in `signoff/pending`.

| Figure | Limit | Value | Source | Run |
|---|---|---|---|---|
| Lowest frequency of the lowest band reaching 500 MHz | ≤ 500 MHz | 386.8 (ss 427.9, ff 458.5) | schematic | signoff bench `dco` |
| Highest frequency of the highest band | ≥ 750 MHz | 1197.6 (ss 999.1, ff 1443.0) | schematic | signoff bench `dco` |
| Least overlap of adjacent bands | ≥ 5% | 55.3 (ss 56.8, ff 53.9) | schematic | signoff bench `dco` |
| Fine span over the band step | ≥ 2 | 2.153 (ss 2.210, ff 2.092) | schematic | signoff bench `dco` |
| Shift of a 31/32 fine toggle at 50 MHz | ≤ 0.1 fine LSB | 0.034 (ss 0.031, ff 0.040) | schematic | signoff bench `dco` |
| Shift of a tracking-LSB toggle at 50 MHz | ≤ 0.1 fine LSB | 0.000 (ss 0.002, ff 0.001) | schematic | signoff bench `dco` |
| Tracking step over fine step | 1/16 ± 1.5% | 0.0625 (ss 0.0626, ff 0.0624) | schematic | signoff bench `dco` |
| DCO drift at fixed codes, -40 to 125 °C | ±3% | -2.78 (ss +2.03, ff -2.20), read from the ring's tenth edge to about 44 ns after it starts, before it has settled; settled, the drift at tt, 125 °C fails ±3% (-3.12% from 100 to 160 ns in a copy of the bench's deck, `doc/notes/dco-drift-settled.md`, listed in `signoff/pending` as dco_drift_settled) | schematic | signoff bench `dco` |
| Lowest codes at 125 °C, settled, that the divider at N = 10 or clk_out does not follow | 0 | 0 at tt, ss and ff | schematic | signoff bench `dco` |
| Mean TDC step | 7 to 21 ps | 12.10 (ss 15.74, ff 9.49) | extracted | `signoff run signoff/tdc.toml` and signoff bench `tdc` |
| TDC offset at the bench's ports | | +9.21 (ss +0.34, ff +5.49) ps | extracted | signoff bench `tdc` |
| Mean TDC step and offset, schematic | | 9.83 ps and +8.25 ps at tt | schematic | `CORNER=tt RUN_TAG=sch_final bash bench/tdc/run.sh`, outside sign-off |
| Missing TDC codes, 20 mismatch samples | 0 | 0 in all 60 samples (20 at each corner) and in every nominal run | extracted | signoff bench `tdc` |
| TDC area | | 18,440 µm² | extracted | `signoff run signoff/tdc.toml` |
| Divider's first period after restart, N = 10 and 15 | N | 10 and 15 at tt, ss and ff | schematic | signoff bench `divider` |
| Shortest output pulse with en swept across the input edge | ≥ 45% | 49.95 (ss 49.59, ff 49.91) | schematic | signoff bench `outbuf` |
| Output pulses passed after a stopped input, en low | 0 | 0 at tt, ss and ff | schematic | signoff bench `outbuf` |
| Logic bench failures | 0 | 0 failures, its 17 listed cases all passing, LMS failure flagged, latency 2 cycles | RTL | signoff bench `logic` |
| Unknown outputs after reset | 0 | 0 | RTL | `make reset-test` |
| Closed-loop bandwidth over N = 10 to 15 | 0.6 to 1.8 MHz | 1.149 to 1.287 (ss 1.047 to 1.245, ff 1.181 to 1.336) | model | signoff bench `model` |
| Peaking over N = 10 to 15 | ≤ 2 dB | 1.35 (ss 1.27, ff 1.20) | model | signoff bench `model` |
| Cold-start lock, worst ratio | ≤ 20 µs | 12.3 (ss 13.7, ff 12.5) | model | signoff bench `model` |
| Cold-start lock over N = 10 to 15 and 1000 DCO phases at enable, on the TDC sets of the fit, the fit with a 4 ps centre code, 20 mismatch samples and the corner's cases | ≤ 20 µs, every start locked | 17.00 (ss 17.28, ff 19.08), every start locked | model, TDC extracted | signoff bench `model`, samples from `make tdc-samples` |
| Integrated jitter, 10 kHz to 25 MHz, estimate | ≤ 15 ps rms | 19.77, DCO noise ruling it | model | signoff bench `model` |
| Transistor loop locked, 50 cycles from 50 ps late at 750 MHz | 1 | 1 at cycle 25 (ss 21, ff 31) | schematic, TDC extracted | signoff bench `loop` |
| DCO against its preset with the codes held in the loop deck | ≤ 0.05% | 0.0048 (ss 0.0048, ff 0.0186) | schematic, TDC extracted | signoff bench `loop` |
| TIE peak to peak over the last 10 cycles | ≤ 80 ps | 7.48 (ss 10.04, ff 6.52). Measured at the run's locked code, near its preset (fine 36.61 at tt, 41.55 at ss, 30.31 at ff), away from a carry of the tracking sigma-delta into the fine DAC. A locked code in the top sixteenth of a fine LSB makes that carry every few cycles, each carry moves the phase for one cycle, and the TIE is then larger. The loop bench has not measured that case. | schematic, TDC extracted | signoff bench `loop` |
| Model against transistors after the step | ≤ 20% | 21.66 (ss 13.11, ff 664.01) | model and schematic | signoff bench `loop` |
| IP power at 750 MHz, output buffer and logic included | ≤ 28 mW (stretch 16) | 6.59 (analog 5.46, logic 1.13) | schematic, TDC extracted, synthesised logic | signoff bench `loop` |
| Loop bench CPU a corner | | 2474 s (ss 2222, ff 2834) | | signoff bench `loop` |
| Flow violations (setup, hold, slew, capacitance, routing DRC, antenna) | 0 | 0 | routed layout | signoff bench `flow` |
| Worst setup slack, slow and fast corners, 5% derate | ≥ 0 ns | +0.231 (fast +3.189) | routed layout | signoff bench `flow` |
| Worst hold slack, slow and fast corners, 5% derate | ≥ 0 ns | +0.088 | routed layout | signoff bench `flow` |
| Logic's cells and routed power | | 6404 cells, 9.95 mW (flow's default activity) | routed layout | signoff bench `flow` |

Power by block at tt, 750 MHz: the loop deck's supply over the last 10 cycles gives 5.46 mW for
the analog blocks with the output buffer into 0.5 pF, and the synthesised logic 1.13 mW (OpenSTA on
the locked model's activity). The block benches give the DCO about 2.7 mW, the output buffer
1.74 mW, the TDC 0.54 mW and the divider 0.29 mW, each at its own bench's operating point.

The model's figures come from the model bench's own fit of the schematic blocks and the extracted
TDC at each corner. The datasheet (`doc/datasheet.md`, written by `make datasheet`) gives every
row with its run.

## Plots

The plots in `doc/plots/` are generated and committed with their generators:

- `dco_tuning_tt.png`, every band's tuning line at tt (schematic), from `make dco` then
  `bash bench/dco/plot.sh build/run/dco/tt doc/plots/dco_tuning_tt.png`
- `phase_noise_tt.png`, the model's estimate of phase noise by source in the closed loop at tt,
  from `make model` then `bash bench/model/plot.sh build/run/model/tt/phase_noise.txt doc/plots/phase_noise_tt.png`
- `loop_lock_tt_standins.png`, phase error, TDC code and fine code per cycle of the stand-in loop
  at tt, from `make loop-behavioural` then
  `bash bench/loop/plot.sh build/run/loop/tt_behavioural doc/plots/loop_lock_tt_standins.png`
- `loop_lock_tt.png`, phase error, TDC code and fine code per cycle of the transistor loop at tt
  with the extracted TDC (the loop bench's run at tt in the clean-clone CI run), from
  `bash bench/loop/plot.sh RUN_DIR doc/plots/loop_lock_tt.png`
- `tdc_layout.png`, the drawn TDC, from `make tdc-layout-plot` (`tools/plot_layout.py` on the GDS
  that `make tdc-layout` builds)

`make plots` draws the tuning lines, the transistor loop's lock transient and the phase noise of a corner from its last runs.

## Use

The main job is the closed loop on transistors at 750 MHz, 50 reference cycles from 50 ps off
lock, with the logic in d_cosim:

    make loop              # CORNER=tt by default; ss and ff are the other corners

The tests (measurement code, logic reset test, logic bench, noise estimate, loop model and
datasheet generator):

    make test

Other jobs: `make tdc-layout` draws the TDC in Magic under `build/layout/`, `make flow` runs the
logic through the OpenROAD flow, and `make datasheet` writes `doc/datasheet.md` from the last
sign-off run's report. The TDC's thresholds come from one search (`bench/tdc/search.py`), which
the TDC bench, the model's fit and the loop bench share; its loop mode drives the TDC as the loop
does.

`signoff` is a tool that the project needs. It is installed on the build machines and run by
`make signoff` or `signoff run signoff/zintap.toml`, and `signoff run signoff/tdc.toml` for the
drawn TDC. Only a run whose last line is `SIGNOFF PASS` is signed off. CI (`.ci/run`) builds
everything from source, draws the TDC, runs `make test`, then both sign-off runs whole, and
prints `signoff/pending`.

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one subcircuit a block, and `zintap_top.spice`, which connects them |
| `layout/` | the Magic script that draws the TDC |
| `tools/` | the datasheet generator and the layout plot |
| `rtl/` | the logic, one module a file |
| `bench/` | testbenches, one folder a bench; `bench/behavioural/` holds stand-ins of the blocks |
| `meas/` | `zmeas`, the measurement code (C++, tested by ctest) |
| `model/` | the event-driven loop model around the Verilated logic (C++17), with its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, logic, registers, the model's equations, notes on design failures, plots |
| `tests/cases/` | test inputs written for the project |
| `tests/faults/` | the planted faults, each a patch that sign-off applies to a copy |
