Design review table
===================

Each finding of the design review, the cases read from the plan (C1 to C3) and
the findings made while building (B1 and on), with the case that fails, its
severity, the fix, the test or run that answers it and its result. Schematic
figures are transistor runs of ``circuits/`` at the corner named, with the drawn
bank's extracted netlist wherever the DCO is simulated (from the sign-off run of
786fd6f on); extracted figures are the drawn bank's alone; model figures come from
the behavioural or real-number models. A part not built yet is named
as the part that will answer, and stands in ``signoff/pending``.

Severity: *high* breaks a binding row or the loop, *medium* costs margin or CI
time, *low* costs clarity.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - R1
     - prop driven from the falling-edge retime flop is half a cycle late, so
       tracking settles in ++-- (period 4), 1.12 ps p-p at 31.25 MHz, -44.9 dBc
     - high
     - prop comes from the detector's SR latch (``circuits/bbpd.sp``); the
       retime flop feeds only the logic
     - loop bench prints ``limit_cycle_period`` and ``tie_pp_ps``;
       ``tests/test_measure.py`` reads the 1.12 ps triangle
     - pytest: -44.87 dBc against -44.88 closed form. Loop, sign-off run of
       786fd6f (schematic, bank extracted): over the last 16 cycles 0.702 / 0.372 / 0.500 ps
       p-p at tt / slow / fast, DCO TIE 0.960 / 0.491 / 0.769 ps p-p; period 4 in the last 16 decisions at fast, no period of 1 to 8 cycles at tt and slow
   * - R2
     - a model that only computes fb edges aliases the spur and reads DJ at half
     - high
     - the real-number DCO logs every frequency change; TIE from the
       breakpoints, spur from 16 samples a cycle
     - model tests with period-2 and period-4 prop patterns; blocks bench
       ``dj_pp_ps``, ``ref_spur_dbc``; the loop's tracking against the model
       at its own target
     - ``tests/test_rnm.py``: period 4 reads 1.1200 ps p-p and -44.88 dBc at
       31.25 MHz, period 2 reads 0.5600 ps and -50.90 dBc. Blocks bench
       (model, sign-off run of 786fd6f: worst over 40 targets 0.8012 / 0.7203 / 0.6539 ps p-p and -54.26 / -52.14 / -52.85 dBc at tt / slow / fast, parameters from the blocks on the extracted bank). Loop bench, the
       model (roatix_ctrl itself around the real-number blocks) on the
       transistor loop's own start, compared over the acquisition up to the
       gear shift (same run): 9.03 / 9.93 / 12.17 % at tt / slow / fast; models with
       the proportional step doubled read 63.88 / 60.87 / 76.85 %, halved 68.21 / 75.95 / 51.56 %,
       with one more cycle of latency 21.77 / 22.06 / 31.67 %, so every wrong model reads over 20 % and the row's figure is given at all three
       corners. The model's tracking
       limit cycle at the held code: 0.445 / 0.319 / 0.578 ps p-p
   * - R3
     - band overlap did not close, 0.25 band at slow before DNL
     - high
     - range 3.65 to 4.35 GHz, fine range at least 1.6 band steps, top bits
       from unit cells
     - blocks bench: overlap of every adjacent pair, carry pairs measured
     - sign-off run of 786fd6f (blocks bench, the drawn bank extracted):
       overlap 0.8890 / 0.4121 / 1.6079 band at tt / slow / fast (row 0.25), band 0
       tops 4.31507 / 4.22226 / 4.40949 GHz, band 63 bottoms 3.67579 / 3.55755 / 3.79835 GHz.
       The schematic bank had read 0.7432 / 0.3127 / 1.3681 band (run of
       8bc5704, first-cut units); the drawn wiring adds about 220 fF at band 0,
       so the units were re-sized on the extracted bank (Cu 5.35, Cx 3.65 um).
       Drawn bank alone (``signoff/dco_bank.toml``, same run, SIGNOFF PASS):
       carry DNL 0.0024 / 0.0028 / 0.0022 band extracted against 0.0380 / 0.0350 /
       0.0436 on the schematic (bank bench, bits 5 to 2 centred)
   * - R4
     - the band walk could ping-pong, and the DCO jumped a band at each walk
     - high
     - saturation judged on the integral alone, held 16 cycles; the walk shifts
       the integral by the band step; one walk back at most
     - ``tb/dlf_tb.sv`` (saturation); logic bench cases at a band's edges and
       across a gap
     - logic bench (sign-off run of 786fd6f, 206 cases, failures 0): the target 0.1 band inside each edge of a
       band with the overlap at 0.25 locks with no walk that lowers the
       headroom; a gap between two bands ends in FAIL (cause 3), never a hang
   * - R5
     - the counter check sampled the Gray count on the edge it counts, so a
       locked window could read 511 or 513
     - high
     - lockdet samples its fb count on the falling ref edge
     - logic bench: fb swept +-1 ns about ref in lock, one cycle slip
     - logic bench (sign-off run of 786fd6f, 206 cases, failures 0): no false loss of lock over the sweep at any
       set; the slip is caught and the loop relocks
   * - R6
     - the fb domain was timed at 8 ns but runs to 145 MHz
     - medium
     - fb is its own 6.5 ns clock, Gray bits under set_max_delay
     - flow's SDC and slack rows; logic bench at the top frequency
     - logic bench: the counter at 290 MHz counts as the model predicts, lock
       with fb at 145 MHz. Flow (``flow/roatix_ctrl.sdc``, routed logic, 5 %
       derate, one corner a session): setup slack 0.0797 / 0.6196 ns and hold
       slack 0.1753 / 0.0555 ns at the slow / fast Liberty, 0 route violations
   * - R7
     - a constant-gm tail moves CML swing x1.4 at slow and x0.76 at fast
     - high
     - replica-biased CML tails; constant-gm current for the DCO only
     - blocks bench: each CML stage's swing, first divider's highest frequency
     - schematic DC swing of divider 1 / 2: 341 / 360 mV at tt, 320 / 348 at
       slow, 360 / 376 at fast; first divider divides to 6.5 / 5.0 / 8.0 GHz
       (4.6 needed). At speed the first stage swings 186 mV at 4.6 GHz, slow
   * - R8
     - the duty sensor's decision was read on the edge that makes it
     - high
     - SR latch and falling-edge retime flop in ``dccsense``
     - ``benches/dcc.sp`` checks the decision's sign in both chop states
     - schematic, tt: decision (chop 0, chop 1) = (1, 0) at trim +4 and
       (0, 1) at trim -4
   * - R9
     - a chopped comparator stepping up and down keeps its whole offset
     - high
     - flip code in each chop state, trim at their mean
     - dcc bench with five mismatch samples prints both flip codes and the
       residual duty
     - sign-off run of a3d061b: both flip codes found in 12 of 15 samples, 0
       to 11 codes apart; in sample 3 of every corner the chop-1 search ran
       out at its 16-code reach (``dcc_chop1_reach``); the residual is set by
       the sensor's reading (R17), not by the comparator's offset
   * - R10
     - the power row missed the logic, which draws no current in d_cosim
     - medium
     - the loop bench adds OpenSTA's power of the synthesised logic with the
       run's own activity
     - loop bench: ``power_analog_mw``, ``power_logic_mw``, ``power_mw``
     - sign-off run of 786fd6f, tt, schematic (bank extracted): 12.691 + 5.7349 = 18.425 mW
       (row 50), the logic being the whole roatix_ctrl in the loop (gate
       level in d_cosim, its own activity over the hold window)
   * - R11
     - bench times did not close, and the CI aim contradicted the
       specification
     - medium
     - DCC poles near 30 MHz; the loop starts 4 LSB and 50 ps off; overlap from
       bit weights and carry steps; each bench's time measured
     - each bench prints its ms per step; CI prints ``ci_seconds``
     - clean-clone CI of 786fd6f with the transistor loop and roatix_ctrl at
       three corners: 4608 s; the loop deck 124155 / 132206 / 120223
       steps at 33.316 / 31.126 / 34.037 ms a step, above the 90,000 planned
       (``loop_steps``, out of reach from this start by the analysis there)
   * - R12
     - the prop step is smaller than one fine LSB, so some targets are held by
       no fixed code and the integral's toggling sets the spur (-38 dBc at
       fast for a target inside the gap)
     - high
     - half and quarter varactor units driven by the integral's top two
       fractional bits, so the integral's smallest step is at most a third of
       prop
     - blocks bench: quarter step against prop at every corner; model sweep of
       the target over one LSB in 40 steps; loop bench: longest run of equal
       decisions in the hold
     - sign-off run of 786fd6f: prop over the quarter unit 3.800 / 3.556 / 3.834 at tt /
       slow / fast (at least 3). Loop bench with the sequencer, which loads
       the integral's calm-window mean at the gear shift: longest run of
       equal decisions in the hold 6 / 7 / 9, hold 1.941 / 2.310 / 2.742 ps p-p, DCO TIE in
       the hold 1.865 / 2.211 / 2.826 ps p-p. Model sweep: DJ and spur under R2
   * - R13
     - acquisition cannot remove the up to 4 ns that the search leaves
     - high
     - realign fb to ref (divider reset released from a ref edge) before each
       acquisition; the counter counts f/16
     - logic bench at the slow set: start phase over a period, codes 8 to 56
     - tspcdiv8 retimes its reset release by two flops, so fb first rises
       one 1 GHz edge sooner than with three (``t_first_periods`` 7.43 /
       7.72 / 7.25 against 8.43 / 8.72 / 8.25 at 1.15 GHz, tspcdiv8 deck
       runs outside CI, tt / slow / fast). After a realign fb then comes 293.6 to
       1284.1 ps after the reference at the slow set (-204.4 to 499.7 at tt,
       -740.2 to 45.1 at fast). Logic bench (sign-off run of 786fd6f, 206
       cases, failures 0, 0 listed misses): worst cold lock of the slow
       sweep 36.246 us, no walk where the band reaches
   * - R14
     - a reference that no band reaches hangs the sequencer
     - high
     - direction and reachability from the counter, which keeps running; a
       watchdog raises FAIL
     - logic bench: targets 20, 60, 300 MHz beyond each end, 5 to 15 MHz past
       a rail
     - logic bench (sign-off run of 786fd6f, 206 cases, failures 0): every unreachable target ends in FAIL with
       its cause within the search plus two windows; every walk past a rail
       goes the right way
   * - R15
     - the centring walk cannot centre at slow, and its reversal gives FAIL
     - high
     - centre only when min(c, 64 - c) grows; not counted toward the walk-back
       limit
     - logic bench at the slow set: settled codes 8, 12, 15, 49, 56
     - logic bench (sign-off run of 786fd6f, 206 cases, failures 0): no FAIL and no walk that lowers the
       headroom, after zero and after one walk
   * - R16
     - the dcc bench does not fit in CI
     - medium
     - one decision a trial; binary search in one chop state, +-16 codes in
       the other; the bench split at the decision (R18)
     - the dcc bench's ``ms_per_step`` and ``sample_seconds``, CI's whole time
     - dcc bench (``signoff sim signoff/roatix.toml dcc``, five samples a corner, on this landing's tree): 2.12 to 2.31 ms a step,
       206 to 224 s a sample, eight at once; CI time in the closing note of
       the landing
   * - R17
     - the sensor nulls the mean of sp - sn, about 2 % of duty from the 50 %
       crossing at 42 and 58 % in (mean zero near trim +10 where the crossing
       duty is 48.0 %)
     - high
     - tried: a chop swap at the serializer input and a limiter of three CML
       stages (the third fully steered) ahead of the filter; it read 1.1 to
       2.7 % off and, in the whole loop at slow, left the model comparison
       unable to tell a model with twice the latency (18.67 %, clean-clone CI
       run of bcc099b), so the sensor of 1d5c354 stays
     - dcc bench at every corner without mismatch: the code of the 50 %
       crossing, each chop state's flip, their difference in duty
       (``sense_err_*_pct``)
     - not met (benches/dcc.py at each corner without mismatch, by hand, on
       this landing's circuits): tt, 50 % crossing at codes 21.32 / 0.41 /
       -21.07 (42 / 50 / 58 % in), flips 11.03 and 9.82 / 0.86 and -0.42 /
       -9.47 and -10.69 (chop 0 and 1), reading -1.92 / -0.03 / +1.93 %; slow,
       19.57 / 0.44 / -19.25, reading -2.02 / -0.01 / +2.03 %; fast, 20.44 /
       0.35 / -20.22, reading -1.88 / -0.03 / +1.89 %. With the limiter: -1.47
       / -0.33 / +1.02 % at tt, -2.66 / -0.68 / +1.31 at slow. Answered by
       R26's limited clock: within 0.04 % at every corner
   * - R18
     - a joint search of the trim loop against the transistor chain costs
       about as much as all of CI
     - medium
     - the dcc bench measures the chain and the sensor's threshold in one
       ngspice run a sample and runs dcc_trim in Icarus against the decisions
       they give; the wait after a change follows the step's size
       (``rtl/dcc_trim.sv``); one joint run in d_cosim checks the split
     - dcc bench; ``make dcc_joint`` (tt, 42 % in, outside CI)
     - ``signoff sim signoff/roatix.toml dcc_joint --corner tt`` on this landing's circuits: the joint search ends at +10 (flips +10 and +10, 9 trials, 504 ns, 48.0 % left) and the split bench's own search at +10; 483 s at 3.69 ms a step
   * - R19
     - the jitter and spur rows rest on a model whose tracking had not met
       transistors: in the loop bench's last 16 cycles the transistor limit
       cycle read 0.702 / 0.372 / 0.500 ps p-p at tt / slow / fast against the
       model's 0.445 / 0.319 / 0.578 (sign-off run of 786fd6f), a window that
       still holds the gear shift's recovery
     - high
     - a warm start in the logic (CTRL.preset_warm, PRESET[14:13]: TRACK from
       the realign with the code and its quarters loaded); the track bench
       (``benches/track.py``, ``make track``) starts the transistor loop that
       way in lock at the register values after reset and reads 64 cycles
       after 40 of settling; the model's prop step was multiplied by the ratio
       of the per-cycle phase steps where the model read low, a fit that R24
       removed (the model takes no figure from runs outside CI)
     - ``make track`` at 80 steps a DCO cycle (circuits and logic of e2a2353,
       schematic, bank extracted; analysis rerun with the committed
       ``benches/track.py``), beside the model at the same target; the edges
       against a run at 160 steps; at tt at the loop bench's 32 steps until
       lockdet's flag; the blocks bench rerun with the fit
     - last 64 cycles, transistors against model, tt / slow / fast: mean phase
       step 0.184 / 0.165 / 0.242 against 0.175 / 0.150 / 0.220 ps (ratio
       1.050 / 1.097 / 1.100, the fit); limit cycle 0.457 / 0.594 / 0.618
       against 0.199 / 0.478 / 0.589 ps p-p (at tt both hold period 2, the
       transistors from cycle 44 with 0.28 ps p-p from there: the window's
       first four cycles still settle); DCO TIE 0.605 / 0.755 / 0.788 against 0.322 / 0.618 /
       0.691 ps p-p; spur from the DCO's edges (16 a cycle) -56.74 / -58.96 /
       -57.92 dBc against the model's -56.35 / -56.54 / -58.42 at the same
       target. Edges at 80 against 160 steps, tt: divider 0.094 ps, reference
       buffer 0.077 ps (rule 0.1). Blocks bench with the fit (``signoff sim``
       at each corner on this landing's tree, model): dj_pp_ps 0.5772 / 0.7568
       / 0.7198 ps, ref_spur_dbc -53.82 / -52.20 / -51.94 dBc, cold lock
       29.286 / 30.254 / 29.870 us (without it, CI run of ddc8a3c: 0.8012 /
       0.7203 / 0.6539 ps, -54.26 / -52.14 / -52.85 dBc). At tt at the loop
       bench's 32 steps until lockdet's flag: the flag rises at loop edge 513
       (4104 ns after TRACK; the first window, with decision runs of at most 12
       and the code within two quarters, was not judged good, the cause not
       found yet); over the 64 cycles before it limit cycle 0.796 against the
       model's 0.127 ps p-p, DCO TIE 1.045 against 0.221, spur -59.31 against
       -59.02 dBc; over the 256 before it the spur reads -60.33 dBc at 16.6 MHz
       (that run's model took the ideal-source offset: it started before the
       change). ``make track`` on 0bf209c (the model on
       the toggled prop step, no fit), from that commit's CI loop runs, tt /
       slow / fast: phase step 0.205 / 0.130 / 0.311 against 0.195 / 0.124 /
       0.283 ps; limit cycle 0.582 / 0.436 / 0.822 against 0.474 / 0.540 /
       0.284 ps p-p; DCO TIE 0.760 / 0.656 / 0.915 against 0.591 / 0.710 /
       0.402; spur -58.36 / -58.24 / -58.55 against -55.07 / -57.83 / -53.80
       dBc; lock points 1.65 / 2.39 / 1.03 ps apart; edges at 80 against 160
       steps 0.098 / 0.081 / 0.158 ps (fast over the 0.1 ps rule). The run at
       tt until lockdet's flag was not repeated
   * - R20
     - the model agreed with the transistor loop from the bench's start only,
       and put the lock point 12 ps early at tt: its detector offset came from
       ideal fb and fbb
     - high
     - the detector's balance with fb and fbb from tspcdiv8 itself
       (``benches/bbpd_div.sp``, ``bbpd_char.balance_divider_corner``) is the
       model's offset in the blocks and loop benches (fbb leads fb by 29 / 44
       / 21 ps and crosses it at 0.37 / 0.35 / 0.38 V); ``make loop_start``
       runs the loop bench from any start
     - loop bench prints ``lock_point_ps`` and ``model_lock_point_ps``;
       ``make loop_start`` at tt from the other side of lock (``PRESET_OFF=-2
       E0_PS=-53``) and with frequency and phase opposed (``PRESET_OFF=-2
       E0_PS=77``), circuits and logic of e2a2353, schematic
     - balance with the divider's fb 47.42 / 71.16 / 34.03 ps against the
       loop's lock points 45.86 / 68.95 / 33.01 (ideal sources: 33.85 / 47.53
       / 25.32); in the track runs the model's lock point lies 1.64 / 2.35 /
       0.97 ps from the transistors'. Other side (e0 -68.00 ps from lock, DCO
       3.7 LSB fast): settle 520 ns, hold 1.229 ps, model_error_pct 13.65 %
       (wrong models 44.66 to 64.02 %). Opposed (e0 +66.03 ps, DCO 3.5 LSB
       fast): settle 536 ns, hold 2.634 ps, model 27.50 %, and the model with
       twice the latency reads 16.20 %, so no model_error_pct is given; at 64
       steps a DCO cycle 22.33 % (latency x2 18.63 %). Not met: pending
       (``model_opposed_start``)
   * - R21
     - the complementary DCO core has no headroom where both thresholds are
       high: at ss, 1.14 V, -40 C (passives wcs) Vth_n + \|Vth_p\| is 1.04 V,
       the tail sits at 16.5 mV and carries 0.41 mA, and the tank decays from
       band 17 up; its start-up margin is under 2 at band 63 at tt and slow
     - high
     - an NMOS-only core: the pair (2 x 180 um) at ground, its current from a
       PMOS source at the coil's centre tap (the pi model gains the tap), the
       current from two CML unit tails on vbn in the bias block (the
       constant-gm current fell to 0.63 of tt cold); the fine varactors turned
       round at l=0.14u for the 0.5 V tank common mode; the DCO bench calls a
       decay of over 2 % across its window no oscillation
     - ``edge`` bench at the slow and fast process and passives, 1.14 V, -40,
       27 and 125 C (rows ``edge_dco_start_margin``, ``edge_dco_amplitude``);
       blocks bench ``dco_start_margin`` at every corner; ``make crossings``
     - by hand on this tree (schematic, bank extracted): blocks bench margin
       3.1423 / 2.3172 / 4.0795 at tt / slow / fast; the edge bench's margin
       deck 2.913 / 2.699 / 2.317 at slow -40 / 27 / 125 C and 3.780 / 3.521 /
       3.047 at fast; settled amplitude at band 63 0.828 / 0.806 / 0.772 V at
       slow; crossing run C3 (``doc/crossings.md``): margin 2.2761 to 3.6351,
       settled amplitude 0.7013 to 0.9696 V over the six crossings' edge points,
       the DCO oscillating at every band at slow_cold. Clean-clone sign-off
       run of 7eaa358: ``dco_start_margin`` 3.1423 / 2.3172 / 4.0795,
       ``edge_dco_start_margin`` 2.9128 / 2.6993 / 2.3172 at slow -40 / 27 /
       125 C and 3.7797 / 3.5215 / 3.0473 at fast, ``edge_dco_amplitude``
       0.7716 to 0.9386 V, ``edge_divider_chain`` 0 at all six: met
   * - R22
     - hot with bcs resistors the replica pushes more current through the
       second divider's widths, its hold pair's gm*R falls to 1.59 (1.37 with
       gds) at fast_hot, and the divider free-runs near 1.34 GHz
     - high
     - second stage: hold pair of four units (hf=4), clock pair twice as wide
       (cf=2) on a 0.75 * vdd clock common mode (new parameter ``ckcm``), so
       0.80 to 0.89 of the tail reaches the hold pair at a 70 mV clock. First
       stage: 150 fF coupling (cc=10u, 0.75 of the tank swing at the gates)
       and hf=1.4, so it divides 3.45 to 4.6 GHz from 0.6 V differential peak
       at every point
     - ``benches/cmldiv2.sp`` prints ``hold_gmr2``, ``hold_gmr2_gds`` and
       ``div2_min_mvpp`` (blocks bench); the edge bench's divider chain row;
       the crossing run
     - cmldiv2 deck at each point by hand (schematic): hold gm*R 2.24 / 2.03 /
       2.39 at tt / slow / fast, 1.86 to 1.92 at the four hot bcs points
       (1.48 to 1.83 with gds); second stage divides from 31 to 51 mV p-p a
       side at its gates (181 mV at fast_hot before); both stages divide 3.45,
       4.0 and 4.6 GHz from 0.6 V at the eleven points run; stage-1 input
       37.9 fF at tt (30.1 before). gm*R and the first stage's top frequency
       from 0.6 V at slow stand in ``signoff/pending`` (``div2_hold_gain``,
       ``div1_fmax_06``)
   * - R23
     - cml2cmos's self-biased inverter runs near threshold at ss, 1.14 V,
       -40 C (1.5 uA, gain 0.72 at 1 GHz on the chain's 237 mV input), so fb
       never comes; its square-wave bench hid it
     - high
     - a CML gain stage first (16 um NMOS pair, 8.8 kohm rppd loads, an rppd
       and diode bias that tracks the NMOS threshold), a small limiter, then
       both limiter outputs through their own self-biased inverters averaged
       on one node; the bench drives it from a 200 mV p-p a side sine through
       720 ohm
     - ``benches/cml2cmos.sp`` prints ``gain1`` (1.15 GHz), ``gain1_lo`` (1.0
       GHz), ``duty_pct``, ``duty_hi_pct``; the edge bench's divider chain row
     - cml2cmos deck at the twelve points by hand (schematic): first-stage
       gain 2.42 to 3.28 at 1.15 GHz (slow lowest), duty 47.75 to 50.44 %,
       0.40 mW at tt (0.13 before); the divider chain divides by 32 at tt,
       slow, fast and slow_cold
   * - R24
     - model parameters that no CI run makes: a prop-step fit from track runs
       outside CI (model/prop_fit.txt), the old filter's logic delays in
       model/rnm.py, parameter sets of the logic bench from an old sign-off
     - high
     - the fit and its writer are gone; the blocks bench runs prop at the lock
       point held and toggled by the detector once a reference cycle
       (``benches/dco_prop.sp``, ``benches/prop_dyn.py``: the DCO's mean
       frequency between prop's switches, its second difference), the toggled
       step is the model's, and the loop bench's model takes the same run at
       its own step; the logic delays come from roatix_ctrl's timing
       (``CTRL_TIMING``); the detector-with-divider run is clocked with the
       corner's own cml2cmos edges (``divchain.sp`` prints them); the
       resolve-time law's window is fitted to the detector's small-offset
       points and its error printed; ``tests/cases/params_*.txt`` regenerated
       by ``model/cases.py``
     - blocks bench at every corner (``dco_prop_lock_mhz``,
       ``dco_prop_dyn_mhz``, ``bbpd_law_*``); loop bench; logic bench on the
       regenerated sets
     - ``signoff sim signoff/roatix.toml blocks --corner C`` by hand on this
       tree (schematic, bank extracted): prop held at the lock point 0.3120 /
       0.2480 / 0.4000 MHz at tt / slow / fast (band 0: 0.3837 / 0.2694 /
       0.5379), toggled 0.3039 / 0.2371 / 0.3831 MHz (0.974 / 0.956 / 0.958 of
       held; scatter of the four second differences 0.015 / 0.006 / 0.015
       MHz), resolve delay 223 / 311 / 163 ps; law window 3.87 / 4.85 / 3.44 ps,
       its error 50.2 / 53.7 / 37.4 ps (191 / 216 / 132 with the 100 ps span);
       cml2cmos edges 40.1 / 31.8, 56.5 / 46.5, 28.8 / 24.0 ps (10-90 %, rise /
       fall), balance with the divider 47.48 / 71.14 / 34.04 ps; model rows
       dj_pp_ps 0.8521 / 0.6796 / 0.8540 ps, ref_spur_dbc -51.46 / -53.59 /
       -51.79 dBc, cold lock 29.158 / 30.054 / 29.166 us, rj 0.1053 ps at tt
       (sign-off run of 5942150 with the fit: 0.9385 ps DJ at most, spur
       -50.21 dBc at most). Logic bench on the regenerated sets: 209 cases, no
       failure. Not run yet: ``make track`` against this model
   * - R25
     - the model comparison barely told a wrong model (latency x2 21.77 /
       22.06 % at tt / slow against the 20 % bar) and only from the bench's
       one start; from the opposed start at tt the nominal model read 27.50 %
       and latency x2 16.20 %
     - high
     - the comparison stays on the acquisition from the bench's start (R27),
       with the model run on roatix_ctrl itself (its calm rule and the mean
       load at the gear shift), and the bench prints how far each wrong model
       clears the bar (``model_wrong_least_pct``, ``model_wrong_over_nominal``,
       ``model_wrong_short``: over 25 % and 1.5 times the nominal); the other
       starts run outside CI (``make loop_start``, R28)
     - loop bench at every corner; ``make loop_start`` from the opposed and
       mirrored starts
     - clean-clone sign-off run of 0bf209c (schematic, bank extracted):
       nominal 11.12 / 15.07 / 23.70 % at tt / slow / fast, latency x2 42.52 /
       32.57 / 41.61 %, prop x2 79.04 / 75.69 / 95.83 %, prop x0.5 79.83 /
       75.56 / 77.16 %; each wrong model 32.57 % at least and 1.756 times the
       nominal at least (``model_wrong_short`` 0 at every corner): the margin is
       met. Before, the run of 5942150: nominal 10.46 / 15.12 / 23.20 %, latency
       x2 42.63 / 32.58 / 42.90 %. The nominal figure at fast misses 20 %
       (``model_agreement``), and the opposed start was not run again on this
       tree: ``model_opposed_start`` in ``signoff/pending`` (27.50 % on
       e2a2353, 22.33 % at 64 steps a DCO cycle)
   * - R26
     - the serializer's clock is soft, so its mean and its crossing disagree:
       at the 50 % crossing the mean of sp - sn is 22 mV at 42 and 58 % in
       (about 1.9 % of duty), and a sensor that reads the mean trims there
     - high
     - three limiting CML stages (6 units, 600 ohm, 18 um pairs) ahead of
       cmlbuf's driver (``circuits/cmlbuf.sp``), so the serializer sees a
       clock at the same 0.36 V a side whatever the corrector's offset; the
       sensor is unchanged; the chop-1 search reaches 32 codes, since the
       comparator's offset (about 9.4 mV sigma) put one sample's flips 18 to
       22 codes apart
     - dcc bench at every corner without mismatch (``sense_err_*_pct``, the
       sensor's reading against the crossing; ``mean_zero_err_*_pct``, the
       clock's duty where its mean is zero) and with five samples a corner
       (``duty_after_trim``); ``make dcc_joint``; chain runs of the duty path
       at five points by hand; the cmlbuf deck at each corner
     - benches/dcc.py without mismatch, by hand on this landing's circuits
       (schematic): reading +0.032 / -0.036 / +0.001 % at 42 / 50 / 58 % in at
       tt, +0.011 / -0.014 / +0.015 at slow, +0.028 / -0.031 / +0.006 at fast
       (within 0.3 %: ``sensor_reading`` met); the clock's mean-zero duty
       0.009 to 0.040 % from 50; residual 0.09 to 0.20 %. Chain runs (scratch
       deck, no sensor decisions): mean at the 50 % crossing under 0.3 mV at
       tt, slow, fast and ss 1.14 V -40 C, 0.79 mV (0.14 %) at ff 1.14 V
       125 C bcs; one and two stages had left 8.3 and 3.0 mV at tt. cmlbuf
       deck by hand: 675.6 / 569.2 / 745.6 mV p-p at 4 GHz, 5.31 / 4.41 /
       6.43 mW at tt / slow / fast (2.88 mW at tt before). ``signoff sim
       signoff/roatix.toml dcc_joint --corner tt``: joint search ends at +18
       (flips 18 and 18, 9 trials, 504 ns, 49.88 %), the split bench's at +19:
       one code apart. With mismatch, the clean-clone sign-off run of 5942150
       (five samples a corner): duty_after_trim 0.0449 to 0.6507 % (worst slow
       sample 5; 0.446 / 0.651 / 0.461 % at most at tt / slow / fast), so the
       row (1.5) and its stretch (1) are met; no search missed, flip distances
       2 to 22 codes within the reach of 32, calibration 536 to 1208 ns;
       sensor against the crossing -0.456 to +0.271 % with the comparator's
       threshold at -19.2 to +10.5 mV; the walk's DAC steps -1.07 to +1.81 %
   * - R27
     - a tracking phase step cannot carry model_agreement: at the rows'
       tracking gain a model with twice the latency reads only 5 to 6 % from
       the nominal
     - medium
     - model_error_pct stays on acquisition from the loop bench's start; the
       bench prints how far each wrong model clears the row
       (``model_wrong_least_pct``, ``model_wrong_over_nominal``,
       ``model_wrong_short``: over 25 % and 1.5 times the nominal)
     - loop bench at every corner; model runs alone over starts, windows and
       averaging against perturbed responses (``benches/loop_model.py``'s
       model on the loop bench's own parameters, outside CI); the transistor
       loop from two larger starts (``LOOP_PRESET_OFF=11`` and ``12``,
       ``LOOP_E0_PS=72``) at each corner on bd87d69
     - from the bench's start latency x2 reads 21.77 / 22.05 / 31.67 % against
       the nominal 9.04 / 9.94 / 12.17 % (loop bench on bd87d69, schematic):
       short of the margin; with this landing's dividers and cml2cmos see R31. The larger starts raise latency x2 to 30.25 to
       47.46 % but the nominal model to 20.30 / 15.72 / 25.00 % (11 LSB) and
       27.44 / 11.84 / 16.22 % (12 LSB): after the first turn the transistor
       loop overshoots to -29.4 ps against the model's -16.0 at tt. With the
       model on roatix_ctrl itself the margin is met from the bench's start:
       clean-clone sign-off runs of 5942150 (latency x2 42.63 / 32.58 / 42.90 %
       against 10.46 / 15.12 / 23.20) and 0bf209c (42.52 / 32.57 / 41.61 %
       against 11.12 / 15.07 / 23.70; R25); ``model_margin`` has left
       ``signoff/pending``
   * - R28
     - a second transistor loop response in CI (acquisition from both sides)
       would take about 137 minutes of loop alone on the slower machine
     - medium
     - one transistor loop run a corner in CI; other starts run outside CI
       (``make loop_start``)
     - ``signoff/roatix.toml``: one ``loop`` bench
     - the loop took 120,223 to 132,206 steps a corner (loop bench on bd87d69,
       14.1 to 15.7 ms a step on this machine, about 30 minutes); the starts of
       R27 took 143,510 to 161,225 steps
   * - R29
     - an NMOS-only core removes the PMOS pair's ~0.2 pF (fast's lowest
       frequency would rise to about 4.04 GHz) and needs about 5 mA for 0.6 V
       at band 63 at ss, -40 C
     - high
     - the NMOS pair is 180 um, not 60, and carries that capacitance; the
       core's current holds cold (vbn-derived, -12 to +14 % over the range),
       28 x 0.23 mA = 6.3 mA at tt, 7.9 mW with the diode against the 10 mW line
     - blocks bench at every corner (band edges, overlap, fine LSB, prop step,
       prop over quarter, noise budget); ``make crossings``; the loop bench
     - blocks bench by hand: bands 3.62921-4.27507 / 3.52034-4.16896 /
       3.73721-4.38331 GHz, overlap 1.0496 / 0.5786 / 1.7679 band; at l=0.13u
       the crossing run read 0.197 band at ss, 1.14 V, -40 C, hence l=0.14u.
       Loop bench by hand at l=0.13u: model_error_pct 11.67 / 12.96 / 18.18 %,
       latency x2 51.19 / 33.51 / 46.54 %; at l=0.14u (this tree): 14.76 /
       14.60 / 21.79 %, latency x2 44.33 / 37.60 / 48.58 %, settle 696 / 600 /
       496 ns, hold 3.686 / 2.230 / 1.150 ps, power 23.345 mW at tt. Crossing
       run C3: every band, overlap and margin row met at the six crossings
       (overlap 0.3731 at slow_cold). Clean-clone sign-off run of 7eaa358
       (the loop deck at trtol 7, as the DCO bench): bands 3.62921-4.27507 /
       3.52034-4.16896 / 3.73721-4.38331 GHz, overlap 1.0496 / 0.5786 /
       1.7679, prop over quarter 3.500 / 3.100 / 3.563, spur -52.94 / -51.52 /
       -47.66 dBc, DJ 0.9452 / 0.7652 / 1.0292 ps, rj 0.1066 ps, power
       23.304 mW at tt, settle 352 / 560 / 576 ns, hold 1.343 / 1.939 / 0.969
       ps, model_error_pct 19.28 / 14.10 / 22.06 %, latency x2 26.57 / 30.73 /
       39.63 %. Not met: ``model_agreement`` at fast and the comparison's
       ratio at tt (1.378 against 1.5) in ``signoff/pending``
   * - R30
     - a hold gm*R of 2 in the first divider would need five times its hold
       width and triple its tank load
     - medium
     - the gm*R target is the second stage's; the first stage divides 3.45 to
       4.6 GHz from 0.6 V differential peak (R22's row)
     - cmldiv2 deck with ``amp=0.3`` and ``dofmax=1`` at every corner, edge
       point and hot crossing; the edge bench's chain row
     - divides 3.45, 4.0 and 4.6 GHz from 0.6 V at every point run; highest
       frequency 4.6 GHz at slow (4.9 fails on swing), 4.9 to 7.0 GHz
       elsewhere, against 4.85 GHz asked (``div1_fmax_06`` in
       ``signoff/pending``); tank load 37.9 fF a side at tt
   * - R31
     - the next changes of the loop deck (a new core, clock stages in the
       tank's load) could take latency x2 under 20 % while it has 2 points of
       margin
     - medium
     - this landing's divider and cml2cmos changes go through the whole loop
       in CI before the core's; the margin is printed at every corner (R27)
     - loop bench in the clean-clone sign-off run of this landing
     - clean-clone sign-off run of 863cc5f (schematic, bank extracted): the
       nominal model 15.66 / 12.64 / 19.63 % at tt / slow / fast (9.04 / 9.94
       / 12.17 on bd87d69's dividers and cml2cmos), latency x2 38.57 / 28.49 /
       27.61 %, prop x2 and x0.5 59.29 to 77.51 %: the row is met, the margin
       is short at fast (1.406 times the nominal), and the nominal at fast has
       0.37 points left. In ``signoff/pending`` (``model_margin``)
   * - C1
     - the lock flag can rise with hundreds of ps left and the cold-lock row
       accepts it
     - high
     - lock needs a steady code, an fb count of exactly 256 and no run of over
       16 equal decisions in one window; the cold-lock run checks the phase
       after the flag
     - logic bench: tracking entered 500 ps off, a slipping detector, runs of
       17 equal decisions (``long_runs``); blocks bench's cold lock, which
       fails unless the phase stays within 10 ps and the count exact for 256
       cycles after the flag
     - logic bench (sign-off run of 786fd6f, 206 cases, failures 0): no lock in each of the three cases at every
       set; the planted fault without the run-length rule is caught by
       ``long_runs``. Blocks bench cold lock passes its check at every corner
       (29.150 / 30.446 / 29.742 us at tt / slow / fast, model)
   * - C2
     - the trim code is sign-magnitude in the cell and may be read as two's
       complement by the logic: -1 becomes -63 steps
     - high
     - ``dcc_trim[6:0] = {tsgn, t5..t0}``, tsgn = 1 lowers the duty, as
       ``circuits/dcc.sp`` states
     - logic bench with a negative trim; RTL trim search against the
       transistor DCC and sensor
     - ``benches/dcc.sp`` at tt: trim -63 gives 38.2 % duty. Logic bench
       (sign-off run of 786fd6f, 206 cases, failures 0): a negative trim in both chop states against a DCC and
       sensor model, -1 sent as 1000001, flip codes and trim as expected. The
       RTL search against the transistor chain (dcc bench, ``signoff sim signoff/roatix.toml dcc``, five samples a corner, on this landing's tree) ends at
       negative codes at 58 % in, read back as sign-magnitude (-12 as 1001100 at tt sample 1)
       with the duty on the right side; the joint run (R18) ends at +10 at 42 % in
   * - C3
     - drift after lock saturates the integral; fcal walks while lockdet drops
       lock, and re-warming ends in a false FAIL
     - high
     - saturation after lock drops lock, returns to acquisition, walks and
       relocks; the walk count clears at each lock
     - logic bench: drift of two band steps up and back; a search landing at
       the range's edge
     - logic bench (sign-off run of 786fd6f, 206 cases, failures 0): relocks after each walk, never FAIL, at every
       set; a search at the range's edge is centred where that widens the
       headroom
   * - B1
     - the period-2 triangle is half the architecture's K: the mean frequency
       sits between prop off and on
     - low
     - ``doc/loop-design.md`` gives the triangle as (prop step / f0) x T / 2
       peak-to-peak
     - ``tests/test_measure.py`` checks the closed form
     - closed form -50.3 dBc for a 0.6 ps triangle at 62.5 MHz
   * - B2
     - one d_cosim vector over 32 bits hangs the Icarus shim
     - medium
     - one input vector, output ports of at most 32 bits, read in declaration
       order
     - ``benches/dlf_cosim_test.sp``
     - passes on the RTL and on the netlist
   * - B3
     - the RF varactor card makes the whole loop five times slower
     - medium
     - quasi-static varactors of the same capacitance swing
     - the loop deck's equations and time points (``doc/failures.md``)
     - 2705 equations against 7914; 1229 time points against 4518 for 6 ns
   * - B4
     - after a realign fb sat 0.8 to 1.8 ns off the reference, acquisition ran
       the integral to a rail, and a 16-cycle saturation flag walked a band
       that reached (found by the real-number model and the logic bench)
     - high
     - tspcdiv8 retimes its reset release by three flops on its clock, so fb
       first rises one reference period after the release; before lock a rail
       walks only after 512 cycles on it, and the counter's summed windows
       decide direction and reachability
     - logic bench, R13 and R15 cases
     - see R13 and R15
   * - B5
     - the lock detector without its run-length rule passed every case of the
       logic bench, because a run of 17 also restarts the window
     - medium
     - the bench's ``long_runs`` cases end a run of 17 on a window's last
       cycle
     - the sign-off's fault ``lockdet_runlength``
     - sign-off run of 786fd6f: the fault is caught (PASS of the faults check)
   * - B6
     - the logic is larger than planned: 3,930 cells and 633 flops against
       about 1,500 to 2,500 cells, and its clock power about 5 mW (OpenSTA on
       the netlist, typical Liberty) against the 1 mW budget line
     - low
     - none yet; the power row has room (50 mW) and clock gating needs the
       kit's gating cells in the flow
     - loop bench's power with roatix_ctrl in the loop
     - sign-off run of 786fd6f, tt: 5.7349 mW; the power row is met (18.425 mW of 50), the 1 mW
       budget line is not (``logic_power_budget``)
   * - B7
     - the sequencer shifts gears only after 32 calm cycles in acquisition,
       so the transistor loop runs about 125,000 steps a corner, and at slow
       acquisition leaves the integral about 1 LSB off, which tracking works
       off inside the hold window (a run of 15, 6.99 ps)
     - medium
     - the sequencer loads the integral with its mean over the calm window
       at the shift, timed to the phase's zero crossing; a shorter calm rule
       was tried in the model and gives up the hold (runs up to 17)
     - loop bench: ``gear_cycle``, ``loop_steps``, ``hold_run_max``
     - sign-off run of 786fd6f: gear after loop edge 74 / 84 / 70,
       hold 1.941 / 2.310 / 2.742 ps with runs of 6 / 7 / 9 (before: 1.449 / 6.985 /
       0.901 ps, runs 5 / 15 / 3, run of b8d5215); the step count stays
       (``loop_steps``)
   * - B8
     - the drawn bank's wiring (about 220 fF at band 0 and 6.5 fF across every
       switch) took band 0 from 4.389 to 4.095 GHz at tt, under the 4.10 GHz
       of dco_band_high (one DCO run on the first drawn bank)
     - high
     - the units were re-sized on the extracted bank (Cu 5.65 to 5.35 um, Cx
       4.62 to 3.65 um), and every DCO bench simulates the extracted netlist
     - blocks bench with the drawn bank extracted
     - sign-off run of 786fd6f: band 0 tops 4.31507 / 4.22226 / 4.40949 GHz,
       overlap 0.8890 / 0.4121 / 1.6079 band at tt / slow / fast
   * - B9
     - the extracted bank has a device for every switch finger and unit (840),
       which doubles the DCO decks' time a step (44.5 against 21 ms at tt) and
       would take the loop bench past CI's 90 minutes
     - medium
     - ``layout/merge_extracted.py`` merges identical parallel devices with m=
       and sums capacitors between the same nets (80 instances)
     - ``tests/test_merge_extracted.py``; the bank bench on both netlists; the
       loop bench's ms a step
     - bank bench identical to six digits on Magic's and the merged netlist
       (runs outside CI); sign-off run of 786fd6f: the loop at 33.316 / 31.126 / 34.037 ms a step
   * - B10
     - at slow transistors, 1.14 V and -40 C the DCO does not start from
       band 17 up (0.042 V at band 31, 0.005 V at band 63 after 16 ns), and
       the 4.000 GHz lock point lies in those bands
     - high
     - none yet: at rest the complementary pair's stack is starved (tail at
       16 mV in triode, net tank conductance +0.54 mS at band 31 and +1.28 mS
       at band 63), so the fix is in dco_core's headroom or its bias current,
       which moves every DCO and loop figure
     - ``make crossings`` (slow_cold), DCO deck runs and an AC of the tank at
       the operating point by hand
     - run C1 of ``doc/crossings.md``: not mended, in ``signoff/pending``
       (``crossing_slow_cold_dco``). Run C3 (83ef057, the NMOS-only core, R21):
       mended, margin 2.9128 and overlap 0.3731 at slow_cold; the edge bench
       of the clean-clone sign-off run of 7eaa358 at slow, -40 C: margin
       2.9128, settled amplitude 0.8282 V
   * - B11
     - at slow transistors, 1.14 V and -40 C cml2cmos in the divider chain
       stays within 14 mV of ground, so fb never comes
     - high
     - none yet
     - ``make crossings`` (slow_cold), divider chain deck by hand
     - run C1: not mended. Run C2 of ``doc/crossings.md`` (863cc5f): mended
       with R23's cml2cmos, the edge chain divides at ss, 1.14 V, -40 C
   * - B12
     - with resistors at bcs, 125 C and 1.20 V or less the second CML divider
       free-runs at 1.18 to 1.41 GHz with 19 to 100 mV of swing, with ff, tt
       and ss transistors alike
     - high
     - none yet
     - ``make crossings`` (fast_hot, slow_pas_fast), cmldiv2 deck by hand
       over supply, temperature and passives
     - run C1: not mended. Run C2 (863cc5f): mended with R22's second stage,
       both dividers divide at every crossing and the edge chain at fast_hot
   * - B13
     - a planted slip in a circuit must move a block row and a model row
     - medium
     - two circuit faults: the prop half-unit drawn three-fold
       (``prop_unit_triple``, the model's spur, blocks bench; it replaced the
       varactor at 2.6 um, ``prop_unit_wide``, which the model on the toggled
       prop step no longer catches) and the second
       divider at its first-cut sizes (``div2_first_cut``, the edge bench's
       divider chain), which replaced the fine unit's narrow varactors
       (``fine_unit_narrow``, the overlap at slow) since a fault on the
       blocks bench reruns about 7,200 core-seconds and one on the edge bench
       about 2,700
     - sign-off faults check; blocks and edge benches on patched copies by hand
     - patched copies: overlap 0.1191 band at slow (row at least 0.25),
       spur -41.10 dBc at tt (row at most -45); clean-clone sign-off run of
       2fccbd4: both caught, with lockdet_runlength (faults 3 of 3; the
       layout's bank_unit_open in signoff/dco_bank.toml, 1 of 1).
       ``div2_first_cut``: the edge bench at fast, 1.14 V, 125 C on a patched
       copy of 3e80233 gives chain_errors 2 (0 unpatched; the slow point at
       -40 C was not run patched); ``prop_unit_triple``: the blocks bench at
       fast on a patched copy of 3e80233 gives -38.76 dBc (-51.79 unpatched). Clean-clone sign-off run of 0bf209c: faults 3 of 3
       caught in 1367 s: ``prop_unit_triple`` -41.02 / -45.71 / -38.76 dBc at
       tt / slow / fast (toggled prop 0.9180 / 0.7159 / 1.1816 MHz),
       ``div2_first_cut`` chain_errors 2 at fast, 125 C (0 at the other five
       points), ``lockdet_runlength`` logic_bench 3
   * - B14
     - the datasheet gave one target's cold lock and no word on walks after
       temperature drift
     - low
     - the row gives the sweep's worst; Operation names the walk
     - logic bench by hand on 0e6eceb
     - worst cold lock 35.826 us, slow, model
