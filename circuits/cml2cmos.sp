* cml2cmos: Roatix CML (1 GHz, from the second cmldiv2) to rail-to-rail CMOS

.subckt cml2cmos ip in o vdd vss

* tail and gate bias
* One branch gives both: nb for the NMOS tails, and vg = nb + 0.37 * (vdd - nb)
* for the input gates, which follows the NMOS threshold. The pair's common
* source then sits 0.15 to 0.23 V up at every corner, enough for the tail at ss
* -40 C and low enough to leave the loads their swing at ff 125 C, where a fixed
* gate bias (or the divider's own common mode near vdd) put the pair in triode.
XRR1 vdd vg vss rppd w=0.5u l=44u b=0             ; ~23 kohm: I_ref ~22 uA at tt (18 to 27 over corners)
XRR2 vg nb vss rppd w=0.5u l=26u b=0              ; ~14 kohm: sets vg - nb
XMR nb nb vss vss sg13_lv_nmos w=4u l=0.5u        ; reference diode, one tail unit
XCG vg vss cap_cmim w=10u l=10u                   ; 150 fF: holds vg against the gates' kickback

* input coupling
* The bottom plates face the divider, so their parasitic loads its 720 ohm
* output and not the gates.
XCIA ga ip cap_cmim w=13u l=13u                   ; 253 fF: ~0.85 of the input past the gates' ~45 fF
XCIB gb in cap_cmim w=13u l=13u
XRIA ga vg vss rppd w=0.5u l=80u b=0              ; ~42 kohm: high-pass near 13 MHz
XRIB gb vg vss rppd w=0.5u l=80u b=0

* stage 1
XR1A vdd s1n vss rppd w=0.5u l=17u b=0            ; ~8.8 kohm: 0.5 V drop a side at balance, tt
XR1B vdd s1p vss rppd w=0.5u l=17u b=0
XM1A s1n ga t1 vss sg13_lv_nmos w=2u l=0.13u m=8  ; 16 um: gm/Id ~17 at tt; wider loads the coupling
XM1B s1p gb t1 vss sg13_lv_nmos w=2u l=0.13u m=8
XMT1 t1 nb vss vss sg13_lv_nmos w=4u l=0.5u m=6   ; ~120 uA at tt (82 cold slow, 146 fast)

* stage 2: limiter
XR2A vdd s2n vss rppd w=0.5u l=12u b=0            ; ~6.3 kohm: ~0.45 V a side into the inverters
XR2B vdd s2p vss rppd w=0.5u l=12u b=0
XM2A s2n s1p t2 vss sg13_lv_nmos w=2u l=0.13u m=2 ; small: light load on stage 1, switched by its 0.3 V
XM2B s2p s1n t2 vss sg13_lv_nmos w=2u l=0.13u m=2
XMT2 t2 nb vss vss sg13_lv_nmos w=4u l=0.5u m=4   ; ~75 uA at tt

* AC coupling and self-bias
* Each chain's rppd from output to input holds the inverter at its own trip
* point, whatever the corner.
XCA s2n a cap_cmim w=7u l=7u                      ; 73.5 fF: ~0.8 of stage 2's swing at the gates
XCB s2p b cap_cmim w=7u l=7u
XRA xa a vss rppd w=0.5u l=90u b=0                ; ~47 kohm self-bias
XRB xb b vss rppd w=0.5u l=90u b=0
XPA1 xa a vdd vdd sg13_lv_pmos w=2u l=0.13u       ; at the trip point, ~22 uA at tt
XNA1 xa a vss vss sg13_lv_nmos w=1u l=0.13u
XPB1 xb b vdd vdd sg13_lv_pmos w=2u l=0.13u
XNB1 xb b vss vss sg13_lv_nmos w=1u l=0.13u
XPB2 yb xb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNB2 yb xb vss vss sg13_lv_nmos w=1u l=0.13u

* blend of the two chains
* Stage 2's common mode ripples at 2 GHz, so s2p and s2n each cross their own
* mean early on one edge and late on the other, and in opposite senses (about 4 % of
* duty at ss -40 C from s2n alone). xa and yb carry the same phase from opposite
* sides; two equal inverters on m average them to the differential crossing.
XPMA m xa vdd vdd sg13_lv_pmos w=2u l=0.13u
XNMA m xa vss vss sg13_lv_nmos w=1u l=0.13u
XPMB m yb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNMB m yb vss vss sg13_lv_nmos w=1u l=0.13u

* output: o has ip's polarity
XPO o m vdd vdd sg13_lv_pmos w=4u l=0.13u         ; drives tspcdiv8's clock gates and wire
XNO o m vss vss sg13_lv_nmos w=2u l=0.13u
.ends cml2cmos
