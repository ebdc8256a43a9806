# Zintap registers

The logic is controlled through seven 16-bit registers on a synchronous bus in the ckr domain. A write takes effect at the ckr rising edge where `bus_we` is high, and `bus_rdata` follows `bus_addr` without a clock. Bits not listed read as zero and ignore writes. BAND, FINE and GAIN take a write only while CTRL.manual is set, so their values are loaded under manual override and then used by the next start.

Reset values below are those of the writable fields.

| Address | Register | Reset | Content |
|---|---|---|---|
| 0 | CTRL | 0x32F0 | enable, start, manual override, start in tracking, divide ratio, wait |
| 1 | STATUS | 0x0000 | lock, sticky flags, LMS state, sequencer state |
| 2 | BAND | 0x0008 | preset band, live band |
| 3 | FINE | 0x2000 | preset fine code with 8 fraction bits |
| 4 | GAIN | 0x0020 | preset gain g, live g |
| 5 | FILTER | 0x00A4 | Kp and Ki shifts |
| 6 | LOCK | 0x4001 | lock window and count |

## CTRL (address 0)

| Bits | Field | Reset | Access | Description |
|---|---|---|---|---|
| 0 | enable | 0 | RW | 0 holds the sequencer in RESET with the output off, and bias and DCO off two ckr cycles later |
| 1 | start | 0 | W, reads 0 | 1 starts the sequence from WAIT (a one-cycle strobe) |
| 2 | manual | 0 | RW | manual override: BAND and FINE drive the DACs through the sigma-delta, the filter is off |
| 3 | track_start | 0 | RW | start in tracking from BAND, FINE and GAIN, with the LMS frozen and marked converged |
| 7:4 | ratio | 15 | RW | divide ratio N, 10 to 15; div_p = N - 8 |
| 15:8 | wait | 50 | RW | cycles in WAIT between enabling bias and DCO and the next state (50 cycles = 1 us) |

A CTRL write whose ratio field is outside 10 to 15 is refused as a whole and sets STATUS.ratio_error. An accepted ratio different from the current one restarts the band search and the calibration when the loop is running (states BAND_SEARCH to TRACK).

## STATUS (address 1)

| Bits | Field | Access | Description |
|---|---|---|---|
| 0 | lock | R | lock flag, as on the `lock` output |
| 1 | lock_lost | R, W1C | a loss of lock while locked (8 overflows in 16 cycles) |
| 2 | lms_fail | R, W1C | the calibration ended with g at a rail or without converging in 24 updates |
| 3 | fine_rail | R, W1C | the integer fine code reached 0 or 63 in TRACK |
| 4 | ratio_error | R, W1C | a CTRL write with a ratio outside 10 to 15 was refused |
| 5 | lms_converged | R | g is calibrated (or frozen by start in tracking) |
| 10:8 | state | R | sequencer state, as on the `state` output |

Sticky bits are set by events and cleared by writing 1 to them. A condition that still holds after the clear does not set the bit again, only a new event does. For lms_fail that is a calibration that fails after a new start or ratio change, and for fine_rail the code reaching a rail again after it has moved 4 LSB away from it, or after tracking has restarted.

| state | Name | Bias, DCO | Output | Divider |
|---|---|---|---|---|
| 0 | RESET | off | off | held |
| 1 | WAIT | on | off | held |
| 2 | BAND_SEARCH | on | off | restarted for each step |
| 3 | ACQUIRE | on | off | running |
| 4 | CALIBRATE | on | off | running |
| 5 | TRACK | on | on | running |
| 6 | MANUAL | on | on | running |

## BAND, FINE, GAIN (addresses 2 to 4)

| Register | Bits | Field | Reset | Access | Description |
|---|---|---|---|---|---|
| BAND | 3:0 | band | 8 | RW under manual | band for manual override and start in tracking |
| BAND | 11:8 | band_live | - | R | band on the `band` output |
| FINE | 13:0 | fine | 0x2000 | RW under manual | fine code, 6 integer and 8 fraction bits (0x2000 = 32.0); c0 for start in tracking |
| GAIN | 7:0 | gain | 32 | RW under manual | 5 fraction bits (32 = 1.0); the frozen g of start in tracking, and the start of a calibration that follows no band search; after a band search, the factor applied to the search's estimate of g (32 = as estimated) |
| GAIN | 15:8 | gain_live | - | R | g used by the filter, 5 fraction bits (the filter itself uses 9) |

Under manual override the integer part of FINE drives `fine`, FINE[7:5] drives `trk`, and FINE[4:0] is dithered onto the `trk` LSB by the first-order sigma-delta at 50 MHz.

## FILTER, LOCK (addresses 5 and 6)

| Register | Bits | Field | Reset | Description |
|---|---|---|---|---|
| FILTER | 3:0 | kp_shift | 4 | Kp = 2^-kp_shift fine LSB per TDC code at g = 1 |
| FILTER | 7:4 | ki_shift | 10 | Ki = 2^-ki_shift fine LSB per TDC code and cycle at g = 1 |
| LOCK | 2:0 | window | 1 | lock window in TDC codes about the centre code 4 |
| LOCK | 15:8 | count | 64 | consecutive cycles in the window before lock |

The acquisition gear raises both weights (Kp x4 and Ki x16 in gear 2, x2 and x4 in gear 1) without changing these fields.

## Write sequences

Each row is one bus write (address, value), taken at one ckr edge. The d_cosim shell carries the whole 16-bit word. The reset synchroniser releases the registers at the second ckr edge after `rst_n` rises.

Start in tracking at N = 15 from band B and fine code F (for example F = 33.40625 gives 0x2168), with g = 1.0 and a lock count of 16:

| Write | Address | Value | Purpose |
|---|---|---|---|
| 1 | 0 | 0x04F7 | manual override with enable and start, so that the presets are taken and the DCO runs on them; N = 15, wait 4 |
| 2 | 6 | 0x1001 | lock count 16, window 1 |
| 3 | 2 | B | preset band |
| 4 | 3 | round(256 F) | preset fine code with its fraction |
| 5 | 4 | 0x0020 | g = 1.0 |
| 6 | 0 | 0x04FB | enable, start, start in tracking, manual override off |

The DACs follow BAND and FINE from their writes on. At the edge after write 6 the sequencer enters WAIT and holds the divider, and five cycles later it enters TRACK and releases it. The first two TDC samples after the release are ignored. With 0x04F4 as write 1 the DCO stays off until write 6 and starts in WAIT on the preset codes.

Manual override at band B and fine code F:

| Write | Address | Value |
|---|---|---|
| 1 | 0 | 0x04F4 |
| 2 | 2 | B |
| 3 | 3 | round(256 F) |
| 4 | 0 | 0x04F7 |

A cold start at N (10 to 15) is a single write of 0x3203 | N << 4 to CTRL, for example 0x32A3 at N = 10.
