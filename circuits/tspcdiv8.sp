* tspcdiv8: Roatix divide-by-8 (1 GHz -> 125 MHz), three TSPC divide-by-2 stages
*
* tspcdiv8 i fb fbb rstb vdd vss
*   i     rail-to-rail clock from cml2cmos (1 GHz, up to 1.15 GHz at the DCO's top band)
*   fb    divided clock, 125 MHz: to the StrongARM of bbpd and to the logic's counter
*   fbb   complement of fb, to bbpd's StrongARM (differential input)
*   rstb  0 = reset: stage 1 is reset synchronously on i rising (its output q1 is held at 1),
*         which stops the clock of stages 2 and 3 (held low); their outputs are then set by
*         a weak PMOS each with no contention (their clock device is off). Count 0: every q = 1,
*         fb = 0, fbb = 1. After rstb rises, the first i rising edge sets fb = 1 (through the
*         ripple), and fb toggles every 4 i periods after that.
*
* Each stage is the 9-transistor TSPC flip-flop (positive edge; its output q is the
* complement of its input) with d = q, so it toggles on every rising edge of its clock;
* the next stage is clocked by the stage's inverted output (qb), i.e. a ripple counter.
* Stage 1's input stage is a NAND of d and rstb (x1 = NOT(d AND rstb)).
* fb = two inverters after qb3; fbb = a transmission gate (always on) and one inverter
* after qb3, so both paths have two delays and fb/fbb cross near each other.
*
* Junction areas and perimeters are left 0: the kit computes them from w and ng.
* All wires inside are shorter than a cell; the fb/fbb routes to bbpd and the logic carry
* their cparasitic where the blocks are joined.

* one TSPC toggle stage; q holds 1 while rstb = 0 (see above); c is its clock
.subckt tspc_t2 c q qb rstb vdd vss params: wn=0.6u wp=1u
* input stage: x = NOT(q AND rstb) while c is low
XP1 a q vdd vdd sg13_lv_pmos w={wp} l=0.13u
XP1R a rstb vdd vdd sg13_lv_pmos w={wp} l=0.13u
XP2 x c a vdd sg13_lv_pmos w={wp} l=0.13u
XN1 x q n1 vss sg13_lv_nmos w={2*wn} l=0.13u     ; two in series: twice as wide
XN1R n1 rstb vss vss sg13_lv_nmos w={2*wn} l=0.13u
* precharge stage: y = 1 while c low, y = NOT x after c rises (strong pull-down: short glitch on q)
XP3 y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN3 y x n2 vss sg13_lv_nmos w={2*wn} l=0.13u
XN4 n2 c vss vss sg13_lv_nmos w={2*wn} l=0.13u
* keeper on y: holds the precharged 1 while c is high and x is low (q = 0 then)
XPKY y q vdd vdd sg13_lv_pmos w=0.15u l=1u
* output stage: q = NOT y while c high, held (dynamic) while c low
XP4 q y vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN5 q c n3 vss sg13_lv_nmos w={wn} l=0.13u
XN6 n3 y vss vss sg13_lv_nmos w={wn} l=0.13u
* reset of a stage whose clock is held low: weak pull-up of q (only fights for < 1 ns on entry)
XPR q rstb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
* keeper: a weak inverter from qb back to q holds q while the output stage floats (clock
* low: up to 4 ns in stage 3 at 125 C); it also gives q a DC path for the operating point
XPK q qb vdd vdd sg13_lv_pmos w=0.15u l=1u
XNK q qb vss vss sg13_lv_nmos w=0.15u l=1u
* output inverter: clocks the next stage (or the fb drivers)
XPI qb q vdd vdd sg13_lv_pmos w={wp} l=0.13u
XNI qb q vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tspc_t2

.subckt tspcdiv8 i fb fbb rstb vdd vss
* stage 1 (1 GHz): synchronous reset through x; its XPR is harmless (q1 is 1 in reset anyway)
XS1 i q1 qb1 rstb vdd vss tspc_t2 wn=0.6u wp=1u
XS2 qb1 q2 qb2 rstb vdd vss tspc_t2 wn=0.5u wp=0.8u    ; 500 MHz
XS3 qb2 q3 qb3 rstb vdd vss tspc_t2 wn=0.5u wp=0.8u    ; 250 MHz
* fb: qb3 -> two inverters
XPF1 f1 qb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNF1 f1 qb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPF2 fb f1 vdd vdd sg13_lv_pmos w=2u l=0.13u      ; drives ~8 fF of gates plus ~15 fF of wire
XNF2 fb f1 vss vss sg13_lv_nmos w=1u l=0.13u
* fbb: qb3 -> transmission gate (always on) -> inverter
XNT g1 vdd qb3 vss sg13_lv_nmos w=0.5u l=0.13u
XPT g1 vss qb3 vdd sg13_lv_pmos w=1u l=0.13u
XPG2 fbb g1 vdd vdd sg13_lv_pmos w=2u l=0.13u     ; drives ~5 fF of gates plus ~15 fF of wire
XNG2 fbb g1 vss vss sg13_lv_nmos w=1u l=0.13u
.ends tspcdiv8
