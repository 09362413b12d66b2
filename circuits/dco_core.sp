* dco_core: negative-resistance core of the Roatix LC DCO (first-cut schematic)
*
* tp, tn  tank nodes (coil, dco_bank, dco_fine and the tank loads hang on them)
* ibias   the bias block pushes ~100 uA INTO this pin; it flows into a
*         diode-connected NMOS held here, whose gate voltage is mirrored x32
*         into the tail: 3.2 mA nominal (see "Tail current" below).
* en      1 = run. 0 = the mirror is cut (pass switch opens, tail gate pulled
*         to vss), the core draws no tail current; ibias still flows in the
*         diode.
*
* Structure: complementary cross-coupled pair (NMOS pair over an NMOS tail,
* PMOS pair to vdd). The same tail current flows through both pairs and the
* tank, so for the same current the differential swing is twice that of a
* single pair; the PMOS pair sets the tank common mode near vdd/2.
* Amplitude: V_diff,pk ~ (4/pi) I_tail R_p, with R_p the tank's parallel
* resistance (254 ohm from the coil alone, ~220 ohm with bank, varactors and
* loads) -> ~0.9 V peak at ~2.8 mA; each tank node then swings ~0.2 to ~1.15 V,
* close to the rails, so more current buys little amplitude.
* Tail current: the stack PMOS Vsg + NMOS Vgs + tail Vds must fit in 1.2 V
* (Vt ~0.5 V for both lv devices). With a x40 mirror (4 mA) the tail node sat
* at 0.11 V at tt, the tail in triode and the current set by headroom (3.5 mA,
* not the mirror). x32 (3.2 mA nominal) leaves the tail node at ~0.19 V while
* oscillating; against the diode's 0.45 V of Vds the mirror then gives ~0.87
* of its ratio: 2.7 to 2.8 mA at tt. (At rest, before the oscillation grows,
* the tail sits at 0.05 V in triode; the swing lifts the pair's sources.)
* Measured (benches/dco.sp with placeholder loads, schematic):
*   tt   2.68 to 2.82 mA, 3.2 to 3.4 mW, 1.02 (band 0) to 0.84 V (band 63)
*        differential peak, tank common mode 0.68 to 0.71 V
*   slow 2.22 to 2.38 mA, 0.91 to 0.61 V peak, common mode 0.64 V
*   fast 2.89 to 3.00 mA, 1.06 to 0.91 V peak, common mode 0.75 to 0.78 V
* (the 0.1 mA reference is in the bias block's budget).
*
* Junction areas and perimeters (as/ad/ps/pd) are left 0: the kit computes
* them from w and ng. All nets here stay inside the cell (no wire loads); the
* tank wiring belongs to the assembly.
*
.subckt dco_core tp tn ibias en vdd vss
* --- Cross-coupled pairs -------------------------------------------------
* NMOS pair: 60 um / 0.13 um, 30 fingers of 2 um. Sized for headroom, not gm:
* at ~1.4 mA a side it needs only ~0.5 V of Vgs (~25 uA/um), which leaves the
* tail ~0.19 V. Its gm (~40 mS a side) is far above the ~9 mS (2/R_p) that
* start-up needs. Minimum length: the pair switches fully, its flicker noise
* enters only through the waveform's asymmetry. Cost: ~0.1 pF on the tank.
XM1 tp tn tail vss sg13_lv_nmos w=60u l=0.13u ng=30
XM2 tn tp tail vss sg13_lv_nmos w=60u l=0.13u ng=30
* PMOS pair: 120 um / 0.13 um, 60 fingers of 2 um; twice the NMOS width
* (hole mobility), which puts the tank common mode at ~0.70 V, where the MOS
* varactors of dco_fine (gate on the tank, channel at 0 or vdd) have their
* largest on/off difference.
XM3 tp tn vdd vdd sg13_lv_pmos w=120u l=0.13u ng=60
XM4 tn tp vdd vdd sg13_lv_pmos w=120u l=0.13u ng=60
* Tail capacitor: 30 um x 30 um cap_cmim = 1.35 pF from the tail node to vss
* (top plate on the tail). 15 ohm at 2 f0 = 8 GHz: the tail node is an AC
* ground at the even harmonics, so the tail transistor's noise near 2 f0 is
* shunted and the pair's source sees no 2 f0 swing.
XCt tail vss cap_cmim w=30u l=30u
* --- Tail current mirror (x32) -------------------------------------------
* Unit 8 um / 0.5 um: ~4 x minimum length for low flicker noise and a high
* output resistance; W/L = 16 gives ~70 mV of overdrive at 100 uA, so the
* tail stays (just) saturated with the ~0.19 V left under the NMOS pair.
* Diode: one unit, 100 uA.
XMd ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=1
* Tail: 32 units = 3.2 mA nominal (256 um / 0.5 um), ~2.8 mA as biased.
XMt tail tg vss vss sg13_lv_nmos w=8u l=0.5u ng=1 m=32
* Tail-gate capacitor: 20 um x 20 um cap_cmim (0.6 pF) beside the tail gate
* (~1.1 pF). With the diode's 1/gm (~0.4 kohm) and the pass switch (~0.4 kohm)
* it makes a pole near 100 MHz and holds the gate against the tail drain's
* 2 f0 ripple coupled through Cgd. No series resistor on purpose: a 10 kohm
* rppd here (pole 9 MHz) let the gate charge kicked through the tail's Cgd at
* start-up (+25 mV when the tail leaves triode) decay with tau ~18 ns, and
* the frequency drifted ~2 MHz over the first 20 ns (tail current pushing is
* ~20 kHz/uA at tt).
XCg tg vss cap_cmim w=20u l=20u
* --- Enable ---------------------------------------------------------------
* en inverter (minimum-size logic, static).
XMen_n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMen_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* Pass switch diode gate -> tail gate: 4 um NMOS, gate at en (Vgs ~0.75 V,
* ~0.4 kohm on); it carries no DC current, only the gate's charge.
XMpass ibias en tg vss sg13_lv_nmos w=4u l=0.13u
* Pull-down of the tail gate when en = 0 (1 um, discharges 1.7 pF in ~10 ns;
* with en = 0 the pass switch is off, so ibias still ends in the diode).
XMoff tg enb vss vss sg13_lv_nmos w=1u l=0.13u
.ends dco_core
