* coil: differential tank inductor of the Roatix DCO, pi model with a centre tap
*
* The kit has no inductor model, so this is the one place in circuits/ with
* ideal L, R and C. It stays outside every drawn cell and every extraction.
* The centre tap ct feeds dco_core's current to both tank nodes. The halves are
* uncoupled: the differential inductance stays 1.00 nH, and the common mode
* sees the two 0.5 nH halves in parallel. Coupled halves (k = 0.6, 0.3125 nH each)
* moved the band top at fast by -2.8 % and the prop step at tt by -25 % (blocks
* bench by hand), not understood yet, so the model keeps the halves apart until a
* drawn coil is extracted.
.subckt coil tp tn ct
Lp tp m1 0.5n    ; 1.00 nH in two halves, so the model is symmetric; 4.00 GHz with 1.583 pF
Rp m1 ct 1.2565  ; w L / Q for Q = 10 at 4 GHz (254 ohm parallel), frequency-independent
Rn ct m2 1.2565
Ln m2 tn 0.5n
Cst tp 0 20f     ; plate to substrate of a ~1 nH two-turn coil on the top metal, lossless
Csn tn 0 20f
.ends coil
