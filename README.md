# Roatix

Roatix is a 4.000 GHz bang-bang digital PLL with an LC DCO, and the duty-cycle
corrector of an 8 Gb/s half-rate serializer, in IHP SG13G2 (sg13_lv devices) at
1.2 V ±5 %, -40 to 125 °C. A 125 MHz reference, divided by 32, gives 4.000 GHz.
An Alexander early-late detector (StrongARM, SR latch, retime flop) drives two
varactor units of the DCO directly (the proportional path) and a synthesised PI
filter that sets a 64-unit thermometer fine DAC; a 6-bit cap_cmim bank sets the
band. Its first concerns are a low reference spur and low deterministic jitter.
The requirements are in the specification; the locked limits are
`signoff/roatix.limits.toml`.

```
 refin ─50Ω─► refbuf ──ref──┬──────────► bbpd: StrongARM ─► SR latch ─┬─prop──────────────┐
 125 MHz                    │                 ▲ fb, fbb                └► retime flop ─early─┐│
                            │   tspcdiv8 ◄─ cml2cmos ◄─ cmldiv2 ◄─ cmldiv2 ◄──┐              ▼│
                            │   1 GHz→125 MHz          2→1 GHz    4→2 GHz    │   logic (ref) │
                            └──► logic clock                                 │   dlf (PI)    │
     bias (rppd, replica) ──► DCO tail, CML tails                            │               │
                                                                     ┌───────┴──────────┐    │
                                                       band<5:0> ───►│ dco_core + coil  │    │
                                                       fine<63:0> ──►│ dco_bank (6-bit) │    │
                                                                     │ dco_fine (64+2 u)│◄───┘ prop
                                                                     └───────┬──────────┘
                                                      tank ──► dcc ──► cmlbuf ──► serializer clock input
                                                               ▲ trim        │
                                                               └─ dccsense ◄─┘ (rppd/cmim LPF, chopped comparator)
```

## Results

Every figure below is from the run named beside it, on the transistor
schematics of `circuits/` (no layout is drawn yet), unless it says model.
Stage: the first whole loop, at the typical corner; the logic beyond the loop
filter, the model, the drawn bank, the DCC trim loop and the flow are not built
yet (`signoff/pending`).

State at this commit: the transistor loop's figures at tt are not yet measured
on it. Its last whole run (the loop bench at tt, an earlier commit whose
reference source started at 0 V, so the reference buffer's coupling capacitor
wandered through acquisition) reached lock but did not settle before the
reference step: 25 ps peak-to-peak in the 32 cycles before the step, 4.7 ps in
the last 32 cycles of the run. The source now starts at its mean; the loop
bench's figures come with the next whole sign-off run (about an hour of ngspice
at tt). The other figures below come from two runs named beside them:
**C** is the sign-off run of commit 77de607 (this code) in a clean clone,
read while it was still running (its loop bench had not finished); **S** is a
whole sign-off run of commit 9b7af92 in a clean clone with the decks at reltol
1e-4 (an option since removed, doc/failures.md); **D** are runs of the same
benches outside CI on the same circuits at ngspice's default tolerance. Every figure is schematic (transistors, no layout) unless it says
model.

