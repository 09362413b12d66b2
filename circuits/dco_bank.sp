* dco_bank: 6-bit binary switched-capacitor coarse bank of the Roatix DCO
.subckt dco_bank tp tn b0 b1 b2 b3 b4 b5 vdd vss
* ---- bit 0: 1 unit (device reasons given here hold for every bit) ----
* Bit k is 2^k copies of the unit (m = 2^k on Cu, Cu, Cx and Msw) with one bias
* resistor pair and one driver of its own. b_k = 1 switches capacitance in (lower
* f), so band 0 is the highest frequency.
* driver stage 1, b -> bb: minimum length, 0.5/1 um; bb only feeds stage 2 and Rb
XI1n0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
* driver stage 2, bb -> g: 1/2 um switches bit 5's gates (32 x 40 um, ~1.5 pF) in
* ~4 ns; band changes are slow, so one driver size serves every bit
XI2n0 g0 bb0 vss vss sg13_lv_nmos w=1u l=0.13u
XI2p0 g0 bb0 vdd vdd sg13_lv_pmos w=2u l=0.13u
* Cu, 5.35 x 5.35 um = 42.9 fF, top plate on a/c and bottom plate on the tank, so
* its substrate parasitic is a fixed tank load. With Cx it sets the drawn step to
* 8.0 fF. Cu and Cx are smaller than in the first cut (5.65 and 4.62 um) to take
* back the drawn wiring's fixed capacitance, so 3.90 to 4.10 GHz holds at every
* corner with the coil unchanged. The step stays under the first cut's 8.6 fF,
* because at slow the cmim step grows ~12 % while the MOS fine range shrinks ~14 %,
* and the slow-corner overlap must stay above 0.25 band.
XCa0 a0 tp cap_cmim w=5.35u l=5.35u m=1
XCb0 c0 tn cap_cmim w=5.35u l=5.35u m=1
* Cx, 3.65 x 3.65 um = 20.0 fF across the switch: the largest capacitance on a and
* c when off, so linear cmim (tracking the bank's corner) sets the off state, not
* the switch junctions and bias resistors, which do not scale with 2^k. Without Cx
* the carry 011111 -> 100000 read +0.16 LSB of DNL. It costs no tuning range (the
* off state is the tank's fixed capacitance). ~14.9 fF off with Cu and the drawn
* wiring puts band 0 near 4.34 GHz at tt; a larger Cx lowers band 0 and shrinks the
* step. Bottom plate on c, here and in every drawn unit (LVS matches a MIM's top
* plate first).
XCx0 a0 c0 cap_cmim w=3.65u l=3.65u m=1
* Msw, 40/0.13 um in 8 fingers of 5 um: ~18 ohm on (Vgs = 1.2 V), unit
* Q ~ 90 at 4 GHz; wider adds off-state junction capacitance for little Q.
XS0 a0 g0 c0 vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
* Rb, rppd 0.5 x 19 um, ~10 kohm: holds a and c at vdd off (switch junctions
* reverse-biased) and at 0 V on. Lower values load the off-state inner nodes
* (loss); longer ones add substrate capacitance on a and c (carry DNL). Bit 5
* settles with tau = 10 kohm x ~2.7 pF ~ 27 ns after a band change.
XRa0 a0 bb0 vss rppd w=0.5u l=19u b=0
XRc0 c0 bb0 vss rppd w=0.5u l=19u b=0
* ---- bit 1: 2 units ----
XI1n1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2n1 g1 bb1 vss vss sg13_lv_nmos w=1u l=0.13u
XI2p1 g1 bb1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCa1 a1 tp cap_cmim w=5.35u l=5.35u m=2
XCb1 c1 tn cap_cmim w=5.35u l=5.35u m=2
XCx1 a1 c1 cap_cmim w=3.65u l=3.65u m=2
XS1 a1 g1 c1 vss sg13_lv_nmos w=40u l=0.13u ng=8 m=2
XRa1 a1 bb1 vss rppd w=0.5u l=19u b=0
XRc1 c1 bb1 vss rppd w=0.5u l=19u b=0
* ---- bit 2: 4 units ----
XI1n2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2n2 g2 bb2 vss vss sg13_lv_nmos w=1u l=0.13u
XI2p2 g2 bb2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCa2 a2 tp cap_cmim w=5.35u l=5.35u m=4
XCb2 c2 tn cap_cmim w=5.35u l=5.35u m=4
XCx2 a2 c2 cap_cmim w=3.65u l=3.65u m=4
XS2 a2 g2 c2 vss sg13_lv_nmos w=40u l=0.13u ng=8 m=4
XRa2 a2 bb2 vss rppd w=0.5u l=19u b=0
XRc2 c2 bb2 vss rppd w=0.5u l=19u b=0
* ---- bit 3: 8 units ----
XI1n3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2n3 g3 bb3 vss vss sg13_lv_nmos w=1u l=0.13u
XI2p3 g3 bb3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCa3 a3 tp cap_cmim w=5.35u l=5.35u m=8
XCb3 c3 tn cap_cmim w=5.35u l=5.35u m=8
XCx3 a3 c3 cap_cmim w=3.65u l=3.65u m=8
XS3 a3 g3 c3 vss sg13_lv_nmos w=40u l=0.13u ng=8 m=8
XRa3 a3 bb3 vss rppd w=0.5u l=19u b=0
XRc3 c3 bb3 vss rppd w=0.5u l=19u b=0
* ---- bit 4: 16 units ----
XI1n4 bb4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p4 bb4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2n4 g4 bb4 vss vss sg13_lv_nmos w=1u l=0.13u
XI2p4 g4 bb4 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCa4 a4 tp cap_cmim w=5.35u l=5.35u m=16
XCb4 c4 tn cap_cmim w=5.35u l=5.35u m=16
XCx4 a4 c4 cap_cmim w=3.65u l=3.65u m=16
XS4 a4 g4 c4 vss sg13_lv_nmos w=40u l=0.13u ng=8 m=16
XRa4 a4 bb4 vss rppd w=0.5u l=19u b=0
XRc4 c4 bb4 vss rppd w=0.5u l=19u b=0
* ---- bit 5: 32 units ----
XI1n5 bb5 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p5 bb5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2n5 g5 bb5 vss vss sg13_lv_nmos w=1u l=0.13u
XI2p5 g5 bb5 vdd vdd sg13_lv_pmos w=2u l=0.13u
XCa5 a5 tp cap_cmim w=5.35u l=5.35u m=32
XCb5 c5 tn cap_cmim w=5.35u l=5.35u m=32
XCx5 a5 c5 cap_cmim w=3.65u l=3.65u m=32
XS5 a5 g5 c5 vss sg13_lv_nmos w=40u l=0.13u ng=8 m=32
XRa5 a5 bb5 vss rppd w=0.5u l=19u b=0
XRc5 c5 bb5 vss rppd w=0.5u l=19u b=0
.ends dco_bank
