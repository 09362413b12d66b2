* refbuf: 125 MHz reference input buffer of Roatix
.subckt refbuf refin ref vdd vss
* Input coupling, 1.5 pF: ~16 mV of droop over half a period against the 0.4 V
* half swing, ~3 % lost to stage 1's ~50 fF, and the feedback rppd's noise at a
* falls as 1/sqrt(C). The bottom plate (MINUS) goes on refin, the 50 ohm side,
* so its parasitic stays off the gate node g1.
Xcc g1 refin cap_cmim w=32u l=32u
* self-bias feedback, rppd 8 x 24 um (b=7): 100 kohm, small droop current, bias
* settled within a few microseconds of power-up (R Cc = 150 ns)
Xrf a g1 vss rppd w=0.5u l=24u b=7
* Every stage uses 2 um fingers, P twice N, at 0.13 um: equal trip points near
* vdd/2, so stages 2 and 3 sit at theirs when stage 1 is self-biased (the .noise
* estimate's bias point).
* stage 1, self-biased amplifier: sized for jitter, not speed, because its noise
* over the slope at a falls as it grows against stage 2
XM1n a g1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1p a g1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* stage 2: fan-out 2 into stage 3, 0.75 of stage 1
XM2n b a vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM2p b a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
* Stage 3 drives ~90 fF (bbpd and dccsense clocks, the logic's clock-tree root,
* ~150 um of wire) with edges near 30 ps. Three inverting stages make ref rise
* when refin falls; the reference has no phase of its own, so this costs nothing.
XM3n ref b vss vss sg13_lv_nmos w=12u l=0.13u ng=6
XM3p ref b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
.ends refbuf
