* dco_core: negative-resistance core of the Roatix LC DCO
.subckt dco_core tp tn ct ibias en vdd vss
* NMOS-only: an NMOS pair at vss, its current from a PMOS source at the coil's
* centre tap. The complementary stack needed Vth_n + |Vth_p| (1.04 V at ss, -40 C)
* of the 1.14 V supply; here the stack is one Vgs and the source's Vdsat.
* --- Cross-coupled pair ----------------------------------------------------
* 90 fingers of 2 um: ~0.66 V of Vgs at ~2.8 mA a side at ss, 1.14 V, -40 C
* leaves the top source ~0.48 V; |G_neg| = gm/2 is 12.8 to 19.2 mS over the
* corners against the 11 mS that a start-up margin of 2 needs at band 63
* (G_tank 5.5 mS at slow). 120 um gave a margin of 2.00 at slow. Its ~0.2 pF
* takes the place of the complementary core's PMOS pair, so the bands stay
* within ~0.5 % of where they were. Minimum length: the switched pair adds
* flicker noise only through the waveform's asymmetry.
XM1 tp tn vss vss sg13_lv_nmos w=180u l=0.13u ng=90
XM2 tn tp vss vss sg13_lv_nmos w=180u l=0.13u ng=90
* --- Top current source ------------------------------------------------------
* x28 of the diode: 6.3 mA at tt from the bias block's 0.23 mA, which comes from the
* replica's vbn and so holds within ~15 % from -40 to 125 C (a constant-gm
* current fell to 0.63 of tt at ss, -40 C). Unit 16 um / 0.3 um: ~0.26 V of
* overdrive at ~120 uA, in saturation with the tap ~0.45 V below vdd.
XMpd ibias ibias vdd vdd sg13_lv_pmos w=16u l=0.3u m=2     ; diode, two units
XMt ct ibias vdd vdd sg13_lv_pmos w=16u l=0.3u m=56        ; 56 units
* tap capacitor, 1.35 pF: 15 ohm at 2 f0, so the source's noise near 2 f0 is
* shunted and the pair's common mode sees no 2 f0 drive
XCt ct vss cap_cmim w=30u l=30u
* gate capacitor to vdd, 0.6 pF beside the gates' ~2 pF: holds the gate against
* the 2 f0 ripple through Cgd
XCg ibias vdd cap_cmim w=20u l=20u
* --- Enable -----------------------------------------------------------------
* en = 0: the gate at vdd (the bias block's sink is off then as well)
XMoff ibias en vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends dco_core
