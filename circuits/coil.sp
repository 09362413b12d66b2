* coil: differential tank inductor of the Roatix DCO, pi model
*
* The kit has no inductor model, so this is the one place in circuits/ with
* ideal L, R and C. It stays outside every drawn cell and every extraction.
* No centre tap: the complementary pair in dco_core sets the common mode.
.subckt coil tp tn
Lp tp m1 0.5n    ; 1.00 nH in two halves, so the model is symmetric; 4.00 GHz with 1.583 pF
Rs m1 m2 2.513   ; w L / Q for Q = 10 at 4 GHz (254 ohm parallel), frequency-independent
Ln m2 tn 0.5n
Cst tp 0 20f     ; plate to substrate of a ~1 nH two-turn coil on the top metal, lossless
Csn tn 0 20f
.ends coil
