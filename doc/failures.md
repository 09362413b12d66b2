# Design failures

Each failure met while building Roatix: symptom / cause / fix.
Runs were schematic, at tt unless said; their folders are outside the repository.

## Loop and benches
- Whole-loop deck at 23 ms a step with 7914 equations, 4518 time points for 6 ns
  (an hour-long loop became five) / the varactors' RF card (rfmode=1) turns on the
  non-quasi-static charge model, about 40 internal nodes a device and shorter
  steps / quasi-static varactors of the same capacitance swing (0.86 um instead
  of 0.15 um; circuits/dco_fine.sp says why): 2705 equations, 1229 points.
- Quasi-static varactors at 0.15 um gave a fine LSB of 73 kHz instead of 0.38 MHz
  and no band overlap / the RF card widens the charge model by 0.48 um (dwq), so
  the two models of the same drawn device differ fourfold in capacitance / the
  width was matched to the RF card's capacitance swing at band 0.
- Even quasi-static, the whole loop costs about 20 ms a step (about 600 PSP
  devices at about 9 us each, three Newton iterations) / the device count /
  40 steps a DCO cycle in the loop and ten benches, whose DCO lock point is
  measured at the same step (doc/loop-design.md), KLU, and a run of 124 cycles.
- Sign-off's whole run: the loop deck took twice the time points (10669 against
  5461 for its 33 ns pre-run) and ten at slow read 3 sign errors, its DCO 12 LSB
  fast in the loop / the configuration's [spice] options (reltol=1e-4) reach
  every deck through signoff's header, while the benches and their lock codes
  were designed at ngspice's default reltol (1e-3): tighter steps shift the
  tank's frequency (trap's warp) and double the run / option removed, the
  benches' own decks set what they need.
- Loop and ten benches: the phase error drifted by 18, 11, 7, 5 ps over the first
  cycles, then slower / the reference source started at 0 V, so the reference
  buffer's coupling capacitor (100 kohm x 1.5 pF) wandered for a microsecond /
  the source holds its mean until the first edge and starts half way up it.
- Ten bench: the DCO 48 LSB fast at the "lock" code / dco.sp loaded the tank with
  placeholder capacitances (60 fF and 25 fF of wire a side against the real
  loads' ~45 fF) / dco.sp loads the tank with the real blocks through
  roatix_tankload (circuits/roatix_core.sp).
- Whole sign-off run: "unknown subckt cmldiv2b" in every deck / signoff's netlist
  of a cell carries that cell's subcircuit and what it calls, not other
  subcircuits of the same file / the second divider is cmldiv2 with its own
  parameter set.
- Ten bench: a sign "error" at 12 ps from the detector bench's balance point /
  in the loop the detector balances about 12 ps later (fb's edges come from the
  divider, not ideal sources) / the ten cycles start 50 ps from balance.
- Loop pre-run: "reference delay out of range" / the predicted fb edge ignored the
  reference buffer's delay / the pre-run measures the buffer's delay at its last
  edge and predicts the first fb edge after it.
- Blocks bench: band overlap 0.15 at the bottom pair, 0.69 elsewhere / the bank is
  not exactly linear in 1/f^2 (band 63 measured 4 MHz below the single-bit
  prediction) and the overlap mixed measured and predicted points / the fit
  interpolates the measured residual and fine weight between measured bands.
- Loop lock code from a band picked by the single-bit fit came out 15 LSB from
  mid-range / the same non-linearity / one run at the picked band's mid code
  corrects the band before the two bracketing runs.
- Three benches failed at once with ngspice killed by SIGTERM / a broad process
  clean-up (`pkill -f` on the deck's command line) stopped every run that matched,
  not only its own / runs are stopped by their process id only.
- The landing CI of b881568 ran past its 7200 s in the faults phase (its spec
  phase had printed) / the limited clock's dcc samples (444 to 773 s each beside
  the loops, against 245 to 372 s on the soft clock) kept five of sign-off's
  eight slots busy after the loops, and each planted fault's rerun gets two
  cores, so its three blocks runs go two then one: 837 / 622 s alone at tt /
  slow, with the detector's two bisections (about 36 and 16 runs, one ngspice at
  a time) and the other blocks waiting for the DCO's 24 points / the blocks
  bench starts the bisections, the other blocks and the start-up margin beside
  the DCO's points (figures unchanged at tt and slow; 462 s alone at slow beside
  the tt run), and every bench but the loop runs at nice 5, so the loops, the
  longest path, keep their cores.
- The blocks bench took 2,575 / 2,272 / 2,347 core-seconds at tt / slow / fast
  (3e80233, the three corners by hand side by side, 1,312 / 1,006 / 1,060 s),
  and each of its two planted faults reran all three, about 14,400 of CI's
  core-seconds / the toggled prop run (about 200 s) follows the DCO's points,
  and the DCO deck is three quarters of the bench / the fine unit's fault made
  way for one on the edge bench (six points of about 450 core-seconds; the
  second divider at its first-cut sizes), the DCO's points run on four workers
  so that a fault's third corner has the cores that the other two leave, and
  the flow takes all eight cores, as nothing runs beside it.