| row (limit) | tt | slow | fast | run, kind |
|---|---|---|---|---|
| lock_tt_settle: settle_ns (<= 2000) | not yet measured | not run | not run | loop, schematic |
| lock_tt_hold: hold_pp_ps (<= 10) | not yet measured | not run | not run | loop, schematic |
| power_mw (<= 50, tt) | 13.46 (12.65 analog + 0.81 logic) | | | D loop, earlier commit: analog from the transistors' supply current, logic from OpenSTA with the run's own decisions |
| behavioural_settle: settle_ns (<= 2000) | 296 | 280 | 352 | C behav: Verilog-A DCO and XSPICE divider (model) with transistor refbuf and bbpd; start 6 LSB and 53 to 74 ps from lock |
| behavioural_hold: hold_pp_ps (<= 10) | 1.50 | 1.28 | 1.45 | C behav, as above |
| ten_cycles_count (0) | not yet measured | 0 | 0 | D ten, schematic |
| ten_cycles_sign (0) | not yet measured | 0 | 0 | D ten, schematic (S read 3 at slow, with reltol 1e-4) |
| dco_band_low: dco_f_low_ghz (<= 3.90) | 3.675 | 3.543 | 3.814 | C blocks tt (S the same), S fast, D slow; schematic |
| dco_band_high: dco_f_high_ghz (>= 4.10) | 4.390 | 4.269 | 4.514 | as above |
| dco_band_overlap (>= 0.25 band) | 0.742 | 0.313 | 1.369 | as above |
| model_agreement, cold_lock, jitter_random, jitter_deterministic, reference_spur, duty_after_trim, logic_*, flow_* | pending | | | not built yet (signoff/pending) |

Other figures of the same runs (not rows):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| DCO fine LSB; prop step (MHz, at band 0) | 0.387; 0.376 | 0.302; 0.301 | 0.505; 0.469 | S tt, D slow and fast (blocks) |
| DCO band step at band 0 (MHz); fine range (bands) | 14.2; 1.74 | 14.7; 1.32 | 13.6; 2.37 | as above |
| first divider: highest frequency (GHz) | 6.5 | 5.0 | 8.0 | as above |
| CML DC swing, divider 1 / 2 (mV; 0.3 vdd = 360 / 342 / 378) | 341 / 360 | 320 / 348 | 360 / 376 | as above |
| serializer input swing (mV p-p); DCC path power (mW) | 633; 5.14 | 560; 4.18 | 677; 6.33 | as above (dcc deck, trim 0) |
| detector balance offset (ps); metastability tau (ps) | 34.0; 47 | 47.4; 60 | 25.5; 34 | as above (bbpd_char) |
| reference buffer added jitter (fs rms, .noise estimate) | 61 | 85 | 47 | as above (refbuf) |
| DCO supply current with its loads (mA) | 10.3 | | | S blocks (dco deck: bias, DCO, dividers, DCC path) |

Plot (generated by `model/plots.py` from the blocks bench's tuning.csv of run S
at tt): `doc/tuning_tt.png`. The lock transient's plot (`make plots`,
doc/lock_tt.png) comes with the loop bench's next run.

## Commands

    make          build the logic and the Verilog-A model, run the blocks and
                  loop benches at tt, write the plots
    make test     the project's tests (pytest, the loop filter's unit bench),
                  then the whole sign-off: signoff run signoff/roatix.toml

`.ci/run` installs what the project uses, runs `make test` and prints
`signoff/pending`.

## Sign-off

The project needs the `signoff` command (on this machine's PATH; `signoff help`).
It runs the benches of `signoff/roatix.toml` at the typical, slow and fast corners
and holds each figure to the locked limits. Its last line is the verdict: only
SIGNOFF PASS is signed off. Every row not met yet, and every part not built
yet, is listed with its reason in `signoff/pending`; the rows of the transistor
loop at tt (lock_tt_settle, lock_tt_hold) are not listed there, so the verdict
of the next whole run is SIGNOFF OPEN only if that loop meets them.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `roatix_core.sp` joins them |
| rtl/ | the PI loop filter (SystemVerilog), its d_cosim wrapper, synthesis and power scripts |
| model/ | measurements (`measure.py`), the loop picture (`bbloop.py`), the Verilog-A DCO and XSPICE divider, plots |
| benches/ | ngspice decks, one a block, and the command benches blocks, loop, behav, ten |
| tb/ | the loop filter's unit bench and the replay bench for its power |
| signoff/ | the configuration, the locked limits, the pending list |
| doc/ | review table, design failures, loop design, plots |
| tests/ | pytest tests of the measurements and the DCO fit |
