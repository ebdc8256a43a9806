# TDC thresholds at the loop's timing

The TDC bench drives ref through a kit clkbuf_4 and fb through a buf_2, both from 100 ps source edges, and holds fb high for 15 ns. In the loop ref comes from the top level's reference buffer (clkinv_2 then clkinv_4, with ckr from a clkbuf_4 beside it) on 250 ps source edges, and fb is the divider's output pulse. The search therefore has a mode at the loop's timing (`python3 bench/tdc/search.py --mode loop`, or `TDC_SEARCH_MODE=loop bash bench/tdc/run.sh`). It runs the divider once at 750 MHz with every load of fb in place, records its first output pulse, and replays that pulse into the TDC while the top level's reference buffer, restart flop, BB-PFD, PFD muxes and logic input buffers stay in the deck. The queries move the reference instead of fb.

The edges at the TDC's pins differ by a factor of about two between the two settings (tt, extraction, 10 to 90%):

| edge | TDC bench | loop setting |
|---|---|---|
| ref rising | 146 ps | 88 ps |
| fb rising | 190 ps | 77 ps |
| fb pulse | held 15 ns | 1.41 ns |
| ckr falling | from ref through clkinv_2 | 365 ps, from the reference buffer |

## What moves the thresholds

We took path 4 alone to a 0.2 ps bracket in each setting, swapping one part of the loop setting for the TDC bench's at a time (`--mode loop --paths 4 --parts ...`). Thresholds are referred to the ports at mid-supply, as in the TDC bench.

| setting | path 4 threshold |
|---|---|
| TDC bench (former search, sign-off run) | +6.52 ps |
| TDC bench (search on the sampling latches) | +6.69 ps |
| loop mode with every part from the TDC bench, one cycle | +6.66 ps |
| as above, two cycles | +6.57 ps |
| every part from the TDC bench, ref source edges of 250 ps | +10.57 ps |
| TDC bench with the top level's reference buffer | -9.85 ps |
| TDC bench with the divider's pulse on fb | +35.62 ps |
| TDC bench with the top level's loads | +5.53 ps |
| loop setting, one cycle | +21.48 ps |
| loop setting, two cycles | +21.64 ps |

With every part taken from the TDC bench the mode lands within 0.1 ps of the TDC bench, so the replay and the moving reference add no offset of their own. The previous cycle moves the threshold by less than 0.2 ps, which is why the mode simulates one cycle.

The edge rates at the pins move the port-referred thresholds. A threshold is quoted where ref and fb cross mid-supply, but each input inverter of the TDC switches at its own level with a delay that follows the slope at its input. With the divider's pulse the sampling clock crosses mid-supply 701 ps after fb, against 730 ps with the bench's driver, so the same decision needs fb 29 ps later. The top level's faster ref edge moves the threshold 16 ps earlier, which fits a shorter delay on the ref side (not measured inside the TDC). Even the source edge in front of the bench's own clkbuf_4 moves it by 4 ps. The loads of the top level move it by about 1 ps. Together the loop setting places path 4 about 15 ps later than the TDC bench does at tt on the extraction.

The earlier transistor loop saw 10 to 56 ps with the schematic TDC (see the note on the TDC offset in the loop), whose input buffers carry no wire load, so a larger slope effect there is plausible but was not measured. The loop deck also runs with looser tolerances (trtol 7, 13.3 ps maximum step), which the mode can take with `--loop-options`. That setting was not compared.

## Use

The loop's lock point and the model's TDC should take their thresholds from this mode, and the TDC bench's own figures (step, missing codes) stay with the bench's drivers. The mode is costly: about 45 s of CPU to record the divider's pulse, 20 s for the first query and 14 s for each further query at tt on a loaded host, so a full search of eight paths to 0.2 ps takes about 13 min. A coarser resolution (`--resolution 0.5e-12`) or fewer paths cut that. The mode needs zintap_divider and zintap_bbpfd in the netlist and is meant for nominal runs, because its device list differs from the TDC bench's.

Runs: `python3 bench/tdc/search.py --mode loop --paths 4 --no-power --trace` with `--parts` as in the table, on the tt header and the extracted TDC of `signoff sim signoff/zintap.toml tdc --corner tt` with the other leaf cells' schematics, without mismatch.
