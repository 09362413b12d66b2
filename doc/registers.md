# Logic ports and registers

`roatix_ctrl` is the loop's logic: the PI filter, the band search and walks, the
sequencer, the lock detector, the duty-cycle trim and a small register block. Every
flop runs on the 125 MHz reference (`clk_ref`) except two counters: fcal's, clocked
by `cnt` (f_DCO/16), and lockdet's, clocked by `fb`. Both cross into the reference
domain as Gray codes through two-flop synchronisers.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | reference clock, rising edge active |
| rst_n | in | 1 | asynchronous reset, active low; released two `clk_ref` edges after it rises |
| fb | in | 1 | divided clock (about 125 MHz), counted by lockdet |
| cnt | in | 1 | divider's second stage (f_DCO/16, about 250 MHz), counted by fcal |
| early | in | 1 | detector decision, 1 = fb early = DCO fast; retimed on the falling reference edge |
| dcc_dec | in | 1 | duty sensor decision, retimed on the falling reference edge |
| band | out | 6 | coarse band, b_i = 1 adds capacitance (band 0 is the highest frequency) |
| fine | out | 64 | fine code, thermometer: fine[i] = 1 for i < code |
| fine_frac | out | 2 | {fh, fq}: the integral's half and quarter LSB |
| div_rst_n | out | 1 | divider reset, active low, released from a reference edge |
| gear | out | 1 | 0 acquisition, 1 tracking |
| dcc_trim | out | 7 | {tsgn, t5..t0}, sign-magnitude, tsgn = 1 lowers the duty |
| dcc_chop | out | 1 | duty sensor chop, 1 swaps the comparator's inputs |
| en_bias | out | 1 | bias enable |
| en_dco | out | 1 | DCO enable |
| en_div | out | 1 | divider enable |
| lock | out | 1 | lock flag |
| fail | out | 1 | calibration failed; held until reset |
| addr | in | 4 | register address |
| wdata | in | 16 | write data |
| we | in | 1 | write enable, sampled at the rising edge |
| re | in | 1 | read enable, sampled at the rising edge |
| rdata | out | 16 | read data, registered: valid after the edge that sampled `re` |

Every output is a flop output. The DCO sees the fine code as
`code + fh/2 + fq/4`, where `code` is the integral rounded half up to a quarter LSB
(integer part) plus, in acquisition, the proportional term, clamped to 0..64. The
fractional bits belong to the integral alone.

## Register map

All registers are 16 bits, synchronous to `clk_ref` and reset by `rst_n`. Writes to
read-only addresses and to unused bits are ignored. Unused bits read 0.

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | [0] preset_mode, [1] dcc_en, [2] dcc_manual, [3] dcc_free, [4] preset_warm | 0x0002 |
| 1 | GAIN | rw | [2:0] kp_acq, [5:3] kp_trk, [9:6] ki_acq, [13:10] ki_trk | 0x1444 |
| 2 | PRESET | rw | [5:0] band, [12:6] code (0..64, above 64 reads 64), [14:13] {fh, fq}, used by a warm start | 0x0820 |
| 3 | BAND_STEP | rw | [9:0] band step in fine codes, unsigned 6.4 fixed point | 0x0245 |
| 4 | ACQ_MIN | rw | [9:0] least cycles in acquisition before the gear shift | 0x0080 |
| 5 | DCC_TRIM | rw | [6:0] manual trim {tsgn, t5..t0}, [11:8] dcc_margin: reference cycles added to every wait of the duty search | 0x0000 |
| 6 | WAIT | rw | [7:0] bias_wait, [13:8] dco_wait, both in reference cycles | 0x2060 |
| 7 | LOCK | rw | [12:0] watchdog in reference cycles (0 disables), [15:13] lock_window | 0x9388 |
| 8 | STATUS | ro | [3:0] state, [4] lock, [5] fail, [6] gear, [7] sat, [8] dcc_busy, [9] dcc_done, [12:10] fail_cause, [15:13] walks since the last lock (saturates at 7) | |
| 9 | CODE | ro | [5:0] band, [12:6] code, [14:13] {fh, fq} | |
| 10 | STICKY | ro, cleared by a read | [0] lock lost, [1] walked, [2] walked back, [3] centring walk, [4] dcc search ran out of range, [5] wrong fb count, [6] integral saturated | |
| 11 | COUNT | ro | [11:0] cnt edges in the last 512-cycle window of fcal | |
| 12 | FBCOUNT | ro | [8:0] fb edges in the last 256-cycle window of lockdet | |
| 13 | TRIM | ro | [6:0] trim applied {tsgn, t5..t0}, [7] chop | |
| 14 | FLIPS | ro | [7:0] flip code with chop 0, [15:8] flip code with chop 1, each {sign, 7-bit magnitude} | |
| 15 | | ro | reads 0 | |

