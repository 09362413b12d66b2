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

Every figure below, unless its row names another run, comes from one run: the
whole sign-off of commit 0bf209c (`.ci/run` in a clean clone, `signoff run
signoff/dco_bank.toml` and `signoff run signoff/roatix.toml`, roatix spec
4060 s), on the transistor
schematics of `circuits/` with the drawn bank extracted: every bench that holds
the DCO simulates `dco_bank`'s extracted netlist (capacitance only, parallel
devices merged). *Schematic* figures are transistor runs on those netlists;
*model* figures come from the real-number model around the real logic, fitted
at the corner to that run's own block benches (so its DCO gain is the extracted
bank's); *estimate* is the noise budget. The DCO core is the NMOS-only one (see
Range edges).

| row (limit) | tt | slow | fast | bench, kind |
|---|---|---|---|---|
| lock_tt_settle, lock_settle: settle_ns (<= 2000) | 552.0 | 576.0 | 608.0 | loop, schematic (bank extracted), roatix_ctrl in d_cosim |
| lock_tt_hold, lock_hold: hold_pp_ps (<= 10) | 1.224 | 5.233 | 2.642 | loop, as above |
| model_agreement: model_error_pct (<= 20) | 11.12 | 15.07 | 23.70 | loop: the model (roatix_ctrl itself) on the transistor loop's start; pending |
| power_mw (<= 50, tt) | 25.923 | | | loop: analog 19.941 from the supply, logic 5.9819 from OpenSTA (the whole roatix_ctrl, hold window) |
| behavioural_settle: settle_ns (<= 2000) | 512.0 | 480.0 | 616.0 | behav: Verilog-A DCO and XSPICE divider (model) with transistor refbuf and bbpd |
| behavioural_hold: hold_pp_ps (<= 10) | 1.147 | 0.604 | 0.703 | behav, as above |
| ten_cycles_count (0) | 0 | 0 | 0 | ten, schematic (bank extracted) |
| ten_cycles_sign (0) | 0 | 0 | 0 | ten, as above |
| dco_band_low: dco_f_low_ghz (<= 3.90) | 3.62918 | 3.52028 | 3.73725 | blocks, extracted bank |
| dco_band_high: dco_f_high_ghz (>= 4.10) | 4.27495 | 4.16887 | 4.38313 | blocks, extracted bank |
| dco_band_overlap (>= 0.25 band) | 1.0496 | 0.5780 | 1.7719 | blocks, extracted bank |
| dco_start_margin (>= 2) | 3.1435 | 2.3178 | 4.0813 | blocks, schematic |
| cold_lock: cold_lock_us (<= 40) | 29.158 | 30.054 | 29.166 | blocks, model, one target each; 35.826 worst over the logic bench's sweep at slow (logic bench by hand on 0e6eceb, model) |
| jitter_deterministic: dj_pp_ps (<= 4) | 0.8521 | 0.6796 | 0.8540 | blocks, model, worst of 40 targets across one LSB |
| reference_spur: ref_spur_dbc (<= -45) | -51.46 | -53.59 | -51.79 | blocks, model, as above |
| jitter_random: rj_ps (<= 2.0 rms, tt) | 0.1053 | | | blocks, estimate (noise budget) |
| edge_dco_start_margin (>= 2), at -40 / 27 / 125 C, 1.14 V | | 2.9139 / 2.7002 / 2.3178 | 3.7813 / 3.5228 / 3.0483 | edge, schematic, slow and fast process and passives |
| edge_dco_amplitude (>= 0.6 V), as above | | 0.8279 / 0.8052 / 0.7721 | 0.9387 / 0.9070 / 0.8613 | edge, as above |
| edge_divider_chain (0), as above | | 0 / 0 / 0 | 0 / 0 / 0 | edge, as above |
| logic_bench: failures (0) | 0 | | | logic: the committed parameter sets, 0 listed misses |
| logic_unreachable (>= 1) | 3 | | | logic, as above |
| logic_reset: unknown_outputs (0) | 0 | | | reset, Icarus RTL |
| bank_carry_dnl: carry_dnl_lsb (<= 0.1 band) | | 0.0028 (worst) | | bank (signoff/dco_bank.toml), extracted |
| duty_after_trim: duty_error_pct (<= 1.5) | 0.4458 | 0.6507 | 0.4609 | dcc, schematic, worst of five mismatch samples, the limited clock (Duty-cycle corrector below) |
| flow_setup_slow / fast: setup slack, ns (>= 0) | | 0.0965 | 0.6268 | flow: routed logic, stock OpenROAD flow, 5 % derate, one Liberty corner a session |
| flow_hold_slow / fast: hold slack, ns (>= 0) | | 0.1702 | 0.0468 | flow, as above |
| flow_derate: derate_pct (>= 5); flow_routed: route_violations (0) | 5; 0 | | | flow, as above |