- The planted fault prop_unit_wide (the prop varactor at 2.6 um) no longer
  failed reference_spur / since R24 the model takes the prop step toggled at
  the lock point (0.30 to 0.38 MHz, under the band-0 held step it took before),
  and a wider varactor raises that step at most 1.74 times (4.3 um; 0.2203 MHz
  at 6.0 um, 0.3831 drawn, toggled at fast), as its small driver lets the gate
  follow the tank: the model with the step 1.878 times read -47.87 / -45.89 dBc
  at tt / fast (model/rnm.py on the blocks runs' parameters by hand), found
  before CI reached its faults / the fault is the prop half-unit three-fold
  (m=3 on inverter and varactor): 1.1816 MHz toggled, spur -38.76 dBc at fast
  (blocks bench on a patched copy, against -51.79).

## Bias and dividers
- Replica swing 9 % low / the PMOS driving vbn was too small and the amplifier's
  output pinned at 0.44 V / 20 um.
- Replica swing off by the amplifier's offset / its input pair in triode under a
  0.73 V PMOS diode / pair 4/1 um, mirror 8/1 um.
- Divider latches lost their state / 1 um fingers at 0.13 um length have a much
  higher threshold in this kit, so a "10-unit" pair carried a tenth of its current /
  2 um fingers for every unit switching device (written in circuits/bias.sp).
- Second divider would not divide / its clock DC-coupled at the data common mode put
  the clock pair in triode / each stage's clock AC-coupled to 0.85 vdd, second
  stage's track and hold pairs three units wide.
- Operating point "singular matrix" / the AC-coupled clock gates are held only by an
  rppd at DC / .nodeset of those gates in every deck that holds a divider.
- Operating point failed at fast (-40 C) with tspcdiv8 / TSPC stack nodes with no DC
  path / keepers on two nodes and rshunt of 10 Gohm in the decks.
- A noiseless divider sat at its balanced point / perfect symmetry / a small current
  kick on each stage output in the divider benches; in the loop the tank's start.
- cml2cmos stuck low at slow in the chain / a cross-coupled tie between its two
  inverter chains latched / tie removed.

## Reference buffer and detector
- fb 20 ps late still read early / the StrongARM samples about 34 ps after the
  reference's midpoint (integration before regeneration) / a static phase offset,
  printed as bbpd_offset_ps; sign checks at +-100 ps.
- Near the flip prop changed during precharge / with fb rising during evaluation, fbb
  at 0 V cut the losing side's only path to ground / two regeneration helpers.
- About 0.1 ps of hysteresis / the NAND latch loaded the StrongARM outputs by its own
  state / inverter buffers and a NOR latch: 1 to 2 fs.
- A PMOS set device driven straight from the StrongARM put a 0.48 V glitch on prop /
  it conducts while the outputs sit near mid-rail in metastability / rejected.
- Reference buffer's last stage saturated at the operating point / 1.5 um fingers in
  stage 2 against 2 um in stage 1 moved its trip point / equal finger width.
- Reference buffer jitter estimate "5.9 ps" / a later node's total noise over its
  slope counted stage 1 again, amplified / each stage's own noise over its slope.
- Resolve times near the flip depended on the step cap by up to 50 ps / trap at the
  cap through the slow divergence / a breakpoint grid over the test cycle.
- A .noise run that did not happen left the previous plot current and gave a jitter
  from stale vectors / the deck checks the plot name after each noise run.

## Duty-cycle corrector path
- DAC step at bit 3 only 7.6 LSB / one switch per cell ran at four times the current
  density of the small cells / every cell built of identical slices.
- Transient step 31 to 32 read 0.00 % / the big cells' switch gates, driven by one
  minimum NAND, bounced by 60 mV at 4 GHz / one NAND per slice: 0.178 %.
- Comparator alternated at a 1.3 mV input / the SR latch loaded the StrongARM by its
  state / inverters and a NOR latch, as in the detector.
- The trim loop left about 2 % of duty at 42 and 58 % in before any mismatch
  (design review R17) / the sensor low-passed sp - sn itself, and the mean of a soft
  clock whose high and low halves differ in shape is zero 2 % away from its 50 %
  crossing / a limiter ahead of the filter was tried (below); the row stays open.
- A limiter of two mirrored current-mirror legs and inverters read 63 % at a 50 %
  crossing in the chain (scratch chain deck, tt) / the NMOS-input legs' outputs stayed
  above 0.45 V, so their inverters tripped far from the crossing / CML stages.
- Three CML stages followed by inverters left lp and ln short of the rails at slow,
  and the first inverter's output a triangle at tt / an inverter in this process
  driven by a slow edge does not reach the rails within 125 ps / the third CML stage
  is fully steered and drives the filter itself, so the limiter's levels are vdd and
  vdd - I R whatever the input's shape.
- With 8 um PMOS in the chop swap the two chop states flipped 10 codes apart at tt
  without mismatch (dcc bench outside CI) / the swap's resistance moves with the
  signal, and sp and sn differ in shape, so each chop state sees another crossing /
  4 um was the better: 2 codes apart at tt.
- The limiter still reads 1 to 2.6 % toward the mean at 42 and 58 % in (dcc bench,
  tt and slow, no mismatch) / without the chop swap its three stages alone move the
  crossing by 1.1 % (chain runs): every stage of finite bandwidth moves the crossing
  of such a clock, so the reading cannot be finer than that / open, in
  `signoff/pending` (duty_after_trim, sensor_reading).
- With the limiter in the whole loop, the loop bench at slow gave no
  model_error_pct: a model with one more cycle of latency read 18.67 %, short of the
  20 % a wrong model must exceed, where it read 22.06 % before (clean-clone CI run
  of bcc099b) / the sensor is the only change in the loop deck, and its load on the
  serializer clock moved the loop's start and trajectory; the comparison's margin at
  slow was 2 points (not separated further) / the sensor of 1d5c354 is back, the
  limiter kept as an attempt under duty_after_trim.
- The dcc bench first found no flip inside its walk at slow / the limiter's
  systematic offset puts the two chop states' flips up to 10 codes apart there /
  the walk covers -10..32 at 42 % in, -32..10 at 58 % and -16..16 at 50 %, wide enough for the
  flips of the mismatch samples of a sign-off run at slow (-4.5 to 22).
- With mismatch the trim DAC's steps ran from -0.65 to 1.16 % of duty where 0.19 is
  nominal, some carries going backwards (dcc bench, five samples a corner) / its
  slices' 0.15 um switches split their current with about 15 % of an LSB of
  mismatch each (design review R19, lesser) / open: the residual takes whatever step
  the search ends on, under duty_after_trim in `signoff/pending`.
- Some mismatch samples of the dcc bench stopped on "singular matrix" warnings, at
  the corrector's AC-coupled gates and at a node of the bias block's divider / the
  operating point passes a singular matrix during gmin stepping with those draws,
  and recovers / a nodeset at the corrector's gates, and the dcc bench lets that
  one warning through (every figure is still read from the waveforms).
- In the first joint run one chop-0 decision came out a code off (flip0 +11 for
  +10) / the filter as the limiter drives it settles like poles of 11.5 and 2.4 ns,
  not 4.2 and 4.7, and a wait of b + 1 edges left 0.35 code / the wait is b + 2
  edges (`rtl/dcc_trim.sv`, doc/registers.md).
- The limited clock: with three 6-unit CML stages ahead of cmlbuf's driver the
  clock's mean at its 50 % crossing fell from 22 mV to under 0.3 mV (chain runs at
  tt, slow, fast, ss 1.14 V -40 C and ff 1.14 V 125 C bcs), where one or two
  pre-amplifier stages had left 15 and 10 mV (pending's attempt 4) / those stages
  were not driven into limiting: a stage whose output stays within its linear range
  carries the input's shape, and the mean follows the shape, not the crossing; three
  stages of gain about 2.5 reach the same 0.36 V a side whatever the offset ahead of
  them / kept (circuits/cmlbuf.sp). A limiter inside the sensor had moved the
  crossing it read; in the clock path the serializer sees the limited clock itself.
- With the limited clock one mismatch sample of five at tt ran the chop-1 search
  out of reach at every input duty (flips 18 to 22 codes apart, comparator
  threshold -19.2 mV; residual 0.92 % at 50 % in) / the sensor's input moves 1.6 to
  2.0 mV a code (tt to slow, no mismatch), and the comparator's offset is about
  9.4 mV sigma (12 draws of a DC ramp deck of dccsense alone; larger input pair and
  latch devices gave 5.6 and 6.1 mV, so the latch is not all of it), so the flips
  of a 3-sigma comparator lie up to 35 codes apart / the chop-1 search reaches 32
  codes (rtl/dcc_trim.sv), +-25 mV of offset at 1.6 mV a code.

## Logic and co-simulation
- A 40-bit d_cosim port hung ngspice / the Icarus shim keeps a port in one 32-bit
  word / ports of at most 32 bits, read in declaration order.
- OpenSTA annotated 97 of 2444 pins / read_vcd matches pins, not nets / the
  activity comes from the synthesised netlist, dumped at cell pins.
- The kit has only reset flops, so synthesis left plain flops unmapped /
  dfflegalize to the reset flop with its reset tied off.
- Band search never started: the sequencer sat in SEARCH until the watchdog / fcal's
  hold input won over search_start in the same cycle / search_start takes priority.
- A walk changed the band while the divider ran (model assertion) / fcal moved the
  band at the edge of its walk pulse, one edge before the sequencer held the
  divider / the band moves one edge later, inside the realign.
- After a realign fb sat 0.8 to 1.8 ns off, the integral ran to a rail and walked,
  walked back and raised FAIL (logic bench, R13 cases) / acquisition swings the
  integral past the target by about the starting frequency error, and a 16-cycle
  saturation flag walked a band that did reach / before lock a rail walks only
  after 512 cycles on it, and direction and reachability come from the counter's
  summed windows (a pull phase at 1/8 LSB was tried first and made it worse).
- A counter walk's integral shift clamped at a rail and the rail walked back, then
  FAIL although a band reached / the shift means nothing for a loop that is
  slipping / a counter walk restarts the integral half a band step inside the new
  band's edge that meets the old band.
- Centring walks that lowered the headroom / the check at the gear shift read an
  integral still dithering by half a code / centring is judged at the end of the
  first good lock window, with a margin of a quarter LSB.
- Setup at the slow Liberty corner failed by up to 2.3 ns / the Gray-to-binary
  conversion and the window compare in one cycle, dcc_dec half a cycle late into
  the trim search, and the loop filter's gear mux, P-term adder and thermometer in
  series / a register after the conversion, both trim outcomes computed ahead, and
  registered gains with a thermometer shifted by kp (the filter went from 1,405 to
  787 cells).
- The planted lock-detector fault (run-length term dropped) passed the logic bench
  / lockdet also restarts its window after a run of 17, so only a run whose 17th
  decision falls on a window's last cycle reaches the dropped term / the bench's
  long_runs cases put a run of 17 every 257 decisions.

- Setup slack -0.75 ns at the slow Liberty in the stock flow (flow runs
  by hand, three layouts of the clock tree) / dcc_trim worked out the next
  wait, the trim and the flip codes from the trial it had picked, so the
  duty sensor's decision, which comes from a falling-edge flop half a cycle
  late, ran through a subtract, a magnitude and a bit length / both updates
  are worked out from the registers and the decision only selects one:
  +0.0797 ns (flow run by hand after the change).
- Detailed routing stopped with DPL-0036 (first flow run) / fillers placed
  before routing left no room for the antenna diodes / the stock post-route
  filler step places them.
- 11 route violations in one flow run / nets of the code registers' clock
  branch were named like instances, which confused the SPEF reader / the
  branch's nets get names of their own (flow/post_cts.tcl).
- Two flow runs of the same tree differed (one Metal2 spacing marker in the
  first sign-off run of the bench) / the clock branch grouped its registers in
  memory order / they are grouped by name, and repeat runs now match bit for
  bit.
- CI's loop at 17.9 to 19.8 ms a step instead of 12.6 to 14.8 (clean-clone runs
  of ddc8a3c and 2fccbd4) / two ngspice runs a bench by default put more runs
  than cores on the machine while the loop ran / not mended yet (ci_time in
  signoff/pending).

