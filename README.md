# Roatix

Roatix is a 4.000 GHz bang-bang digital PLL with an LC DCO, and the duty-cycle
corrector of an 8 Gb/s half-rate serializer, in IHP SG13G2 (sg13_lv devices) at
1.2 V ±5 %, -40 to 125 °C. A 125 MHz reference, divided by 32, gives 4.000 GHz.
An Alexander early-late detector (StrongARM, SR latch, retime flop) drives two
varactor units of the DCO directly (the proportional path). The synthesised
logic closes the rest of the loop: a PI filter that sets a 64-unit thermometer
fine DAC plus a half and a quarter unit, a counter band search on the 6-bit
cap_cmim bank, a sequencer, a lock detector and the duty-cycle trim. Its first
concerns are a low reference spur and low deterministic jitter. The requirements
are in the specification; the locked limits are `signoff/roatix.limits.toml`.

```
 refin ─50Ω─► refbuf ──ref──┬──────────► bbpd: StrongARM ─► SR latch ─┬─prop───────────────┐
 125 MHz                    │                 ▲ fb, fbb                └► retime flop ─early─┐ │
                            │   tspcdiv8 ◄─ cml2cmos ◄─ cmldiv2 ◄─ cmldiv2 ◄──┐              ▼ │
                            │   1 GHz→125 MHz, cnt 250 MHz  2→1 GHz  4→2 GHz  │  roatix_ctrl   │
                            └──► logic clock                                  │  dlf fcal seq  │
     bias (rppd, replica) ──► DCO tail, CML tails                             │  lockdet regs  │
                                                                      ┌───────┴──────────┐ dcc_trim
                                                        band<5:0> ───►│ dco_core + coil  │     │
                                                        fine<63:0> ──►│ dco_bank (6-bit) │     │
                                                        fh, fq ──────►│ dco_fine 64+¾+2 u│◄────┘ prop
                                                                      └───────┬──────────┘
                                                       tank ──► dcc ──► cmlbuf ──► serializer clock input
                                                                ▲ trim<6:0>   │
                                                                └─ dccsense ◄─┘ (rppd/cmim LPF, chopped comparator)
```

## Results