The model comparison's nominal figure is 11.12 / 15.07 / 23.70 %, and a model
with twice the latency reads 42.52 / 32.57 / 41.61 %, so every wrong model reads
over 25 % and at least 1.756 times the nominal, but at fast the nominal figure
is over the row's 20 % (`model_agreement` in `signoff/pending`). In the soft
clock's run (7eaa358) the model followed the transistors within 1.7 ps through
the slew and the first turn at fast; one decision at cycle 37, with both loops
within 1.2 ps of their lock points, differed, and the two acquisition limit
cycles then ran a cycle apart.

Other figures of the same run (not rows):

| figure | tt | slow | fast |
|---|---|---|---|
| loop: the sequencer's gear shift, after loop edge; the model's | 72; 74 | 77; 72 | 76; 75 |
| loop: longest run of equal decisions in the hold (under 16) | 4 | 14 | 5 |
| loop: DCO TIE p-p in the hold (ps) | 1.162 | 1.987 | 0.760 |
| loop: the model on the same start (%), nominal; prop x2; prop x0.5; latency x2 | 11.12; 79.04; 79.83; 42.52 | 15.07; 75.69; 75.56; 32.57 | 23.70; 95.83; 77.16; 41.61 |
| loop: limit cycle p-p, last 16 cycles (ps); the model's at the held code, last 32 | 1.173; 0.138 | 2.296; 0.288 | 1.195; 0.656 |
| loop: time steps; ms a step (in CI, other benches beside it) | 118857; 22.622 | 124162; 21.837 | 122918; 22.932 |
| DCO fine LSB; prop step (MHz, lock band, loop bench) | 0.3518; 0.3031 | 0.2961; 0.2296 | 0.4320; 0.4159 |
| DCO fine LSB; prop step (MHz, band 0, blocks bench) | 0.4290; 0.3837 | 0.3312; 0.2694 | 0.5745; 0.5379 |
| half and quarter unit (LSB); prop over quarter (at least 3, R12) | 0.5110, 0.2555; 3.500 | 0.5247, 0.2623; 3.100 | 0.5015, 0.2675; 3.501 |
| DCO band step at band 0 (MHz); fine range (bands) | 13.3969; 2.050 | 13.4326; 1.578 | 13.2607; 2.773 |
| DCO amplitude (V peak, band 0); tank common mode (V); IP supply current in the DCO bench (mA) | 1.0595; 0.5060; 16.28 | 0.9708; 0.4908; 14.23 | 1.1525; 0.5259; 19.07 |
| detector balance offset (ps); metastability tau (ps) | 34; 47.02 | 47.35; 60.41 | 25.49; 33.9 |
| first divider: highest frequency (GHz) | 6 | 4.9 | 7 |

The loop starts from the preset code 5.6 to 7.2 LSB from lock with fb 62 to 70 ps
late. The sequencer shifts gears after 32 calm cycles in acquisition and loads
the integral with its mean over them, so tracking starts where it settles. Each
corner runs 118,855 to 147,801 time steps (the loop deck at trtol 7, as the DCO
bench; ngspice sets 1 in a deck with d_cosim, which took 70 % more steps on this
core), above the 90,000 that the loop was given:
from this start the start-up, the pull-in, the acquisition's ringing and the
32-cycle hold already come to about 85 cycles (89,000 steps) with no calm window
at all, and shorter calm rules tried in the model give up the hold. The
hold window starts three cycles after the shift, since lockdet's flag needs a
256-cycle window (both in `signoff/pending`). At slow the gear shifted at cycle
100, the bench's limit: there the acquisition's runs of equal decisions were 4
and 5 for 40 cycles against the calm rule's 4 (`doc/failures.md`).