## Real-number model
- A decision of the wrong sign with fb 4 ns away / fb rose in the same
  femtosecond as the detector's balance point, before the detector had seen it /
  the divider exports fb's edge times as real ports set with the edge.
- The DCO stuck at band 0 / a band set at time 0 was missed by the DCO's delayed
  copies / the DCO samples its inputs 1 fs after time 0.
- Valid parameter files rejected / Verilator's $sscanf returns -1 when the text
  ends before %s / the value is read with %f alone, trailing text checked apart.
- Verilator "Null pointer dereferenced" at start-up in the logic bench /
  task-local variables referenced inside fork branches / module-scope variables.
- The toggled prop run (benches/prop_dyn.py) read 0.301 MHz +- 0.088 at fast
  against 0.400 held, with its windows from 18 ns (blocks bench by hand) / the
  DCO's frequency rings after its start, up to 0.9 MHz for about 30 ns at fast
  (0.3 MHz over 20 ns at tt), so the first second difference took the ring, not
  the step / the windows start at 34 ns. That ring also lies under dco.sp's
  10 to 16 ns window; not looked into yet.
- The model's resolve-time law, t_prop + tau ln(100 ps / |d|), read the
  detector's small-offset points 132 to 216 ps long (blocks bench by hand at
  slow and fast) / the law took the latch delay's 100 ps span as the window
  where metastability starts / the window is fitted to those points (3.4 to
  4.9 ps), leaving 37 to 54 ps; the two sides' own slopes differ (34 and 47 ps
  at tt), which one tau cannot follow.

