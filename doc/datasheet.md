# Roatix datasheet

Roatix is a 4.000 GHz clock generator for an 8 Gb/s half-rate serializer in IHP
SG13G2 (sg13_lv devices), for 1.2 V ±5 % and -40 to 125 °C. It is a bang-bang
digital PLL with an LC DCO, locked to a 125 MHz reference (divide by 32), and a
duty-cycle corrector that trims the clock at the serializer's input to 50 %. The IP
is two parts: `roatix_core`, the analog part as transistor schematics
(`circuits/roatix_core.sp` joins the blocks), and `roatix_ctrl`, the synthesised
logic (`rtl/`), which runs on the reference clock.

The detector samples the divided clock at each reference edge. Its SR latch drives
two varactor half-units of the DCO directly (the proportional path, about one fine
LSB), and its retimed decision goes to the logic, whose PI filter sets a 64-unit
thermometer fine DAC plus a half and a quarter unit. A counter search picks one of
64 bands of the drawn cap_cmim bank. In tracking the loop holds a period-2 limit
cycle of the proportional step, which sets the deterministic jitter and the
reference spur.

## Operation

After `rst_n` rises the logic enables the bias and, a microsecond later, the DCO and
the dividers. The band search counts `cnt` (f_DCO/16) over six 512-cycle windows,
MSB first, and keeps the band nearest 4.000 GHz. The divider is then held in reset
and released from a reference edge, so fb starts near the reference, and the loop
acquires with the filter's proportional term on. After 32 calm cycles the sequencer
shifts to tracking (prop path plus a small integral), loads the integral with its
calm mean, and lockdet raises `lock` after a 256-cycle window in which the fine code
stays within one LSB, the fb count is exactly 256 and no run of equal decisions
exceeds 16. After the first lock the duty trim runs once: a binary search of the
sensor's flip code with the chop off, a ±32-code search with the chop on, and the
trim set to the mean of the two flip codes, which cancels the comparator's offset.

A band that cannot reach the target, a watchdog time-out (40 µs by default) or a
walk back past one band raises `fail`, which holds until reset. Saturation of the
integral after lock drops `lock`, walks one band and relocks. A temperature change
after lock can take the integral to a rail, since the settled code may lie within 16
codes of one, and the loop then walks a band, with `lock` low while it relocks. The
sequencer's states, the walks and every register are described in `doc/registers.md`.

## DCO core

The DCO's core is an NMOS cross-coupled pair at ground (2 x 180 um / 0.13 um)
whose current enters at the coil's centre tap from a PMOS source (56 units of
16 um / 0.3 um, 28 times the bias block's 0.23 mA at tt). The stack is one Vgs
and the source's Vdsat, so it fits 1.14 V at ss and -40 °C, where the first,
complementary core (Vth_n + |Vth_p| = 1.04 V) did not start from band 17 up. The
bias block derives the core's current from two CML unit tails on the
replica-held vbn, so it moves by -12 to +14 % over the range (a constant-gm
current fell to 0.63 of tt at ss, -40 °C). The tank oscillates about a 0.5 V
common mode, so the fine DAC's varactors are turned round: gate on a
non-inverting driver, source and drain on the tank, l = 0.14 µm. The wider NMOS
pair carries the capacitance that the complementary core's PMOS pair did, so
the bands stay within about 0.5 % of where they were.

Figures of the clean-clone sign-off run of 0bf209c (schematic, bank extracted):
the blocks bench at tt / slow / fast and the edge bench at the edge points.

| figure | tt | slow | fast | run |
|---|---|---|---|---|
| start-up margin at rest, smallest of bands 0 / 31 / 63 (≥ 2) | 3.1435 | 2.3178 | 4.0813 | blocks |
| core current at rest, mA (supply of the core) | 6.5502 | 5.7250 | 7.7032 | blocks (margin deck) |
| band edges, GHz (≤ 3.90, ≥ 4.10) | 3.62918-4.27495 | 3.52028-4.16887 | 3.73725-4.38313 | blocks |
| band overlap, band (≥ 0.25) | 1.0496 | 0.5780 | 1.7719 | blocks |
| amplitude at band 0, V differential peak; tank common mode, V | 1.0595; 0.5060 | 0.9708; 0.4908 | 1.1525; 0.5259 | blocks |
| random jitter, ps rms (estimate) | 0.1053 | | | blocks |

