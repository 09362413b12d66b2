* dco_core: negative-resistance core of the Roatix LC DCO
.subckt dco_core tp tn ibias en vdd vss
* --- Cross-coupled pairs -------------------------------------------------
* More tail current buys little amplitude: ~0.9 V differential peak at ~2.8 mA
* (R_p ~220 ohm with bank, varactors and loads) already swings each tank node
* from ~0.2 to ~1.15 V.
* NMOS pair, 30 fingers of 2 um, sized for headroom, not gm: ~0.5 V of Vgs at
* ~1.4 mA a side leaves the tail ~0.19 V, and its gm (~40 mS a side) is far above
* the ~9 mS that start-up needs. Minimum length, because the fully switched pair
* adds flicker noise only through the waveform's asymmetry. Cost: ~0.1 pF.
XM1 tp tn tail vss sg13_lv_nmos w=60u l=0.13u ng=30
XM2 tn tp tail vss sg13_lv_nmos w=60u l=0.13u ng=30
* PMOS pair, twice the NMOS width (hole mobility): tank common mode ~0.70 V,
* where dco_fine's varactors have their largest on/off difference
XM3 tp tn vdd vdd sg13_lv_pmos w=120u l=0.13u ng=60
XM4 tn tp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=60
* tail capacitor, 1.35 pF (top plate on the tail): 15 ohm at 2 f0, so the tail
* transistor's noise near 2 f0 is shunted and the pair's source sees no 2 f0 swing
XCt tail vss cap_cmim w=30u l=30u
* --- Tail current mirror (x32) -------------------------------------------
* x32 leaves the tail node ~0.19 V while oscillating, where the mirror gives
* ~0.87 of its ratio against the diode's 0.45 V (2.7 to 2.8 mA at tt). At x40
* the tail sat at 0.11 V in triode and headroom set the current. At rest, before
* the oscillation grows, the tail sits at 0.05 V in triode until the swing lifts
* the pair's sources.
* Unit 8 um / 0.5 um: ~4x minimum length for flicker noise and output
* resistance; W/L = 16 gives ~70 mV of overdrive at 100 uA.
XMd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=1      ; diode, one unit: bias pushes ~100 uA in
XMt tail tg vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=32     ; 32 units, 3.2 mA nominal
* Tail-gate capacitor, 0.6 pF beside the gate's ~1.1 pF: with the diode's 1/gm and
* the pass switch (~0.4 kohm each) a pole near 100 MHz that holds the gate against
* the 2 f0 ripple through Cgd. No series resistor: a 10 kohm rppd let the start-up
* kick through Cgd decay with tau ~18 ns, and the frequency drifted ~2 MHz
* over the first 20 ns.
XCg tg vss cap_cmim w=20u l=20u
* --- Enable ---------------------------------------------------------------
XMen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMen_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMpass ibias en tg vss sg13_lv_nmos w=4u l=0.13u           ; ~0.4 kohm on, carries only the gate's charge
* tail gate pulled down with en = 0 (1.7 pF in ~10 ns); ibias still ends in the diode
XMoff tg enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends dco_core
