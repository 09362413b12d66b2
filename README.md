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

Runs: **CI** is the whole `signoff run` of commit CI_COMMIT in a clean clone
(`.ci/run`, CI_TIME); its logs are build/signoff/roatix/spec/BENCH/CORNER. Every
figure is schematic (transistors, no layout) unless it says model.

| row (limit) | tt | slow | fast | run, kind |
|---|---|---|---|---|
| lock_tt_settle: settle_ns (<= 2000) | LOOP_SETTLE | not run | not run | CI loop, schematic |
| lock_tt_hold: hold_pp_ps (<= 10) | LOOP_HOLD | not run | not run | CI loop, schematic |
| power_mw (<= 50, tt) | LOOP_PMW | | | CI loop: analog (transistors) + logic (OpenSTA) |
| behavioural_settle: settle_ns (<= 2000) | 384 | 280 | 392 | CI behav: Verilog-A DCO and XSPICE divider (model) with transistor refbuf and bbpd |
| behavioural_hold: hold_pp_ps (<= 10) | 1.18 | 0.40 | 3.22 | CI behav, as above |
| ten_cycles_count (0) | TEN_TT_C | TEN_SL_C | TEN_FA_C | CI ten, schematic |
| ten_cycles_sign (0) | TEN_TT_S | TEN_SL_S | TEN_FA_S | CI ten, schematic |
| dco_band_low: dco_f_low_ghz (<= 3.90) | 3.675 | 3.543 | BL_FA_LO | CI blocks, schematic |
| dco_band_high: dco_f_high_ghz (>= 4.10) | 4.390 | 4.269 | BL_FA_HI | CI blocks, schematic |
| dco_band_overlap (>= 0.25 band) | 0.742 | 0.313 | BL_FA_OV | CI blocks, schematic |
| model_agreement, cold_lock, jitter_random, jitter_deterministic, reference_spur, duty_after_trim, logic_*, flow_* | pending | | | not built yet (signoff/pending) |

Other figures of the same runs (not rows):

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| loop: start from lock (ps; LSB) | LOOP_START | | | CI loop |
| loop: tracking limit-cycle period; DCO TIE p-p in the hold (ps) | LOOP_LCTIE | | | CI loop (noiseless: deterministic only) |
| loop: hold_end_pp_ps (last 32 cycles, 5 ps step inside) | LOOP_HOLDEND | | | CI loop |
| DCO fine LSB; prop step (MHz, at band 0) | 0.387; 0.376 | 0.302; 0.301 | 0.505; 0.469 | blocks |
| DCO band step at band 0 (MHz); fine range (bands) | 14.2; 1.74 | 14.7; 1.32 | 13.6; 2.37 | blocks |
| first divider: highest frequency (GHz) | 6.5 | 5.0 | 8.0 | blocks |
| CML DC swing, divider 1 / 2 (mV) | 341 / 360 | 320 / 348 | 360 / 376 | blocks |
| serializer input swing (mV p-p); DCC path power (mW) | 633; 5.14 | 560; 4.18 | 677; 6.33 | blocks (dcc deck, trim 0) |
| detector: balance offset; tau (ps) | 34.0; 47 | 47.4; 60 | 25.5; 34 | blocks (bbpd_char) |
| reference buffer added jitter (fs rms, .noise estimate) | 61 | 85 | 47 | blocks (refbuf) |

The slow and fast figures of the "other figures" table come from the blocks
bench run outside CI on the same circuits (commit 8da4593, before the second
divider became a parameter set of cmldiv2 with the same devices).


Plots (generated by `model/plots.py` from the benches' CSV files):
`docs/tuning_tt.png` (DCO tuning, blocks bench at tt) and `docs/lock_tt.png`
(phase error against reference cycle, loop bench at tt).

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
SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN: every row not
met yet, and every part not built yet, is listed with its reason in
`signoff/pending`.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `roatix_core.sp` joins them |
| rtl/ | the PI loop filter (SystemVerilog), its d_cosim wrapper, synthesis and power scripts |
| model/ | measurements (`measure.py`), the loop picture (`bbloop.py`), the Verilog-A DCO and XSPICE divider, plots |
| benches/ | ngspice decks, one a block, and the command benches blocks, loop, behav, ten |
| tb/ | the loop filter's unit bench and the replay bench for its power |
| signoff/ | the configuration, the locked limits, the pending list |
| docs/ | review table, design failures, loop design, plots |
| tests/ | pytest tests of the measurements and the DCO fit |
