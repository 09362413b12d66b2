* coil: differential tank inductor of the Roatix DCO, pi model (first cut)
*
* THE ONLY IDEAL-ELEMENT MODEL IN circuits/. The SG13G2 kit has no inductor
* model, so the coil is written here as an ideal pi model (L, R, C). It stays
* OUTSIDE every drawn cell: the bank layout and any extraction never include it,
* and it is the one place in circuits/ where ideal L, R or C may appear.
*
* tp, tn  the two tank nodes (no centre tap; the tank common mode is set by the
*         complementary cross-coupled pair in dco_core).
*
* Values:
*   L  = 1.00 nH differential (two halves of 0.5 nH, so the model is symmetric).
*        With C_total = 1.583 pF differential the tank sits at 4.00 GHz; the bank
*        and fine DAC move C_total over about 1.34 to 1.90 pF for 4.35 to 3.65 GHz.
*   Rs = w L / Q = 2 pi * 4 GHz * 1.00 nH / 10 = 2.513 ohm, Q = 10 at 4 GHz
*        (frequency-independent, so Q rises in proportion to f; 9.1 at 3.65 GHz,
*        10.9 at 4.35 GHz). Equivalent parallel resistance at 4 GHz:
*        Rs (1 + Q^2) = 254 ohm differential.
*   Cs = 20 fF from each end to ground: the coil's plate capacitance to the
*        substrate (a ~1 nH two-turn coil on the top metal), lossless here.
*
.subckt coil tp tn
Lp tp m1 0.5n
Rs m1 m2 2.513
Ln m2 tn 0.5n
Cst tp 0 20f
Csn tn 0 20f
.ends coil