The reset values give, with no write at all:

| field | reset | meaning |
|---|---|---|
| kp_acq, kp_trk | 4, 0 | proportional step in LSB |
| ki_acq, ki_trk | 1, 5 | integral step 2^-ki LSB a cycle (1/2 and 1/32) |
| PRESET | band 32, code 32, fraction 0 | used only in preset mode |
| BAND_STEP | 581 = 36.31 codes | the typical band step (10.9 MHz over a 0.30 MHz LSB) |
| acq_min | 128 cycles | 1.02 us |
| dcc_margin | 0 cycles | each duty decision 3 to 9 cycles after its change, by the size of the step |
| bias_wait, dco_wait | 96, 32 cycles | 1.02 us from reset release to the search |
| watchdog | 5000 cycles | 40 us |
| lock_window | 4 | one LSB, in quarter LSB (the DCO may drift by at most this in a 256-cycle window, about 0.15 MHz/us at tt, for lock to be flagged) |
| dcc_en | 1 | the duty trim runs after the first lock |

BAND_STEP should be written from the bank's measured step at the corner (about
48.5 codes at slow and 27 at fast). A read with `re` returns the register at `addr`
on `rdata` after that edge, and a read of STICKY clears it at the same edge.

## Sequencer

The sequencer goes through these states, numbered as in STATUS.state:

| state | name | what happens |
|---|---|---|
| 0 | RESET | everything off, divider in reset, band and filter from PRESET |
| 1 | BIAS | en_bias, waits bias_wait cycles; band and filter from PRESET |
| 2 | DCO | en_dco and en_div, waits dco_wait cycles; band and filter from PRESET |
| 3 | SEARCH | binary band search, MSB first, six windows |
| 4 | REALIGN | divider held in reset for two cycles, released from a reference edge; the filter is loaded for two more cycles |
| 5 | ACQ | gear 0, fcal watches the frequency |
| 6 | TRACK | gear 1, fcal watches the frequency, lockdet runs its windows |
| 7 | LOCK | lock = 1 |
| 8 | FAIL | fail = 1, the band and the filter stay as they were |

A cold start with no write runs RESET, BIAS, DCO, SEARCH, REALIGN, ACQ, TRACK and
LOCK. Each search window sets a trial band with the fine code at 32, waits 8 cycles
and counts `cnt` over 512 cycles. A count of 1024 or more (the DCO at or above
4.000 GHz) keeps the trial bit. After the sixth window the search keeps the band it
measured last when that count was within one of 1024, and otherwise moves one band
from it toward the target.

The filter takes its gains from registers loaded at every edge, so a gear shift
reaches it one cycle later.

Acquisition starts from the realign with up to about a nanosecond of phase error
and the frequency error the search left (up to about 25 codes). The integral ramps
until the phase error changes sign, so it swings past the target by about the
frequency error it started with, plus what pulling in the phase takes. When the
target lies within that swing of a rail, the integral runs onto the rail and stays
there while the DCO, a few codes beyond the target, pulls the phase in. At slow
this takes up to about 300 cycles in the logic testbench's model, so the rail alone
is no sign that the band does not reach (see Walks). The swing is kept short with
ki_acq at 1/2 LSB, because a slower integral lets the frequency error pile up more
phase before it turns.

The gear shifts from ACQ to TRACK once acq_min cycles have passed and the last 32
decisions held no run of more than 4 equal values. It also shifts after 512 cycles
in ACQ once the integral has been off its rails (sat low) for 64 cycles. A target
within the P term of a rail needs this, because the clamp cuts the P term on one
side and the runs stay long although the phase is in. The 64 cycles keep the shift
from coming just as the integral leaves a rail, still codes away from where it
settles, which tracking would take hundreds of cycles to make up.

After a shift on calm decisions the integral is loaded, in TRACK's first cycle,
with its mean over a calm window, so tracking starts from the code it settles at
rather than from wherever ACQ's limit cycle left it, which can be a whole LSB away.
Each run of 32 calm cycles sums the integral (rounded to a quarter LSB) and keeps
the mean, rounded to a quarter LSB, and while acq_min holds the shift back a later
window replaces it. A 16-cycle window would shift about 16 cycles sooner, but its
mean still holds the end of the pull-in, and the phase in the hold window suffers.
A shift from the rail rule loads nothing.