## Noise budget
- The DCO's start-up drift read as kick steps / the deck starts from a small
  initial condition and its frequency settles with a 4 ns time constant / the
  phase fit carries an exponential term and the kicks start at 14 ns.
- The linearity check of the kicks read 0 % / np.isclose's default absolute
  tolerance made 6 fC and 12 fC equal / atol = 0, and a test with soft kicks.
- A noise figure of 2.998e8 / `c` is ngspice's speed of light in the control
  language / control variables renamed.
- Per-device noise vectors missing / they appear only with pts_per_summary, and
  after a dec sweep the current plot is the integrated one / the noise runs ask
  for them and the deck checks the plot's name.

## Behavioural loop
- Phase error frozen for many cycles, or noisy by 20 to 40 ps / the XSPICE divider
  sees a tank crossing only at the next time point (40 ps) / breakpoint windows at
  the lock point, placed from the reference buffer's delay and the detector's balance
  point at the corner; the deck fails when fb leaves the window.
- Limit cycle read as period 4 / edge timing error (0.4 to 0.8 ps) above the prop
  step / a 0.1 ps window: period 2.
- A "lock" with 0.13 ps peak-to-peak / the hand model put 4.000 GHz exactly at a code
  with prop off, so the phase froze / 4.000 GHz needs prop half on, as in silicon.