Every figure below comes from one run: the whole sign-off of commit
8bc5704 (`.ci/run` in a clean clone, `signoff run signoff/roatix.toml`,
84 minutes), on the transistor schematics of `circuits/` (the drawn bank is
not yet in these benches). *Schematic* figures are transistor runs; *model* figures come from the
real-number model around the real logic, fitted at the corner to that run's own
block benches (schematic parameters: the DCO gain is not yet the extracted
bank's); *estimate* is the noise budget.

| row (limit) | tt | slow | fast | bench, kind |
|---|---|---|---|---|
| lock_tt_settle, lock_settle: settle_ns (<= 2000) | 312.0 | 344.0 | 584.0 | loop, schematic, roatix_ctrl in d_cosim |
| lock_tt_hold, lock_hold: hold_pp_ps (<= 10) | 2.165 | 3.755 | 0.885 | loop, as above |
| model_agreement: model_error_pct (<= 20) | 13.60 | not given (pending) | 16.05 | loop: the model (roatix_ctrl itself) on the transistor loop's start |
| power_mw (<= 50, tt) | 18.409 | | | loop: analog 12.693 from the supply, logic 5.7153 from OpenSTA (the whole roatix_ctrl, hold window) |
| behavioural_settle: settle_ns (<= 2000) | 312.0 | 368.0 | 352.0 | behav: Verilog-A DCO and XSPICE divider (model) with transistor refbuf and bbpd |
| behavioural_hold: hold_pp_ps (<= 10) | 2.513 | 1.466 | 0.874 | behav, as above |
| ten_cycles_count (0) | 0 | 0 | 0 | ten, schematic |
| ten_cycles_sign (0) | 0 | 0 | 0 | ten, schematic |
| dco_band_low: dco_f_low_ghz (<= 3.90) | 3.67471 | 3.54243 | 3.81390 | blocks, schematic |
| dco_band_high: dco_f_high_ghz (>= 4.10) | 4.38892 | 4.26814 | 4.51330 | blocks, schematic |
| dco_band_overlap (>= 0.25 band) | 0.7432 | 0.3127 | 1.3681 | blocks, schematic |
| cold_lock: cold_lock_us (<= 40) | 29.590 | 31.302 | 29.166 | blocks, model |
| jitter_deterministic: dj_pp_ps (<= 4) | 0.8036 | 0.7122 | 0.6402 | blocks, model, worst of 40 targets across one LSB |
| reference_spur: ref_spur_dbc (<= -45) | -51.89 | -53.45 | -53.04 | blocks, model, as above |
| jitter_random: rj_ps (<= 2.0 rms, tt) | 0.1026 | | | blocks, estimate (noise budget) |
| logic_bench: failures (0) | 0 | | | logic: 206 cases on the committed parameter sets, no listed misses |
| logic_unreachable (>= 1) | 3 | | | logic, as above |
| logic_reset: unknown_outputs (0) | 0 | | | reset, Icarus RTL |
| duty_after_trim, flow_* | pending | | | not built yet (`signoff/pending`) |

Other figures of the same run (not rows):

| figure | tt | slow | fast |
|---|---|---|---|
| loop: the sequencer's gear shift, after loop edge; the model's | 75; 75 | 77; 91 | 73; 71 |
| loop: longest run of equal decisions in the hold (under 16) | 7 | 14 | 4 |
| loop: DCO TIE p-p in the hold (ps) | 2.106 | 3.971 | 1.157 |
| loop: the model on the same start (%), nominal; prop x2; prop x0.5; latency x2 | 13.60; 66.40; 70.32; 23.94 | 11.89; 61.43; 55.72; 17.93 | 16.05; 75.62; 60.97; 22.24 |
| loop: limit cycle p-p, last 16 cycles (ps); the model's at the held code, last 32 | 0.591; 0.427 | 1.193; 0.550 | 0.885; 0.560 |
| loop: time steps; ms a step | 125174; 35.410 | 124895; 33.737 | 123383; 36.090 |
| DCO fine LSB; prop step (MHz, band 0) | 0.3872; 0.3756 | 0.3024; 0.2915 | 0.5049; 0.4685 |
| half and quarter unit (LSB); prop over quarter (at least 3, R12) | 0.5222, 0.2487; 3.900 | 0.5420, 0.2710; 3.556 | 0.5042, 0.2622; 3.539 |
| DCO band step at band 0 (MHz); fine range (bands) | 14.2153; 1.743 | 14.6849; 1.318 | 13.6443; 2.368 |
| detector balance offset (ps); metastability tau (ps) | 34; 47.02 | 47.35; 60.41 | 25.49; 33.9 |
| first divider: highest frequency (GHz) | 6.5 | 5 | 8 |

The loop starts from the preset code about 4 LSB from lock with fb 65 to 70 ps
late. The sequencer shifts gears after 32 calm cycles in acquisition and loads
the integral with its mean over them, so tracking starts where it settles. Each
corner runs about 125,000 time steps, above the 90,000 that the loop was given:
from this start the start-up, the pull-in, the acquisition's ringing and the
32-cycle hold already come to about 85 cycles (89,000 steps) with no calm window
at all, and shorter calm rules tried in the model give up the hold. The
hold window starts three cycles after the shift, since lockdet's flag needs a
256-cycle window (both in `signoff/pending`).

The model of the comparison is roatix_ctrl itself around the real-number
blocks, fitted at the corner to the loop bench's own measurements, from the same
register writes and start; its sequencer shifts by its own calm rule. The two
responses are compared over the acquisition, up to the transistor loop's shift.
At tt and fast every wrong model reads over 22 %, so model_error_pct is given
(13.60 and 16.05 %). At slow the model with one more cycle of latency reads 17.93 %,
under the row's 20 %, so the figure is not given there (`signoff/pending`, with the
three attempts made).

The logic (`rtl/`) is 3,930 cells and 633 flops at the typical Liberty (Yosys,
`rtl/syn_ctrl.tcl`); the stock flow's timing is not built yet. In the logic
bench every R13 case now locks under 40 us (worst cold lock of the slow sweep
36.246 us): tspcdiv8 releases its reset through two flops instead of three,
so after a realign fb comes 293.6 to 1284.1 ps after the reference at the slow
set instead of 1.2 to 2.2 ns.

### Drawn bank