The mean alone is not enough, because the phase also rings in ACQ, up to about 5 ps
either way in the loop, and tracking (without a P term) takes tens of cycles to pull
back an offset of that size. The calm shift therefore also waits, by at most 7
cycles, for the point in the limit cycle at which the load comes just after the
phase crosses zero. The logic predicts that point from the shorter of the last two
runs each way. In a limit cycle of runs of 3, for example, it shifts in the cycle
after the first decision of a run, and the load takes effect two edges later, as
the next run begins. The shorter run is taken because with runs of 3 and 4 (as at
the fast corner) a wrong guess then loads an edge before the crossing, where the
phase is still small, rather than an edge after it, where the phase peaks.

LOCK is entered at the end of a 256-cycle lockdet window in TRACK in which the
integral, rounded to a quarter LSB, moved by at most lock_window, fb counted exactly
256, and no run of more than 16 equal decisions occurred. In TRACK a window that a
long run or a move of the integral spoils starts afresh on the next cycle, so the flag
comes 256 clean cycles after the last transient. In LOCK the windows run back to
back. The fb count is sampled on the falling reference edge. At the end of the
first good window the settled integral is checked for a centring walk, which is
made instead of the lock when it is due.

### Walks

A walk moves the band by one. Every walk is followed by REALIGN and ACQ, and the
band moves one edge after the decision, when the divider is already held in reset.
The counter decides the direction and whether the band reaches, and the integral's
rail decides only near a band edge, where the counter cannot tell. A walk is made
when:

- the counter shows the DCO slipping. In ACQ and TRACK the 512-cycle fcal windows
  run back to back, so the counts added up since the acquisition began give the
  phase the DCO has slipped, in counts of 16 DCO cycles (4 ns), with one count of
  quantisation however many windows there are. A loop that pulls in moves its phase
  by well under one count. At the end of each window, a count of 1026 or more
  (band + 1) or 1022 or less (band - 1), or a sum that has reached two counts fast
  (band + 1) or slow (band - 1), walks.
- the integral sits on a rail for 16 cycles (`sat`) in LOCK, or for 512 cycles in all
  (sat high) since the acquisition began in ACQ and TRACK. The top rail walks to
  band + 1, the bottom rail to band - 1. In the logic testbench's model, a target
  up to 0.2 band past a rail walks by the rail about 600 cycles into acquisition,
  and one 0.3 band past it mostly by the counter, at the end of the first window
  (about 1,050 cycles).
- the settled integral c at the end of the first good lockdet window is outside
  16..48 and the walk toward mid-range increases min(c, 64 - c) by more than a
  quarter LSB, computed in quarter LSB with BAND_STEP (the centring walk). At the
  typical step of 36.3 codes, c = 8 walks to 44.3 while c = 15 stays, since 51.3
  would leave only 12.7 codes of headroom. The quarter LSB of margin keeps the
  rounding of the integral from turning the walk into a loss.

A rail or centring walk shifts the integral by the band step, so the frequency stays
where it was: band + 1 (more capacitance) with the integral lowered by BAND_STEP, or
band - 1 with it raised, clamped to 0..64 and rounded to a whole code. A counter walk
comes from a loop that slips, whose integral means nothing, and the target lies past
the old band's edge. It restarts the integral half a band step inside the new band's
edge that meets the old band: at 64 - BAND_STEP/2 after band + 1 and at BAND_STEP/2
after band - 1, rounded to a whole code.

A walk in the direction opposite to the previous one is a walk back. The second walk
back before a lock raises FAIL. The centring walk is made at most once between two
locks and counts neither as a walk nor as a walk back. Every lock clears the walk
history. A walk past band 0 or band 63 raises FAIL.

Loss of lock in LOCK: saturation walks as above; a lockdet window whose fb count is
not 256 returns to REALIGN and ACQ without a walk. Both set STICKY.lock_lost.

### Fail causes

| fail_cause | meaning |
|---|---|
| 0 | no failure |
| 1 | the reference is above the range: a walk below band 0 was needed |
| 2 | the reference is below the range: a walk above band 63 was needed |
| 3 | a second walk back |
| 4 | watchdog: no lock within `watchdog` cycles of reset release or of a loss of lock |

## Preset mode