- The behavioural bench at slow printed no settle_ns and a hold of 15.4 ps (CI run of
  0418106) / on the new core the model's first overshoot at slow runs to cycle 46,
  where the bench's fixed gear shift put it on the tracking gains, which slewed the
  last 20 ps for over 60 cycles / the shift at cycle 80, among the transistor
  loop's 72 to 100 (62 to 88 with the loop deck at trtol 1), and 150 cycles run:
  settle 768 / 392 / 680 ns, hold 1.814 / 0.749 / 0.703 ps at tt / slow / fast
  (`signoff sim signoff/roatix.toml behav` by hand, the same in the clean-clone
  sign-off run of 7eaa358).

## Loop at the corners
- Loop bench at fast (sign-off run of 1e0e8e0): no settle by the +-5 ps rule and
  11.24 ps p-p in the hold, with a run of 17 equal decisions / the gear shift at a
  fixed cycle 48 came while acquisition still rang about 39 ps from lock (kp_acq
  4 LSB against a 0.50 MHz LSB and a 0.47 MHz prop step), and tracking pulls the
  rest at a quarter LSB every two cycles, longer than the 80-cycle run / open:
  the gear shift from the sequencer once settled (signoff/pending).
- Loop bench with roatix_ctrl: the DCO started at 4.37 GHz and was still drifting
  when the alignment measured fb's period / the logic's band outputs are 0 at the
  operating point and follow PRESET only from edge 3, and bits 4 and 5 settle
  through the bank's 10 kohm bias resistors for tens of ns / the bench holds the
  band at the preset until edge 5, then hands it to the logic, and fails when the
  logic's band differs from the preset after that.
- Loop bench with roatix_ctrl: 122,500 to 124,900 time steps a corner against the
  90,000 planned / the sequencer shifts gears only after 32 calm cycles in
  acquisition (cycle 72 to 77), and the hold window needs 32 more / open
  (`loop_steps` in signoff/pending): a shorter calm rule, or the integral loaded
  with its acquisition average at the shift.
- Loop bench at slow with the sequencer: a run of 15 equal decisions and 6.99 ps in
  the hold (rows met, little margin) / acquisition leaves the integral about 1 LSB
  below the code it settles at, and tracking (kp 0, 1/8 LSB a cycle) works it off
  over about 60 cycles, inside the hold window / open, as above.
- Logic bench with the measured parameter sets: two R13 starts at slow miss the
  40 us bound / the slow corner's divider delay (1.54 ns) and logic
  clock-to-output (0.74 ns) leave fb 1.2 to 2.2 ns after the reference after a
  realign / open: listed misses (tests/cases/logic_misses.txt).

## Model against the transistor loop
- The loop bench's model comparison read only 2.6 to 24 % for models with the prop
  step or the latency off by a factor of 2, so it could not fail them / only the
  DCO's prop unit was scaled, a fifth of the acquisition gear's proportional step
  (kp_acq x LSB plus the unit), and the latency was the sub-nanosecond latch and logic
  delays, which never move a decision into another cycle / the wrong models scale
  the whole proportional step of the gear in use, and the doubled latency brings each
  decision to the filter one reference cycle later (benches/loop_model.py).