At the edge points (slow and fast process and passives, 1.14 V) the margin at
rest is 2.9139 / 2.7002 / 2.3178 at slow -40 / 27 / 125 °C and 3.7813 / 3.5228 /
3.0483 at fast, and the settled amplitude, smallest of bands 0 / 31 / 63, is
0.8279 / 0.8052 / 0.7721 V at slow and 0.9387 / 0.9070 / 0.8613 V at fast (edge
bench, same run). The core draws 6.55 mA, 7.9 mW at tt, against the 10 mW line.

## Ports

The integrator joins `roatix_core` and `roatix_ctrl` as below and brings out the
reference input, the supply, the serializer's clock, `rst_n`, `lock`, `fail` and
the register port.

| roatix_core | roatix_ctrl | dir (core) | what |
|---|---|---|---|
| refin | | in | 125 MHz reference, AC coupled inside (cap_cmim), driven through 50 Ω |
| ref | clk_ref | out | buffered reference, the logic's clock |
| early | early | out | detector decision, 1 = fb early (DCO fast), retimed on ref's falling edge |
| fb | fb | out | divided clock, 125 MHz in lock, counted by lockdet |
| cnt | cnt | out | f_DCO/16 (about 250 MHz), counted by the band search |
| b0..b5 | band[5:0] | in | band, b_i = 1 adds capacitance (band 0 is the highest) |
| f0..f63 | fine[63:0] | in | fine code, thermometer, f_i = 1 adds one LSB of capacitance |
| fh, fq | fine_frac[1:0] | in | the integral's half and quarter LSB |
| rstb | div_rst_n | in | divider reset, active low |
| en | en_bias | in | enable of bias, DCO and dividers (one pin in this version) |
| t0..t5, tsgn | dcc_trim[6:0] | in | duty trim, sign-magnitude, tsgn = 1 lowers the duty |
| chop | dcc_chop | in | sensor chop, 1 swaps the comparator's inputs |
| dec | dcc_dec | out | sensor decision, retimed on ref's falling edge |
| sp, sn | | out | clock to the serializer's clock input (CML, 4 GHz) |
| vdd, vss | | | 1.2 V supply |

In this version the core has one enable, so `en_dco` and `en_div` stay
unconnected and the DCO and dividers start with the bias.

| roatix_ctrl | dir | what |
|---|---|---|
| rst_n | in | asynchronous reset, active low, released two ref edges after it rises |
| lock, fail | out | lock flag; calibration failed (held until reset) |
| gear | out | 0 acquisition, 1 tracking (status) |
| addr[3:0], wdata[15:0], we, re | in | register port, synchronous to clk_ref |
| rdata[15:0] | out | register read data, valid after the edge that sampled `re` |

## Registers and modes

Sixteen 16-bit registers hold the gains of both gears, a preset mode (band and
code from PRESET, no search) and a warm start (the code and its quarters from
PRESET, straight into tracking), the band step the walks use, the waits, the
watchdog, the lock window and the duty trim's controls (automatic, manual code,
free running, extra settling). Read-only registers give the state, the code in
use, sticky flags, the last counts and the trim's flip codes. The reset values
lock the PLL and trim the duty with no write. The map and the reset values are in
`doc/registers.md`.

## Results

The figures below come from the clean-clone sign-off run of 0bf209c, unless a
row names another run (`.ci/run`: `signoff run signoff/dco_bank.toml` and
`signoff run signoff/roatix.toml`), on the NMOS-only DCO core with the limited clock at the
serializer, the model on the prop step toggled by the detector. *Schematic* figures are
transistor runs of `circuits/` with the drawn bank's extracted netlist in place of
its schematic; *model* figures come from the real-number model around the real
logic, fitted at the corner to the same run's block benches; *estimate* is the
noise budget; *flow* figures are OpenROAD's reports on the routed logic. The
corners are typical (tt, 1.20 V, 27 °C), slow (ss, 1.14 V, 125 °C, passives at
their slow extreme) and fast (ff, 1.26 V, -40 °C, passives at their fast extreme).