The model of the comparison is roatix_ctrl itself around the real-number
blocks, fitted at the corner to the loop bench's own measurements, from the same
register writes and start; its sequencer shifts by its own calm rule. The two
responses are compared over the acquisition, up to the transistor loop's shift.
Every wrong model reads over 20 % at every corner (prop x2 78.46 to 93.40 %,
prop x0.5 70.84 to 73.01 %, one more cycle of latency 26.57 to 39.63 %), so
model_error_pct is given at all three corners: 19.28, 14.10 and 22.06 %.

The logic (`rtl/`) is 4,168 cells and 643 flops at the typical Liberty (Yosys,
`rtl/syn_ctrl.tcl`, with the warm start of the tracking section below). With the
warm start the flow by hand (`bash flow/run.sh`, two cores) gave setup slack 0.1043
/ 0.6275 ns and hold slack 0.2281 / 0.0777 ns at slow / fast, no route violation. `flow/run.sh` takes it
through the kit's stock OpenROAD flow (`make flow`, and the `flow` bench in CI)
and times the routed layout with one Liberty corner loaded at a time, on its
own extracted parasitics with the 5 % derate. The SDC (`flow/roatix_ctrl.sdc`)
has ref at 8 ns, cnt at 3.4 ns and fb at 6.5 ns, the Gray bits of both counters
under set_max_delay of one period of their clock, and the port budgets of the
analog part: the DCO's codes must settle within 1.0 ns of ref's rising edge,
and early and dcc_dec arrive 0.3 ns after its falling edge. In the first flow
runs the duty sensor's decision missed setup at the slow Liberty by 0.75 ns,
because dcc_trim worked out its next wait behind it. dcc_trim now works out both
possible updates and lets the decision select one. The flow figures in the table
come from the flow bench of the clean-clone sign-off run of 2fccbd4, and
`bash flow/run.sh` by hand on the same logic (10 minutes on four cores) gave the
same; the routed logic is `doc/roatix_ctrl_layout.png`. In the logic
bench (model, by hand on 0e6eceb) every R13 case locks under 40 us (worst in the
Results table), and after a realign fb comes 464.7 to 1510.8 ps after the
reference at the slow set.

### Duty-cycle corrector

The trim is checked on transistors by the `dcc` bench, split at the sensor's
decision. One ngspice run a mismatch sample walks the trim through a window of
codes at 42, 50 and 58 % in, both chop states at every code, and reads the
crossing duty at the serializer's input and the whole-cycle mean of sp - sn,
which is what the sensor's filter settles to. At 50 % in it then steps the trim
two codes a reference cycle through the sensor's flip and reads the comparator's
input and decision at each edge, which brackets the comparator's threshold.
dcc_trim then searches in Icarus against the decisions those figures give, and
the residual is read on transistors at the code where it ends. The joint run
(`make dcc_joint`) puts dcc_trim in d_cosim against the whole chain with the
sensor's own settling, at tt and 42 % in, beside the split bench's own search.

The serializer's clock is limited (design review R26): three CML stages of 6
units ahead of cmlbuf's driver bring the corrector's soft clock to the same
0.36 V a side whatever its offset, so the clock's whole-cycle mean, which the
sensor reads, is zero where its crossing is 50 %. Before them the mean at the
50 % crossing was 22 mV at 42 and 58 % in (about 1.9 % of duty), and the trim
ended there. The chop-1 search reaches 32 codes, since the comparator's offset
(about 9.4 mV sigma) against the sensor's 1.6 to 2.0 mV a code put one mismatch
sample's flips 18 to 22 codes apart.