- At slow the comparison could not fail the model with one more cycle of latency
  (18.0 % against the row's 20) / up to settle_ns the window ends before the
  acquisition's ring, where a longer latency shows most / the window is the whole
  acquisition up to the gear shift, and the model takes roatix_ctrl's own
  clock-to-output (599 ps at tt) instead of the filter's (500 ps): 20.1 % at slow,
  but 19.8 % at fast. With roatix_ctrl itself in the model the slow corner still
  read 17.9 %. On the drawn, extracted bank every wrong model reads over 20 % at
  every corner (one more cycle of latency 21.8 / 22.1 / 31.7 %, sign-off run of
  786fd6f), so the row is given at all three.
- After the sequencer began loading the integral's calm-window mean at the shift,
  the model held 5.8 ps p-p at fast against 0.94 ps on transistors / the model drove
  the filter alone and shifted without the load, so it settled elsewhere, and each
  response is taken about its own final mean / the model is roatix_ctrl itself
  around the real-number blocks, with the deck's register writes
  (model/rnm/rnm_loop_top.sv).
- The first model run of that start stopped on "div fb period 6565.0 ps, above 145
  MHz" / the logic releases the divider as REALIGN begins, two edges before the
  bench starts it at loop edge 0 / the model's divider stays in reset until the
  bench starts it, as in the transistor deck.

## Realign
- Two R13 starts at the slow set missed the 40 us cold lock in the logic bench / a
  realign left fb 1.2 to 2.2 ns after the reference (divider delay 1.54 ns, logic
  clock-to-output 0.74 ns), which acquisition pulls in at 2.5 ps a cycle / tspcdiv8
  retimes its reset release with two flops instead of three, so fb comes one 1 GHz
  edge sooner at every corner: worst 36.25 us (model).
- With two flops and two inverters after them the ten deck stopped at its
  operating point on a singular matrix / the stopped flops' outputs settle low, an
  even number of inversions then holds the counter in reset, and stage 2's dynamic
  input floats with its clock high / rstb is inverted ahead of the two flops, so the
  operating point stays out of reset as before.

## Drawn bank
- DRC: 12 nBuLay slivers under 1 um at the drivers' well taps (NBL.a) / the rule deck
  generates its own nBuLay inside any NWell wider than 3 um, and the tap's own
  overlapped its edge / the NWell is enlarged so that the generated layer covers the
  tap's.
- Carry DNL 0.080 band at tt on the first cut (carry 7 to 8; the schematic reads
  0.030 on the same bench) / the tp rails started half way up the bottom row, so
  bits 0 to 2 lost 0.5 fF a unit of coupling to tp / the rails cover every row: 0.036.
- 79 fF directly between tp and tn on every band / the tp and tn rails ran 3.3 um
  apart over the whole array / every other column is mirrored, so the rails never
  run side by side: 3.4 fF, band 0 from 1,262 to 1,182 fF.
- tp carried 27 fF more to ground than tn / tp's plates faced the dummy column and
  its bus lay over dummy plates / the dummy columns stand 3 um off and both buses
  clear the dummy plates; about 11 fF remains from tp's extra comb finger.
- Bit 4 centred in rows 1 and 6 read 0.157 band of carry DNL at tt / the link
  between the two halves loads bit 4 alone / each bit's links run in its own
  column, and open M3 stubs give the other bits the same wiring a unit.
- With stubs of a quarter row a link row (from the drawn lengths) the carry DNL
  read 0.125 band at tt (bank bench, extracted, outside CI), bit 5 strong / the fixed load of each bit's resistors
  and driver wiring differs from bit to bit / the stub lengths come from each
  bit's extracted step: 0.018 / 0.015 / 0.022 band with bits 5, 4 and 3 centred
  (bank bench, extracted, a77508f outside CI).
- With bits 5 to 2 centred in both axes and no stubs the carry DNL read 0.097 /
  0.091 / 0.103 band (tt / slow / fast; bank bench, extracted, outside CI), over
  the row at fast / bit 1 has no
  link, bit 2 one link row and bit 4 five rows against bit 5's twelve, so bit 1
  carried 1.6 % more a unit / stubs re-sized from each bit's measured step in
  three rounds: 0.0024 / 0.0028 / 0.0022 band (extracted, sign-off run of 786fd6f).
- With the extracted bank the DCO's band 0 falls from 4.389 to 4.095 GHz at tt (one
  dco.sp run) / 1,887 fF of wiring in all: tp and tn carry 159 and 147 fF to ground,
  and each unit about 6.5 fF between a and c / Cu 5.65 to 5.35 um and Cx 4.62 to
  3.65 um take the fixed capacitance back: band 0 at 4.335 GHz, every DCO row met
  at every corner on the extracted bank (blocks runs outside CI, before the
  centred placement).
- The smaller Cu gave 126 TopMetal1 spacing errors (TM1.b) / it kept its old bottom
  edge, which brought its top plate 1.555 um from the tank vias' pads (1.64 needed)
  / the plate keeps its old top edge and the tank stubs reach down to it.
- The blocks bench on the extracted bank ran out its 90 minutes at tt / the
  extracted netlist has a device for every switch finger (840), and the DCO deck
  grows from 2,060 to 3,848 equations, 44.5 against 21 ms a step /
  `layout/merge_extracted.py` merges identical parallel devices with m= and sums
  the capacitors between the same nets (840 instances to 80): the bank bench
  reads the same figures to six digits and the DCO deck runs 2,128 equations at
  23.6 ms a step.
- The layout fault's build failed in its copy, which is no catch / `make layout`
  now goes on to extract, and the extraction refuses a layout that does not match
  / the fault builds the GDS alone and LVS catches it.


## Corner crossings
Run C1 of doc/crossings.md (make crossings on 1f18deb) and deck runs by hand on
its headers. None of these is mended yet; each stands in signoff/pending.
- DCO silent from band 17 up at ss, 1.14 V, -40 C / at rest the complementary
  pair's stack leaves the tail at 16 mV in triode, and with the bias current at
  63 uA the tank keeps a net loss at resonance (+0.54 mS at band 31, +1.28 mS at
  band 63, AC at the operating point); a 0.25 V kick dies too / not mended.
- No fb at ss, 1.14 V, -40 C / cml2cmos stays within 14 mV of ground in the
  chain although its own deck converts (41.36 %, 594.5 ps) / not mended.
- Second divider free-running at 1.18 to 1.41 GHz with resistors at bcs, 125 C
  and 1.20 V or less / its swing falls to 19 to 100 mV, so the 2 GHz input no
  longer locks it / not mended.
- A first circuit fault, the fine unit's varactors at 8.6 um, made the blocks
  bench stop (no oscillation at band 63 at slow), which is a crash and not a
  catch / the planted slip became 0.68 um (two digits swapped), which keeps the
  DCO running and takes the overlap at slow to 0.119 band.
- Crossing run C4 (slow_cold, dcc sample 1) gave no duty figure / the
  comparator's threshold put one chop state's 58 % flip below code -32, the end
  of the bench's 58 % walk / not mended yet (`crossing_slow_cold_dcc_window` in
  signoff/pending).

