* coil: differential tank inductor of the Roatix DCO, pi model with a centre tap
*
* The kit has no inductor model, so this is the one place in circuits/ with
* ideal L, R and C. It stays outside every drawn cell and every extraction.
* The centre tap ct feeds dco_core's current to both tank nodes. The halves of a
* symmetric centre-tapped coil are coupled; k = 0.6 is assumed until a drawn coil
* is extracted. The differential inductance is 2 L (1 + k) = 1.00 nH, and the
* common mode from the tap sees L (1 - k) / 2 = 0.0625 nH. Uncoupled halves
* (0.25 nH common mode) put a common-mode resonance with the tank's capacitance
* to ground near 2 f0, and the loop bench took 64 % more time steps.
.subckt coil tp tn ct
Lp tp m1 0.3125n  ; half of 1.00 nH with the coupling; 4.00 GHz with 1.583 pF
Rp m1 ct 1.2565   ; w L / Q for Q = 10 at 4 GHz (254 ohm parallel), frequency-independent
Rn ct m2 1.2565
Ln m2 tn 0.3125n
Kh Lp Ln 0.6
Cst tp 0 20f      ; plate to substrate of a ~1 nH two-turn coil on the top metal, lossless
Csn tn 0 20f
.ends coil
