# Review table

Each finding of the design review of the architecture (R1 to R11), the cases of
the second review of the plan (C1 to C3), and the findings made while building,
with the test or run that answers each and its result. "Schematic" figures are
transistor runs of circuits/ at the named corner; "model" figures are the
behavioural or bang-bang pictures. A part not built yet is named as the part
that will answer, and stands in signoff/pending.

| id | finding | answered by | result |
|---|---|---|---|
| R1 | prop driven half a cycle late makes a period-4 limit cycle and fails the spur row | prop comes from the detector's SR latch (circuits/bbpd.sp), the retime flop feeds only the logic; the loop bench prints `limit_cycle_period` and `tie_pp_ps` in tracking; tests/test_measure.py reads R1's 1.12 ps triangle at 31.25 MHz | loop bench, tt (schematic): not yet measured on this commit (the last whole loop run, an earlier commit, found no period of 1..16 cycles: its hold was still drifting, README); the behavioural loop (model DCO, transistor detector) holds 0.4 to 3.2 ps p-p; tests/test_measure.py: the 1.12 ps triangle at 31.25 MHz reads -44.87 dBc (closed form -44.88) |
| R2 | a model of fb edges alone cannot give the spur or DJ | the real-number model (logic_rnm in signoff/pending) | not built yet |
| R3 | band overlap did not close | blocks bench: overlap of every adjacent pair, carry steps measured, at every corner | blocks bench (schematic): smallest overlap 0.742 band at tt, 0.313 at slow, 1.37 at fast (row: at least 0.25); carry pairs 0.75 to 0.81 at tt; DNL of the carry steps within 0.013 LSB (dco bench runs) |
| R4 | band walk ping-pong; acquisition P too large | rtl/dlf.sv: saturation judged on the integral alone, held 16 cycles, kp at most 4 (tb/dlf_tb.sv); the walk itself is fcal's (pending) | dlf part: tb/dlf_tb.sv passes (80483 checks); walk cases not built yet |
| R5 | the counter check sampled the Gray count on the edge it counts | lockdet and fcal (pending) | not built yet |
| R6 | the fb clock domain was timed at 8 ns | the flow's SDC (pending) | not built yet |
| R7 | constant-gm current does not keep CML swing | bias.sp replica loop; blocks bench prints each CML stage's swing and the first divider's highest frequency | blocks bench (schematic): DC swing of the first and second divider 341 / 360 mV at tt, 320 / 348 at slow, 360 / 376 at fast (0.3 vdd: 360, 342, 378); replica 362 / 347 / 379 mV; first divider divides to 6.5 / 5.0 / 8.0 GHz (4.6 needed); at speed the first stage swings 280 mV at 4 GHz tt and 186 mV at 4.6 GHz slow: the replica holds I x R, not the swing at speed |
| R8 | the duty sensor's decision read on the edge that makes it | dccsense.sp: SR latch and falling-edge retime flop; benches/dcc.sp checks the decision's sign in both chop states | tt schematic: dec (chop 0, chop 1) = (1, 0) at trim +4 and (0, 1) at trim -4 (benches/dcc.sp) |
| R9 | a chopped comparator stepping keeps its offset | dcc_trim (pending) and the dcc bench with five mismatch samples (pending) | not built yet |
| R10 | the power row missed the logic | loop bench: power_analog_mw + power_logic_mw (OpenSTA on the synthesised filter with the loop run's own decisions) | loop bench, tt (schematic): not yet measured on this commit (the last whole loop run, an earlier commit, found no period of 1..16 cycles: its hold was still drifting, README); the behavioural loop (model DCO, transistor detector) holds 0.4 to 3.2 ps p-p; tests/test_measure.py: the 1.12 ps triangle at 31.25 MHz reads -44.87 dBc (closed form -44.88)0 |
| R11 | bench times did not close | each bench records its ms per step; signoff/roatix.toml sets `minutes` from the runs below | loop bench, tt (schematic): not yet measured on this commit (the last whole loop run, an earlier commit, found no period of 1..16 cycles: its hold was still drifting, README); the behavioural loop (model DCO, transistor detector) holds 0.4 to 3.2 ps p-p; tests/test_measure.py: the 1.12 ps triangle at 31.25 MHz reads -44.87 dBc (closed form -44.88)1 |
| C1 | lock flag can rise far from lock; the cold-lock row stops at the flag | lockdet (pending): lock also needs a correct counter window and no run of more than 16 equal decisions in the 256 cycles; the cold_lock bench must check phase and frequency after the flag | not built yet; rule kept in signoff/pending (case_c1_false_lock) |
| C2 | trim code read as sign-magnitude by the DCC and two's complement by the logic | circuits/dcc.sp states the encoding: sign-magnitude, t5..t0 magnitude, tsgn = 1 lowers the output duty; dccsense.sp states dec's sign in each chop state; one run of the RTL trim search against the transistor DCC and sensor (pending) | encoding stated on the circuit side; the logic and the joint run are not built yet (case_c2_trim_encoding) |
| C3 | saturation after lock: conflicting responses, false FAIL on re-warming | seq, fcal, lockdet (pending): on saturation after lock, drop lock, return to acquisition, walk and relock; clear the walk count at each lock; prefer the band whose code is nearest mid-range | not built yet (case_c3_drift_walk); the loop and ten benches already pick the band nearest mid-range |
| B1 | the period-2 triangle is half of the architecture's K | doc/loop-design.md: the mean frequency sits between prop off and on, so the triangle is (prop step / f0) x T / 2 peak-to-peak and its sideband 6 dB lower than the architecture's figure; tests/test_measure.py checks the closed form | closed form -50.3 dBc for 0.6 ps at 62.5 MHz (the architecture's -50 is for a 0.6 ps triangle; the designed prop step gives about 0.3 ps) |
| B2 | one d_cosim vector over 32 bits hangs the Icarus shim | benches/dlf_cosim.sp: one 25-bit input and three output ports of at most 32 bits, read in declaration order | benches/dlf_cosim_test.sp passes on RTL and netlist |
| B3 | the RF varactor card makes the loop five times slower | circuits/dco_fine.sp: quasi-static varactors of the same capacitance swing | doc/failures.md |