## Tracking on transistors (track bench)
- Half-step run 10 MHz fast, its decisions apart from the full-step run's from
  the second cycle / at half the step trap's frequency shift is a band smaller,
  so the DCO bench locks a band higher (27 against 26 at tt), but the run was
  preset to the full-step run's band with the half-step code / the half-step run
  takes the band and code of its own DCO bench.
- Track runs at 80 steps stopped at slow and fast before simulating / the bench
  required the loop run's lock band, but at 80 steps trap's shift is smaller and
  the DCO bench locks a band higher / the bench prints both bands and starts from
  its own.
- The first track run (32 steps, 66 cycles) read a limit cycle of 4.2 ps p-p and a spur of -41.1 dBc at
  tt / the loop bench's tracking gain (ki_trk 3) and 66 cycles with fb 3.5 ps
  off at the start left the settling in the window / the bench runs at the
  register values after reset (ki_trk 5), 104 cycles, and reads the last 64.
- Spur of the slow track run stopped: 2047 DCO edges in 64 cycles / the window
  ended half a DCO cycle short of 64 reference cycles and cut off the last edge
  when the DCO's phase put it there / the window is exactly the 64 cycles.
- Warm start on the model flags lock 513 cycles after TRACK, not 257 / the
  divider restarts at the realign's release, and lockdet's first window opens as
  TRACK starts, while the fb count's synchroniser still reads the count from
  before fb ran, so that window counts short / left as it is and written down in
  doc/registers.md (a warm start costs one more window). On transistors (track
  bench, tt, 32 steps) the flag also came at edge 513, with the bench's divider
  running from the start, decision runs of at most 12 and the code within two
  quarters in the first window: that cause is not found yet.
- make track on 0bf209c at fast read the divider's edge 0.158 ps apart between
  80 and 160 steps, over the 0.1 ps rule (0.098 and 0.081 ps at tt and slow) /
  cause not examined; the step of 80 a DCO cycle had been checked at tt only /
  not mended yet (`track_step_fast` in signoff/pending).

## Range edges (edge bench, dividers, cml2cmos)
- Second divider still short of gm*R 2 when hot with bcs resistors after a wider
  hold pair (hf 4.6, cf 3 with hf 5 to 7) / more hold width per unit current is
  too slow at 2.3 GHz at slow, where stage 2 then needs 110 to 243 mV at its
  gates and the wider clock input takes stage 1's swing / kept hf=4, cf=2 on a
  0.75 * vdd clock common mode (1.86 to 1.92 hot); the rest needs the replica's
  swing raised when hot, not tried (div2_hold_gain).
- Stage 1 lost 4.6 GHz at slow from 0.6 V after its hold went to 1.5 for the hot
  points / the stronger hold and stage 2's wider clock input slowed it / the
  coupling caps went from 7 to 10 um (0.75 of the tank swing at the gates) with
  hf=1.4, 7.8 fF more tank load a side.
- cml2cmos with its input coupled at the divider's common mode had gain 1.87 at
  ff, 125 C / its pair sat in triode / the input is biased from a divider that
  tracks the NMOS threshold.
- cml2cmos read 53.4 to 54.7 % duty at ss, -40 C from one side of its limiter /
  the limiter's common mode ripples at 2 GHz / both sides go through their own
  self-biased inverters, averaged on one node: 47.8 to 50.4 %.
- DCO deck at slow, 125 C stopped on "singular matrix" at node xbias.d5 once the
  second divider's clock nodeset followed its new 0.75 * vdd common mode / the
  first Newton step from that guess was singular; gmin stepping recovered, but
  the runner rejects the warning / the decks keep the 0.85 * vdd guess for both
  stages.
- The edge bench stopped at slow, 1.14 V, 27 C in the clean-clone sign-off run
  of 863cc5f (its three rows without a figure, CI failed) / the margin deck's
  first Newton step was singular in the bias block's rppd; gmin stepping found
  the operating point, but the runner rejects the warning / the margin deck goes
  straight to gmin stepping (noopiter), the same operating point to every digit.
- The settled-amplitude test passed a drifting tank with two windows (0.816 V at
  slow, -40 C, band 0, settling to 0.751) / the bank's inner nodes follow the
  tank's common mode with tau up to 27 ns / five 2 ns windows in a row within 2 %.
- The divider chain at ff, 1.14 V, 27 and 125 C stopped at the operating point /
  gmin stepping failed on tspcdiv8's floating stack nodes, which the runner
  counts as an error / gminsteps=0, so source stepping finds it.

## Model comparison's margin
- Larger starts (9 to 11 LSB slow) made latency x2 read 30 to 47 % but the
  nominal model 12 to 27 % / after the first turn the transistor loop overshoots
  far more than the model (-29.4 against -16.0 ps at tt) / the start is kept;
  the margin waits for the model's repair (model_margin).

## DCO core without the PMOS pair
- The complementary core did not start at ss, 1.14 V, -40 C from band 17 up
  (margin 0.755 at band 63) / Vth_n + |Vth_p| took 1.04 V of the supply, the
  tail sat at 16 mV in triode / an NMOS pair at vss fed from a PMOS source at
  the coil's centre tap: one Vgs and one Vdsat in the stack, margin 2.3 to 4.1
  at band 63 at the corners and edge points (core study runs by hand).
