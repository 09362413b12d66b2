* refbuf: 125 MHz reference input buffer of Roatix (first-cut schematic)
*
* refin  reference from the pad (50 ohm source, about 0.8 V swing, edges ~100 ps)
* ref    rail-to-rail reference clock, INVERTED with respect to refin (three
*        inverting stages): ref rises when refin falls. The reference has no
*        defined phase of its own, so the inversion costs nothing; ref rising is
*        the bbpd's sampling edge.
*
* Structure: refin is AC-coupled by a cap_cmim into a self-biased inverter (rppd
* from output to input sets its input at its own trip point), then two inverters.
* All three stages keep the same P/N ratio and length, so at the DC operating
* point every stage sits at its trip point (the bias used for the .noise jitter
* estimate in benches/refbuf.sp).
*
* Junction areas and perimeters (as/ad/ps/pd) are left 0: the kit computes them
* from w and ng. Internal nets stay within the cell (no wire loads here); the
* wire on ref belongs to the assembly that routes it.
*
.subckt refbuf refin ref vdd vss
* Input coupling: 32 um x 32 um = 1.5 pF. Bottom plate (MINUS) on refin, the
* low-impedance side, so its plate parasitic loads the 50 ohm source, not the
* high-impedance gate node g1. With the feedback resistor's current (about
* 0.6 V / 100 kohm while stage 1 is saturated) the droop over half a period is
* about 4 mV/ns x 4 ns = 16 mV, small against the 0.4 V half swing; the divider
* loss against stage 1's ~50 fF input is about 3 %. The size also sets the noise
* of the feedback rppd at node a (it falls as 1/sqrt(C)).
Xcc g1 refin cap_cmim w=32u l=32u
* Self-bias feedback: rppd 0.5 um wide, 8 segments of 24 um (b=7): 100 kohm typ.
* High enough that its droop current stays small, low enough to settle the
* bias within a few microseconds at power-up (R x Cc = 150 ns).
Xrf a g1 vss rppd w=0.5u l=24u b=7
* Every stage is built of 2 um fingers (N) and twice the fingers (P) at 0.13 um:
* equal finger width keeps the trip points equal, so stage 2 and 3 sit at
* their trip points when stage 1 is self-biased. P/N = 2 puts it near vdd/2.
* Stage 1, the self-biased amplifier: 8 um / 16 um. Sized for jitter, not
* speed: its own noise at node a over the slope of node a dominates the added
* jitter, and that ratio falls as the stage grows against its load (stage 2).
XM1n a g1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1p a g1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* Stage 2: 6 um / 12 um, fan-out 2 into stage 3 and 0.75 of stage 1.
XM2n b a vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM2p b a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
* Stage 3, output driver: 12 um / 24 um drives ~90 fF (bbpd and dccsense clock
* inputs, the logic's clock-tree root, ~150 um of wire) with 10-90 % edges near
* 30 ps, and keeps its own noise over the slope of ref small.
XM3n ref b vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XM3p ref b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
.ends refbuf