| dcc bench without mismatch, schematic (by hand on b881568's circuits) | tt | slow | fast |
|---|---|---|---|
| sensor's reading against the crossing at 42 / 50 / 58 % in (%) | +0.032 / -0.036 / +0.001 | +0.011 / -0.014 / +0.015 | +0.028 / -0.031 / +0.006 |
| clock's duty where its mean is zero, from 50 (%) | 0.040 / 0.024 / 0.009 | 0.018 / 0.023 / 0.028 | 0.036 / 0.024 / 0.012 |
| residual after the search (%) | 0.141 | 0.199 | 0.167 |
| trim step (% a code, 50 % in) | 0.239 | 0.313 | 0.227 |
| power: dcc, cmlbuf, dccsense (mW) | 2.279, 5.253, 0.017 | 1.838, 4.343, 0.015 | 2.850, 6.394, 0.022 |

The reading runs used the search of 16 codes; none of them reached its end. The
joint run (`make dcc_joint`, tt, 42 % in, by hand on the same circuits) ends at
+18 (flips 18 and 18, 9 trials, 504 ns, 49.88 % left) and the split bench's own
search at +19, one code apart. The rows with mismatch (five samples a corner)
are in the results table above (sign-off run of 0bf209c): 0.0449 to 0.6507 % from
50 over the fifteen samples.

### Tracking on transistors

The loop bench ends about 34 cycles after the gear shift, so its tracking window
still holds the shift's recovery. The track bench (`benches/track.py`, `make
track`, outside CI) starts the transistor loop in lock in the tracking gear with a
warm start of the logic: preset mode with CTRL.preset_warm takes the sequencer from
the realign straight into TRACK, with the integral loaded at PRESET's code and its
quarters (PRESET[14:13], the layout of CODE[14:13]). From the loop bench's held
code and lock point, at the register values after reset, it runs 104 cycles at 80
steps a DCO cycle and reads the last 64, beside the model on the same start at the
same target. The per-cycle phase step of the transistors was 1.050 / 1.097 / 1.100
times the model's at tt / slow / fast. The model no longer takes any figure from
these runs: its prop step is the blocks bench's own, prop toggled by the detector at
the lock point (`benches/prop_dyn.py`), so `make track` checks the model and never
feeds it; it has not been run again against that model. The spur read from the DCO's own edges is -56.74 /
-58.96 / -57.92 dBc against the model's -56.35 / -56.54 / -58.42 at the same
target. At tt at the loop bench's 32 steps the warm-started transistor loop
raises lockdet's flag at loop edge 513 (4.10 us after TRACK). The figures are in
the datasheet and in design review rows R19 and R20.

The model's detector offset now comes from a bench that drives the detector with
fb and fbb from the divider itself (`benches/bbpd_div.sp`): fbb leads fb, so the
balance lies 13.6 / 23.6 / 8.7 ps later than with ideal fb and fbb, 1.0 to 2.2 ps
from the loop's lock points, and the loop bench prints both lock points. From a
start on the other side of lock the model agrees with the transistors to 13.65 %;
from one with frequency and phase opposed it does not (27.50 %, 22.33 % at 64
steps a DCO cycle; `model_opposed_start` in `signoff/pending`).

### Range edges

The three sign-off corners put every device at one side of its range, but the
worst headroom and gain lie between them. The `edge` bench runs at the slow and
fast corners' process and passives at 1.14 V and -40, 27 and 125 °C, through
signoff's `at`, so each point has its own header. At each point it measures the
DCO's start-up margin at rest (|G_neg| / G_tank at resonance, the core and the
loaded tank apart, from an operating point and AC), its settled amplitude at
bands 0, 31 and 63 (five 2 ns windows in a row within 2 %), and the divider
chain from a tank-like sine of 0.6 V differential peak, the DCO's amplitude
floor, at 3.45, 4.0 and 4.6 GHz. The blocks bench prints the same start-up
margin at its corner.

| edge bench, schematic (bank extracted) | slow -40 °C | slow 125 °C | fast 27 °C | fast 125 °C |
|---|---|---|---|---|
| start-up margin, smallest of bands 0 / 31 / 63 (row ≥ 2) | 0.755 | 1.243 | 2.422 | 2.607 |
| settled amplitude, V differential peak (row ≥ 0.6) | 0.0053 | 0.686 | 0.901 | 0.934 |
| divider chain errors at 3.45 / 4.0 / 4.6 GHz (row 0) | 0 | 0 | 0 | 0 |

These are `signoff sim signoff/roatix.toml edge --corner C --at temp=T --at
vdd=1.14` on the circuits of 863cc5f, 3.3 to 4.4 minutes a point, with the
complementary core: it left too little headroom when both thresholds are high
(bands 31 and 63 decayed at slow, -40 °C), and at tt its margin at band 63 was
1.910.

The core is now an NMOS pair at ground fed from a PMOS source at the coil's
centre tap, its current taken from the replica-held vbn (`circuits/dco_core.sp`,
the datasheet's section DCO core). In the sign-off run of 0bf209c (schematic,
bank extracted) the edge bench reads margin 2.9139 / 2.7002 / 2.3178 at slow
-40 / 27 / 125 °C and 3.7813 / 3.5228 / 3.0483 at fast, settled amplitude
0.8279 / 0.8052 / 0.7721 V at slow and 0.9387 / 0.9070 / 0.8613 V at fast, the
chain without errors at all six; the blocks bench reads 3.1435 / 2.3178 /
4.0813 at tt / slow / fast. The crossing run C3 (`doc/crossings.md`, by hand on
83ef057's core) met the same rows at the six crossings. The four DCO rows have
left `signoff/pending`. The model comparison reads 11.12 / 15.07 / 23.70 % at
tt / slow / fast, so `model_agreement` at fast is pending.

The dividers and cml2cmos now work at every point. The second divider's hold
pair is four units wide and its clock pair twice as wide on a 0.75 × vdd clock
common mode, so hot with low-sheet resistors it divides from 51 mV p-p a side at
its gates (181 mV before, 140 asked); its hold gm·R there is 1.86 to 1.92
against 2, listed as pending. The first divider's coupling grew to 150 fF, so it
divides 3.45 to 4.6 GHz from 0.6 V at every corner and edge point, for 7.8 fF
more tank load a side. cml2cmos has a CML gain stage ahead of its inverters:
gain 2.42 to 3.28 at 1.15 GHz from 200 mV p-p a side and duty 47.75 to 50.44 %
over the twelve points run by hand, for 0.27 mW more. The loop bench still runs
the transistor loop once a corner from its usual start. Larger frequency steps
let the comparison tell a model with twice the latency by 30 to 47 %, but the
model itself then drifts 12 to 27 % from the transistors, so the start was kept
and its 22 % margin stands in `signoff/pending` (`model_margin`).

### Drawn bank

`dco_bank` is drawn by `layout/dco_bank.py` (the kit's PCells and the script's own
wires; `make` writes the GDS into `build/layout/`, extracts it and merges its
parallel devices). Its 63 units and one dummy fill an 8 x 8 array ringed by
dummies. Bits 5 to 2 share the array's centre in both axes, bit 1's pair sits
one column right of it and bit 0 1.5 columns left, and open M3 stubs give every
bit the wiring load a unit of bit 5. The cell is 271.4 x 227.0 um (61,608 um2)
and carries 2,111 fF of extracted wiring capacitance. In the same run `signoff/dco_bank.toml` ended SIGNOFF PASS: DRC
clean, LVS matched, capacitance extracted, the carry row met at every corner and
the planted layout fault (one unit of bit 5 cut off the tank rails) caught by
LVS. The bank bench measures the differential capacitance at 4 GHz at the tank's
common mode; the schematic figures beside it are the same bench on
`circuits/dco_bank.sp` (bench runs of a77508f,
`signoff sim signoff/dco_bank.toml bank --schematic`).

| figure | tt | slow | fast |
|---|---|---|---|
| carry_dnl_lsb (band), extracted / schematic | 0.0024 / 0.0380 | 0.0028 / 0.0350 | 0.0022 / 0.0436 |
| band step (fF), extracted / schematic | 8.0195 / 9.027 | 8.9756 / 10.039 | 7.0653 / 8.011 |
| band 0 (fF), extracted / schematic | 1029.96 / 810.4 | 1105.05 / 882.1 | 954.70 / 739.0 |

The drawn wiring adds about 220 fF at band 0 and takes 11 % off the step, so
the units were sized on the extracted bank (Cu 5.35 and Cx 3.65 um), not on the
schematic. The DCO rows above are read from the extracted bank. Against the
sign-off run of 8bc5704 (first-cut units, schematic bank) the slow overlap went
from 0.3127 to 0.4121 band and the top of band 0 at slow from 4.268 to 4.222
GHz. The layout is `doc/dco_bank_layout.png`.

Plots, all drawn from the files of the same run: `doc/tuning_tt.png` (DCO
tuning at tt), `doc/lock_tt.png`, `doc/lock_slow.png`, `doc/lock_fast.png` (lock
transients of the loop bench) and `doc/phase_noise_tt.png` (phase noise by
source, estimate). `make plots` draws them from make's own runs.

## Commands

    make          build the logic, the model and the Verilog-A DCO, draw and
                  extract the bank, run the blocks and loop benches at tt side
                  by side, write the plots
    make test     the project's tests (pytest, the loop filter's unit bench),
                  then the whole sign-off: signoff run signoff/dco_bank.toml
                  and signoff run signoff/roatix.toml
    make dcc      the dcc bench at tt (five mismatch samples)
    make dcc_joint  the trim search in d_cosim against the whole chain, tt,
                  42 % in, beside the dcc bench's own search (outside CI)
    make flow     the logic through the kit's stock OpenROAD flow and its
                  timing at the slow and fast Liberty (the flow bench)
    make crossings  the blocks, dcc and edge benches once at each corner crossing
                  (outside CI; doc/crossings.md)
    make track    the transistor loop started warm in the tracking gear at each
                  corner beside the model, and at tt until lockdet's flag
                  (outside CI, about two hours; TRACK_LOOP_RUN names the loop
                  bench run it starts from)
    make loop_start  the loop bench from another start: CORNER, PRESET_OFF (LSB
                  from the DCO bench's lock code) and E0_PS (fb beyond the
                  detector's balance point), in build/loop_start/START

Both make their own Python environment (`build/venv`, from `requirements.txt`).
`make` takes about as long as the loop bench at tt, since the blocks bench (four
ngspice runs at once) ends well before it: the loop took 54 and 73 minutes at tt
in the clean-clone sign-off runs of 1d5c354 and 786fd6f on two machines, so expect
about an hour. A whole `make` was last timed before the two benches ran side by
side: 71 minutes, one after the other.
`.ci/run` installs the system packages, runs `make test` and prints
`signoff/pending`.

## Sign-off

The project needs the `signoff` command (on this machine's PATH; `signoff help`).
It runs the benches of `signoff/roatix.toml` at the typical, slow and fast corners
and holds each figure to the locked limits. Its last line is the verdict: only
SIGNOFF PASS is signed off. Every row not met yet, and every part not built
yet, is listed with its reason in `signoff/pending`, so the verdict today is
SIGNOFF OPEN. Four planted faults, each a patch in `tests/faults/` applied to a
copy, must each turn a met row into a miss: lockdet without its run-length rule
(the logic bench), one unit of bank bit 5 cut off the tank rails (LVS of the
drawn bank), the second divider at its first-cut sizes (the edge bench's divider
chain at the fast corner, 125 C) and the prop half-unit drawn three-fold (the
model's reference spur). The clean-clone
sign-off run of 0bf209c caught all four (5529 s in all; the roatix faults in
1367 s). The corner
crossings (`make crossings`, `doc/crossings.md`) run outside CI; in run C3, on
the NMOS-only core, every row but the duty row is met at all six. `doc/datasheet.md` has the ports,
registers, results and integration notes.

## Layout of the repository

| folder | what |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block; `roatix_core.sp` joins them |
| layout/ | the drawn bank's KLayout script, the merge of its extracted netlist, its plot |
| rtl/ | the logic (`roatix_ctrl` and its modules), its d_cosim wrappers, synthesis and power scripts |
| flow/ | the logic's stock OpenROAD flow: its configuration, SDC and report script |
| model/ | measurements (`measure.py`), the real-number model (`rnm/`, `rnm.py`), the noise budget, the Verilog-A DCO and XSPICE divider, plots |
| benches/ | ngspice decks, one a block, and the command benches blocks, loop, behav, ten, dcc and the crossings configuration |
| tb/ | unit benches of the logic, the reset test, the self-checking logic bench |
| signoff/ | the configuration, the locked limits, the pending list |
| doc/ | datasheet, registers, review table, design failures, loop design, corner crossings, plots |
| tests/ | pytest tests; `cases/` the model's parameter sets, `faults/` planted faults |