`dco_bank` is drawn by `layout/dco_bank.py` (the kit's PCells and the script's own
wires; `make` writes the GDS into `build/layout/`) and signed off on its own by
`signoff/dco_bank.toml`. In the same clean-clone run of 8bc5704 it ended
SIGNOFF PASS: DRC clean, LVS matched, capacitance extracted, and the planted
layout fault (one unit of bit 5 cut off the tank rails) caught by LVS. The
figures below are the bank bench's (differential capacitance at 4 GHz at the
tank's common mode) on the extracted bank, beside the same bench on the
schematic (a bench run of 707d062's files, whose bank is unchanged,
`signoff sim signoff/dco_bank.toml bank --schematic`).

| figure | tt | slow | fast |
|---|---|---|---|
| bank_carry_dnl: carry_dnl_lsb (<= 0.1 band), extracted | 0.0362 | 0.0335 | 0.0389 |
| carry_dnl_lsb, schematic | 0.0303 | 0.0270 | 0.0340 |
| band step (fF), extracted / schematic | 8.155 / 8.774 | 9.076 / 9.727 | 7.229 / 7.814 |
| band 0 (fF), extracted / schematic | 1182.3 / 983.6 | 1275.0 / 1074.4 | 1089.7 / 893.2 |

The cell is 259.4 x 227.0 um (58,884 um2) with 1,887 fF of extracted wiring. The
extracted bank is not yet in the loop's configuration. Its wiring lowered band 0
from 4.389 to 4.095 GHz at tt (one DCO run), under the 4.10 GHz of dco_band_high.
With the units re-sized for it (Cu 5.35 and Cx 3.65 um, not yet on the main
line) the blocks bench on the extracted bank met every DCO row: f_low 3.679 /
3.561 / 3.802 GHz, f_high 4.335 / 4.242 / 4.430 GHz, overlap 0.846 / 0.362 /
1.577 band at tt / slow / fast (runs outside CI; tt printed before the run's
time-out). The extracted netlist has a device for every switch finger and
doubles the DCO decks' time a step (44.5 against 21 ms at tt), which would take
the loop bench past CI's budget, so a merged netlist comes first
(`signoff/pending`, `bank_in_loop`). The layout is `doc/dco_bank_layout.png`.

Plots, all drawn from the files of the same run: `doc/tuning_tt.png` (DCO
tuning at tt), `doc/lock_tt.png`, `doc/lock_slow.png`, `doc/lock_fast.png` (lock
transients of the loop bench) and `doc/phase_noise_tt.png` (phase noise by
source, estimate). `make plots` draws them from make's own runs.

## Commands

    make          build the logic, the model and the Verilog-A DCO, run the blocks
                  and loop benches at tt, write the plots
    make test     the project's tests (pytest, the loop filter's unit bench),
                  then the whole sign-off: signoff run signoff/dco_bank.toml
                  and signoff run signoff/roatix.toml

Both make their own Python environment (`build/venv`, from `requirements.txt`).
`.ci/run` installs the system packages, runs `make test` and prints
`signoff/pending`.

## Sign-off

The project needs the `signoff` command (on this machine's PATH; `signoff help`).
It runs the benches of `signoff/roatix.toml` at the typical, slow and fast corners
and holds each figure to the locked limits. Its last line is the verdict: only
SIGNOFF PASS is signed off. Every row not met yet, and every part not built
yet, is listed with its reason in `signoff/pending`, so the verdict today is
SIGNOFF OPEN.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `roatix_core.sp` joins them |
| layout/ | the drawn bank's KLayout script and its plot |
| rtl/ | the logic (`roatix_ctrl` and its modules), its d_cosim wrappers, synthesis and power scripts |
| model/ | measurements (`measure.py`), the real-number model (`rnm/`, `rnm.py`), the noise budget, the Verilog-A DCO and XSPICE divider, plots |
| benches/ | ngspice decks, one a block, and the command benches blocks, loop, behav, ten |
| tb/ | unit benches of the logic, the reset test, the self-checking logic bench |
| signoff/ | the configuration, the locked limits, the pending list |
| doc/ | registers, review table, design failures, loop design, plots |
| tests/ | pytest tests; `cases/` the model's parameter sets, `faults/` planted faults |