Until the search starts, the band follows PRESET.band and the filter is loaded with
PRESET.code (32 and 32 after reset). With CTRL.preset_mode = 1 the sequencer skips
the search: at the end of DCO it releases the divider from that reference edge,
holds the filter at PRESET.code for two more cycles and enters ACQ (no REALIGN),
then TRACK and LOCK as above. Walks work as in a cold start, and so do the counter windows in ACQ and TRACK:
cnt must run, since windows that read two or more counts off walk. The transistor loop bench and the model's
tracking runs start this way. To start at once, write after reset release, one
write a cycle, in this order: CTRL = 0x0001 (or 0x0003 to keep the duty trim),
PRESET, GAIN or ACQ_MIN if needed, and WAIT = 0 last. The sequencer then leaves
BIAS and DCO at the edges after the WAIT write.

A warm start (CTRL.preset_mode and CTRL.preset_warm, 0x0011 or 0x0013) restarts
from a stored code: the filter is loaded with PRESET.code plus PRESET[14:13]
quarters, the layout of CODE[14:13], so a code read from CODE can be written back
as it is. The sequencer then goes from the divider's release straight to TRACK,
with no ACQ and no gear shift, and flags lock at lockdet's first good window.
The divider restarts at the release, so the first window, which opens as TRACK
starts, counts fb short and lock comes one window later at the earliest, 513
cycles after TRACK. The track bench (benches/track.py) starts the transistor loop
this way; there too lock came at loop edge 513 at tt, although the bench's divider
runs from its start (cause not found yet).

## Duty-cycle trim

The trim runs once CTRL.dcc_en is 1 and the loop is locked (or at once with
CTRL.dcc_free, for a bench without the loop); clearing and setting dcc_en runs it
again. With CTRL.dcc_manual the trim is DCC_TRIM[6:0] and the search does not run.

The search works on the signed trim s = -63..63 (duty rises with s) and drives
`dcc_trim` in sign-magnitude, {s < 0, |s|}. The sensor's decision reads "duty above
50 %" when dcc_dec XOR dcc_chop is 1. Each trial takes one decision: the comparator
decides at the reference edge `wait` cycles after the change of trim or chop, the
retime flop passes it at the falling edge, and the logic reads it one edge after the
comparator's, where the next trial is applied; so a trial takes wait + 1 cycles.

The wait follows the size of the step just made (R18): with b the bit length of
|new s - old s|, wait = b + 2 + dcc_margin, and a chop change and the first trial
count as full scale, wait = 9 + dcc_margin:

| step (codes) | 1 | 2..3 | 4..7 | 8..15 | 16..31 | 32..63 | 64..127, chop, start |
|---|---|---|---|---|---|---|---|
| wait (cycles, margin 0) | 3 | 4 | 5 | 6 | 7 | 8 | 9 |

A decision only needs the sensor's low-pass to bring what it saw before under half a
code of the step. The table was sized on the filter as a limiter draft of the sensor
drove it in a joint run (poles of about 11.5 and 2.4 ns at tt), with the change reaching it
about 1 ns after its edge and every earlier step's tail added (a step search walks
one code a trial, so its lag adds up): it leaves at most 0.18 code at a decision,
and 0.40 code with both poles 20 % slower. The sensor's filter settles a full-scale
step to 0.1 % in 48 ns at tt (benches/dccsense.sp), faster than the draft the table
was sized on, so the waits hold for it too. A chop change is taken as full scale:
with the swap ahead of the filter, as in that draft, it moves the filter's input by
twice the offset; the sensor of today swaps the comparator's inputs and needs less. dcc_margin
(DCC_TRIM[11:8], reset 0) adds cycles to every wait, for a slower sensor or to test
the settling. The search takes 7 binary trials (49 cycles at margin 0), the chop
change and its trial (10) and 4 cycles a further step trial: 63 cycles (0.50 us) with
the fewest step trials, two, and at most 187 (1.50 us) with all 33; the margin adds
its cycles once a trial. The earlier fixed wait of 7 cycles took 72 to 192 cycles.

1. Chop 0: a binary search over seven trials finds the flip code L0, the highest
   code that reads below 50 % (-64 when every code reads above).
2. Chop 1: starting at L0, a step-by-step search of at most 32 codes each way finds
   L1 likewise. STICKY bit 4 is set when it reaches its end without a flip; L1 is
   then the last code tried going up, or one below the last code tried going down.
3. The trim is set to floor((L0 + L1 + 1) / 2), clamped to -63..63: the mean of the
   two switch points (each half a code above its flip code), the lower code on a
   tie. Chop returns to 0.

For example, flip codes L0 = -5 and L1 = 2 give a trim of -1, sent as 1000001.