| row (limit) | tt | slow | fast | bench, kind |
|---|---|---|---|---|
| settle time, ns (≤ 2000) | 552.0 | 576.0 | 608.0 | loop, schematic, roatix_ctrl in d_cosim |
| phase error in the hold, ps p-p (≤ 10) | 1.224 | 5.233 | 2.642 | loop, schematic |
| model against transistors, % (≤ 20) | 11.12 | 15.07 | 23.70 | loop, model on the transistor loop's start; not met at fast |
| power, mW (≤ 50, tt) | 25.923 | 22.187 | 30.299 | loop: analog from the supply, logic from OpenSTA |
| settle time, behavioural DCO and divider, ns (≤ 2000) | 512.0 | 480.0 | 616.0 | behav, model DCO and divider, transistor refbuf and bbpd |
| phase error in the hold, behavioural, ps p-p (≤ 10) | 1.147 | 0.604 | 0.703 | behav |
| ten cycles started in lock: count and sign errors (0) | 0, 0 | 0, 0 | 0, 0 | ten, schematic |
| lowest frequency, GHz (≤ 3.90) | 3.62918 | 3.52028 | 3.73725 | blocks, schematic |
| highest frequency, GHz (≥ 4.10) | 4.27495 | 4.16887 | 4.38313 | blocks, schematic |
| band overlap, band (≥ 0.25) | 1.0496 | 0.5780 | 1.7719 | blocks, schematic |
| DCO start-up margin (≥ 2) | 3.1435 | 2.3178 | 4.0813 | blocks, schematic |
| cold lock, µs (≤ 40) | 29.158 | 30.054 | 29.166 | blocks, model, one target each; 35.826 worst over the logic bench's sweep at slow (logic bench by hand on 0e6eceb, model) |
| deterministic jitter, ps p-p (≤ 4) | 0.8521 | 0.6796 | 0.8540 | blocks, model, worst of 40 targets across one LSB |
| reference spur, dBc (≤ -45) | -51.46 | -53.59 | -51.79 | blocks, model, as above |
| random jitter, ps rms (≤ 2.0, tt) | 0.1053 | | | blocks, estimate |
| edge points: start-up margin (≥ 2); settled amplitude, V (≥ 0.6); chain errors (0) | | 2.3178; 0.7721; 0 (worst) | 3.0483; 0.8613; 0 (worst) | edge, schematic, 1.14 V, -40 / 27 / 125 °C |
| bank carry DNL, band (≤ 0.1) | | 0.0028 (worst) | | bank, extracted |
| duty after trim, % from 50 (≤ 1.5) | 0.4458 | 0.6507 | 0.4609 | dcc, schematic, worst of five mismatch samples, limited clock |
| logic bench failures (0); unreachable cases flagged (≥ 1) | 0; 3 | | | logic, Verilator, model around the RTL |
| unknown outputs under reset (0) | 0 | | | reset, Icarus, RTL |
| setup slack, ns (≥ 0) | | 0.0965 | 0.6268 | flow: routed logic, slow and fast Liberty, 5 % derate |
| hold slack, ns (≥ 0) | | 0.1702 | 0.0468 | flow, as above |
| route violations (0) | 0 | | | flow: DRC markers, antenna violations and open nets |

The loop starts 5.6 to 7.2 LSB off lock with fb 62 to 70 ps late, and the hold
window is the 32 cycles from three cycles after the gear shift. The model against
transistors compares the phase error of both over the acquisition; a model with
twice or half the proportional step reads 75.56 to 95.83 % and one with a cycle
more latency 32.57 to 42.52 %, at least 1.756 times the nominal figure. At fast
the nominal model reads 23.70 % against 20 (`model_agreement` in
`signoff/pending`); on the soft clock's run it followed the transistors within
1.7 ps through the slew and the first turn, then one decision near lock differed
and the two acquisition limit cycles ran a cycle apart. cmlbuf limits the
serializer's clock, so its mean is its crossing, and the duty after trim reads
0.0449 to 0.6507 % from 50 over the fifteen mismatch samples.

Other figures of the same run:

| figure | tt | slow | fast | bench, kind |
|---|---|---|---|---|
| band step at band 0, MHz | 13.3969 | 13.4326 | 13.2607 | blocks, schematic |
| fine LSB, MHz; fine range, bands | 0.4290; 2.050 | 0.3312; 1.578 | 0.5745; 2.773 | blocks, schematic |
| prop step at band 0, MHz; over the quarter unit (≥ 3) | 0.3837; 3.500 | 0.2694; 3.100 | 0.5379; 3.501 | blocks, schematic |
| prop step toggled by the detector at the lock point, MHz (the model's) | 0.3039 | 0.2371 | 0.3831 | blocks, schematic |
| detector offset (ideal fb; with the divider's fb), ps; metastability τ, ps | 34; 47.48; 47.02 | 47.35; 71.14; 60.41 | 25.49; 34.04; 33.9 | blocks, schematic |
| first divider's highest input, GHz | 6 | 4.9 | 7 | blocks, schematic |
| tracking limit cycle (last 16 cycles), ps p-p: transistors; model at the same code | 1.173; 0.138 | 2.296; 0.288 | 1.195; 0.656 | loop |
| DCO TIE in the hold, ps p-p | 1.162 | 1.987 | 0.760 | loop, schematic |
| gear shift after loop edge: transistors; model | 72; 74 | 77; 72 | 76; 75 | loop |
| duty trim: duty at 42 / 50 / 58 % in after the search, % | 49.82-50.17 / 49.70-50.09 / 49.55-50.04 | 49.35-50.05 / 49.54-50.22 / 49.73-50.28 | 49.73-50.31 / 49.75-50.07 / 49.54-49.94 | dcc, schematic, five samples |
| duty trim: calibration time, ns | 536 to 1208 | 536 to 1080 | 600 to 1112 | dcc, RTL search on the transistor decisions |

## Tracking on transistors

`make track` starts the transistor loop warm (CTRL.preset_warm) in lock in the
tracking gear, at the register values after reset (prop alone, the integral
1/32 LSB a cycle), from the loop bench's held code and lock point, and reads the
last 64 of 104 cycles at 80 steps a DCO cycle; the model runs the same start at
the same target. Runs of 2026-12-24 on 0bf209c's circuits and logic, from the
loop runs of that commit's clean-clone sign-off run (schematic, bank extracted;
the model's parameters from the track bench's own block runs at the corner, prop
toggled by the detector). Outside CI: they check the model and feed nothing. The
deterministic jitter and spur rows keep their model figures (worst of 40
targets, above); these are one target each.

| figure | tt | slow | fast |
|---|---|---|---|
| per-cycle phase step, ps: transistors; model | 0.205; 0.195 | 0.130; 0.124 | 0.311; 0.283 |
| limit cycle, ps p-p: transistors; model | 0.582; 0.474 | 0.436; 0.540 | 0.822; 0.284 |
| DCO TIE, ps p-p: transistors; model | 0.760; 0.591 | 0.656; 0.710 | 0.915; 0.402 |
| spur, dBc: transistors (DCO edges, 16 a cycle); model | -58.36; -55.07 | -58.24; -57.83 | -58.55; -53.80 |
| lock point, ps: transistors; model | 45.80; 47.45 | 68.77; 71.16 | 33.01; 34.04 |
| edge move at 80 against 160 steps, ps: divider; reference buffer | 0.098; 0.077 | 0.081; 0.051 | 0.158; 0.098 |

At fast the divider's edge moves 0.158 ps between 80 and 160 steps, over the
0.1 ps rule, so fast's transistor figures carry that step error. The model's
lock point lies 1.03 to 2.39 ps from the transistors'.

At tt at the loop bench's 32 steps the same warm start ran until lockdet's flag
(make track on e2a2353's circuits and logic, before the toggled prop step),
which rises at loop edge 513, 4.10 us after TRACK (two windows: the first was not
judged good, the cause not found yet). Over the 64 cycles before the flag the
limit cycle reads 0.796 ps p-p and the DCO's TIE 1.045 ps against the model's
0.127 and 0.221, the spur -59.31 dBc against -59.02; over the 256 cycles before
it -60.33 dBc. At 32 steps the transistors' limit cycle is larger than at 80
(`loop_step_32` in `signoff/pending`).

## Known limits

These are not met in this version and stand in `signoff/pending`:

- The dividers and cml2cmos work at every crossing and edge point
  (`doc/crossings.md`), but the second divider's hold gm·R is 1.86 to 1.92 hot
  with low-sheet resistors against 2.
- The model comparison reads 23.70 % at fast against 20 % (11.12 / 15.07 % at
  tt / slow); every wrong model reads at least 32.57 % and 1.756 times the
  nominal figure.
- The loop bench's hold window starts three cycles after the gear shift, not at
  `lock`, and the logic draws 5.98 mW against a 1 mW budget line.
- From a start with frequency and phase opposed (DCO 3.5 LSB fast, fb 66 ps
  late, tt) the model's response lies 27.50 % from the transistors' (22.33 % at
  64 steps a DCO cycle) against 20 %; from the other side of lock it lies 13.65 %
  (`make loop_start`, circuits and logic of e2a2353).

## Power by block

| block | mW at tt | run, kind |
|---|---|---|
| whole analog part in the loop (one supply) | 19.941 | loop, schematic |
| DCO core at rest | 7.86 | blocks (margin deck: 6.5502 mA at 1.20 V), schematic |
| divider chain (two CML ÷2, CML to CMOS, TSPC ÷8) | 4.06 | blocks (divchain bench), schematic |
| DCC, CML buffer (with its three limiting stages), sensor | 2.304, 5.311, 0.017 | dcc, schematic, tt mismatch sample 1 (2.88 mW for the buffer before the stages) |
| bias | 0.556 | blocks (bias bench), schematic |
| reference buffer | 0.049 | blocks (refbuf bench), schematic |
| logic (roatix_ctrl) | 5.982 | loop, OpenSTA with the typical Liberty and the loop's activity |

Each figure above comes from its own bench and operating point (the core's at
rest, not oscillating), and no remainder across benches is given. Every figure
is the clean-clone sign-off run's of 0bf209c. The bank, fine DAC and detector
have no power figure of their own.

## Plots

| plot | what, run, kind |
|---|---|
| `doc/tuning_tt.png` | DCO frequency against band at fine 0 and 64, blocks bench at tt, sign-off run of 0bf209c, schematic |
| `doc/lock_tt.png`, `doc/lock_slow.png`, `doc/lock_fast.png` | phase error and code of the loop bench's lock, sign-off run of 0bf209c, schematic |
| `doc/phase_noise_tt.png` | phase noise by source, noise budget at tt, sign-off run of 0bf209c, estimate |
| `doc/dco_bank_layout.png` | the drawn bank, 271.4 × 227.0 µm |
| `doc/roatix_ctrl_layout.png` | the routed logic, stock OpenROAD flow |

## Integration

- Drive `refin` from a 125 MHz source through about 50 Ω with edges of 100 ps or
  less. The buffer is AC coupled and self-biased, so any common mode serves.
- Place the coil (1.0 nH differential, Q about 10 at 4 GHz, with a centre tap)
  beside the DCO. The core's whole current, 6.3 mA at tt, enters at the centre
  tap, so its route and the tap are sized for about 8 mA. The schematics model
  the coil as a pi network with two uncoupled halves (`circuits/coil.sp`); a
  drawn coil must be extracted and the band range re-read, since the range holds
  3.90 to 4.10 GHz with about 70 MHz of margin at slow.
- Keep the routes of `fine`, `band`, `fh` and `fq` short (the benches assume about
  100 µm, 15 fF). The model takes the logic's clock-to-output at the DCO as 0.50 /
  0.74 / 0.32 ns at tt / slow / fast, and the flow's SDC holds those outputs to
  1.0 ns.
- The sensor taps the serializer's clock input. Its route back (about 50 µm) and the
  serializer's input capacitance are part of the duty budget.
- Release `rst_n` with the supply and the reference stable. With no register
  write the PLL locks within 40 µs and then trims the duty. Poll STATUS or watch
  `lock` and `fail`.
- The logic is placed and routed by `flow/` with the kit's stock flow. Its SDC
  (`flow/`) gives the clocks (ref 8 ns, cnt 3.4 ns, fb 6.5 ns, the last two
  asynchronous to ref) and the port budgets the analog part needs.