- The new core's current first came from the constant-gm bias, which falls to
  0.63 of tt at ss, -40 C (62.6 against 99.4 uA) / its current goes as 1/(k' R^2) /
  the bias block's sink for the core is a pair of CML unit tails on vbn, whose
  I*R the replica holds: 118.9 to 153.1 uA a unit over the range against 134.5
  at tt (bias deck by hand, unit at Vds = vdd).
- With the gate on the tank the fine range shrank to 11.3 MHz at band 31 at
  slow (15.2 at tt; the slow overlap would have fallen near 0.1 band) / the
  NMOS-only tank oscillates about a 0.49 V common mode, against 0.70 V, so the
  varactor with its source at 0 V was barely inverted / the varactor turned
  round (gate on a non-inverting driver, source and drain on the tank): 18.0
  MHz at band 0 at slow, 0.369 MHz a unit at tt as before (DCO deck by hand).
- The DCO bench's start check (16 ns, 0.1 V) passed a decaying tank / it read
  one window's peak / the default mode also compares the window's two halves
  and calls a decay of over 2 % no oscillation (a healthy tank settles by
  under 0.6 % in 2 ns after 10 ns).
- Crossing run on the new core: the band overlap at ss, 1.14 V, -40 C (wcs) was
  0.197 band against 0.25 (fine range 1.20 band steps) / the turned-round varactor
  at l=0.13u still loses range when both the threshold and the common mode are
  high / l=0.14u: the channel's share grows and the overlap and junctions do not,
  +15 to 18 % range with no fixed load (DCO deck by hand).
- The noise bench stopped at tt with bcs passives: "kicks not linear", 2q against
  q 11.7 % apart (5.3 % at tt) / a floor that does not scale with q: 3 fC read
  20.8 %, 12 fC 6.6 % / kicks of 12 fC, under 1 % of the tank's charge.
- The loop bench took 64 % more time steps on the new core (211,826 at tt against
  122,006; the CI run of 0418106 took 6099 s) / ngspice cuts trtol from 7 to 1 in
  any deck with an 'A' device ("Reducing trtol to 1 for xspice 'A' devices" in
  every loop deck's log), and the NMOS tank's swing to ground then held the step
  near 6.2 ps against tmax 7.8 ps (the old core's stayed at 7.7); the DCO bench,
  with no 'A' device, ran at tmax (30 ns of dco.sp at tt: 3,854 steps; with one
  dummy adc_bridge 6,063 of them 1,394 rejected) / `set xtrtol=7` in loop.sp and
  loop_ctrl.sp, as in the DCO bench that sets the lock code at the same tmax:
  120,903 / 147,801 / 118,855 steps at tt / slow / fast (slow's run is 26 cycles
  longer), and the loop holds 40.219 / 30.383 / 29.836 against the DCO bench's
  40.196 / 30.076 / 30.641 (1.27 LSB above it before). The common-mode resonance
  first blamed was not the cause: a 5.4 pF tap capacitor or none changed nothing.
  Coupled halves (k = 0.6) took the band top at fast from 4.383 to 4.262 GHz and
  the prop step at tt from 0.384 to 0.286 MHz and are not understood; the halves
  stay uncoupled.
- With trtol 7 the transistor loop at slow shifted gear at cycle 100, the bench's
  limit (74 with trtol 1, 81 on the old core) / after the first turn the
  acquisition limit cycle's runs of equal decisions at slow were 4 and 5 for 40
  cycles (5 4 4 4 5 5 5 4, then 3s) against the calm rule's 4, where tt and fast
  fell to runs of 3 after two turns (kp_acq 4 LSB, ki_acq 1/2 LSB a cycle, about
  two cycles from decision to code), so the cycle that ends 32 calm ones is near
  chance at slow / not mended: the acquisition gains are the loop's and the
  model's to set again (the sequencer's 512-cycle rule still shifts the gear in
  silicon); the loop bench's GEAR_LIMIT stays 100.
- At ss, 1.14 V, -40 C the detector's characterisation stopped: a resolve time of
  1257 ps ran past the deck's fine grid of 1100 ps / the grid was sized for the
  slow corner / the grid runs to 1.6 ns.
- At ff, 1.14 V, 125 C bbpd_div's operating point failed gmin stepping on
  tspcdiv8's floating stack nodes (source stepping then found it, but the runner
  rejects the warning) / as in divchain.sp / gminsteps=0.
- The fault patches on the new fine DAC crashed instead of failing their rows:
  fine varactors at 0.46 um left the fine range at 0.825 band steps and the cold
  start raised FAIL; the prop varactor at 8.6 um gave a negative prop step / the
  patches were too strong for the turned-round varactor / 0.60 um (overlap
  0.0835 band at slow) and 2.6 um (spur -44.57 dBc at tt), blocks bench on
  patched copies; the noise deck goes straight to gmin stepping, since the 2.6 um
  copy's first Newton step was singular.
