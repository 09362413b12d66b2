* tspcdiv8: Roatix divide-by-8 (1 GHz -> 125 MHz), three TSPC divide-by-2 stages

* One TSPC toggle stage: the 9-transistor flip-flop (rising edge, q = NOT d) with
* d = q, c its clock; pu low pulls q up, pd high pulls it down.
.subckt tspc_t2 c q qb rstb pu pd vdd vss params: wn=0.6u wp=1u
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
XPKY y q vdd vdd sg13_lv_pmos w=0.15u l=1u     ; keeper: holds y's precharge while c is high and x low
* output stage: q = NOT y while c high, held (dynamic) while c low
XP4 q y vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN5 q c n3 vss sg13_lv_nmos w={wn} l=0.13u
XN6 n3 y vss vss sg13_lv_nmos w={wn} l=0.13u
* reset of a stage whose clock is held low; each only fights the output stage for
* about a nanosecond on entry, until the stage before it is reset
XPR q pu vdd vdd sg13_lv_pmos w=0.3u l=0.3u      ; beats the 0.15/1 um keeper
XNR q pd vss vss sg13_lv_nmos w=0.3u l=0.3u
* keeper: q floats while c is low (4 ns in stage 3 at 125 C) and needs a DC path
XPK q qb vdd vdd sg13_lv_pmos w=0.15u l=1u
XNK q qb vss vss sg13_lv_nmos w=0.15u l=1u
* output inverter: clocks the next stage (or the output buffers)
XPI qb q vdd vdd sg13_lv_pmos w={wp} l=0.13u
XNI qb q vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tspc_t2

* TSPC D flip-flop without reset, q = NOT d, for the reset's retiming
.subckt tspc_d c d q vdd vss params: wn=0.3u wp=0.5u
XP1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u
XP2 x c a vdd sg13_lv_pmos w={wp} l=0.13u
XN1 x d vss vss sg13_lv_nmos w={wn} l=0.13u
XP3 y c vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN3 y x n2 vss sg13_lv_nmos w={2*wn} l=0.13u
XN4 n2 c vss vss sg13_lv_nmos w={2*wn} l=0.13u
XP4 q y vdd vdd sg13_lv_pmos w={wp} l=0.13u
XN5 q c n3 vss sg13_lv_nmos w={wn} l=0.13u
XN6 n3 y vss vss sg13_lv_nmos w={wn} l=0.13u
* keepers: y and q hold while the clock stops (the DCO's start) and have a DC path,
* without which the operating point reaches a singular matrix
XPKY y q vdd vdd sg13_lv_pmos w=0.15u l=1u
XPQ qk q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XNQ qk q vss vss sg13_lv_nmos w=0.15u l=0.13u
XPK q qk vdd vdd sg13_lv_pmos w=0.15u l=1u
XNK q qk vss vss sg13_lv_nmos w=0.15u l=1u
.ends tspc_d

.subckt tspcdiv8 i fb fbb cnt rstb vdd vss
* Reset retiming. rstb is released from a ref edge, so it reaches the stages
* through two flops on i, a synchroniser; stage 1 then first toggles at the third
* i edge after rstb rises (fb falls) and fb first rises at the seventh. A third
* flop made fb's first edge so late at slow that acquisition pulled it in only
* slowly. The flops run on a local copy of i, about 1 fF on cml2cmos instead of
* 3.5 fF.
XPB1 ib i vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNB1 ib i vss vss sg13_lv_nmos w=0.3u l=0.13u
XPB2 ick ib vdd vdd sg13_lv_pmos w=1u l=0.13u      ; drives the two flops' clock gates (~3.5 fF)
XNB2 ick ib vss vss sg13_lv_nmos w=0.5u l=0.13u
* rstb is inverted ahead of the two flops (each inverts), so rst comes straight from
* a flop as stage 3's clear and rstd from it through one inverter. This also keeps
* the counter out of reset at a bench's operating point, where the stopped flops'
* outputs settle low: in reset with the clocks stopped, stage 2's input node floats
* and the operating point meets a singular matrix.
XPB0 r0 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNB0 r0 rstb vss vss sg13_lv_nmos w=0.3u l=0.13u
XR1 ick r0 r1 vdd vss tspc_d
XR2 ick r1 rst vdd vss tspc_d
XPB3 rstd rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XNB3 rstd rst vss vss sg13_lv_nmos w=0.3u l=0.13u
* ripple counter, each stage clocked by the one before; in reset q1 = 1, q2 = 1
* and q3 = 0, so fb is high
XS1 i q1 qb1 rstd vdd vss vdd vss tspc_t2 wn=0.6u wp=1u    ; 1 GHz clock, reset through its input
XS2 qb1 q2 qb2 rstd rstd vss vdd vss tspc_t2 wn=0.5u wp=0.8u  ; 500 MHz, q2 set in reset
XS3 qb2 q3 qb3 rstd vdd rst vdd vss tspc_t2 wn=0.5u wp=0.8u   ; 250 MHz, q3 cleared in reset
* fb: qb3 -> two inverters
XPF1 f1 qb3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNF1 f1 qb3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPF2 fb f1 vdd vdd sg13_lv_pmos w=2u l=0.13u      ; drives ~8 fF of gates plus ~15 fF of wire
XNF2 fb f1 vss vss sg13_lv_nmos w=1u l=0.13u
* fbb: qb3 -> transmission gate (always on) -> inverter, two delays like fb, so the
* two cross near each other
XNT g1 vdd qb3 vss sg13_lv_nmos w=0.5u l=0.13u
XPT g1 vss qb3 vdd sg13_lv_pmos w=1u l=0.13u
XPG2 fbb g1 vdd vdd sg13_lv_pmos w=2u l=0.13u     ; drives ~5 fF of gates plus ~15 fF of wire
XNG2 fbb g1 vss vss sg13_lv_nmos w=1u l=0.13u
* cnt (f_DCO/16) for the search's counter: qb2 -> two inverters
XPC1 c1 qb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; small, so stage 3's clock hardly slows
XNC1 c1 qb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPC2 cnt c1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u   ; ~3 fF of counter input plus ~15 fF of wire
XNC2 cnt c1 vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends tspcdiv8
