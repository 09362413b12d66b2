* cmldiv2: Roatix CML divide-by-2 (master-slave latch pair, rppd loads)

* One CML latch of n units: tracks d/db while ck is high, holds while ckb is
* high. Unit devices (bias.sp) in parallel, so every finger matches the replica.
.subckt div_latch d db ck ckb q qb vbn vdd vss params: n=10 cf=1 df=1 hf=1
XRL1 vdd q vss rppd w=0.5u l=6.8u b=0 m={n}          ; R_u/n: 0.3*vdd swing at n*I_u
XRL2 vdd qb vss rppd w=0.5u l=6.8u b=0 m={n}
XMT t vbn vss vss sg13_lv_nmos w=4u l=0.26u m={n}    ; n unit tails
XMC1 s1 ck t vss sg13_lv_nmos w=2u l=0.13u m={n*cf}  ; clock pair
XMC2 s2 ckb t vss sg13_lv_nmos w=2u l=0.13u m={n*cf}
XMD1 qb d s1 vss sg13_lv_nmos w=2u l=0.13u m={n*df}  ; track pair (2u fingers: 1u fingers at
XMD2 q db s1 vss sg13_lv_nmos w=2u l=0.13u m={n*df}  ;   l=0.13u have a far higher threshold)
XMH1 qb q s2 vss sg13_lv_nmos w=2u l=0.13u m={n*hf}  ; hold pair (cross-coupled)
XMH2 q qb s2 vss sg13_lv_nmos w=2u l=0.13u m={n*hf}
.ends div_latch

* master-slave divide-by-2 core: the slave's output fed back inverted to the master
.subckt div_ms ck ckb qp qn vbn vdd vss params: n=10 cf=1 df=1 hf=1
XM qn qp ck ckb mq mqb vbn vdd vss div_latch n={n} cf={cf} df={df} hf={hf}  ; master
XS mq mqb ckb ck qp qn vbn vdd vss div_latch n={n} cf={cf} df={df} hf={hf}  ; slave
XCW1 mq vss cparasitic c=3f     ; master -> slave wire, ~20 um
XCW2 mqb vss cparasitic c=3f
XCW3 qp vss cparasitic c=3f     ; slave -> master feedback wire, ~20 um
XCW4 qn vss cparasitic c=3f
.ends div_ms

* Defaults are stage 1 (4 -> 2 GHz, 20 units); roatix_core sets stage 2. cf, df
* and hf size the clock, track and hold pairs in n unit devices: cf=0.5 keeps
* the tank load low. hf=1.4 holds the output at 3.45 GHz from 0.3 V a side when
* hot with bcs resistors, where 1.2 let it decay to 54 mV; a stronger hold
* slows it at slow. ckcm is the clock common mode as a fraction of vdd.
.subckt cmldiv2 ip in op on vbn vdd vss params: m=20 cf=0.5 df=1 hf=1.4 cc=10u ckcm=0.85
* AC coupling (from the tank in stage 1, from stage 1 in stage 2)
* The clock is AC-coupled because three devices are stacked under a 0.3 * vdd
* load: at the data common mode the clock pair sat in triode and the second
* stage stayed balanced. At vck = 0.85 * vdd the tail keeps ~0.25 V and the
* clock pair ~0.19 V at tt. The bottom plates face the gates, so their
* parasitic loads the divider and not the tank.
XCC1 ip ckp cap_cmim w={cc} l={cc}     ; stage 1: 150 fF, ~0.75 of the tank swing at the gates,
XCC2 in ckn cap_cmim w={cc} l={cc}     ;   so 0.6 V differential divides 4.6 GHz at slow
* The gates are held at DC by these rppd only, so decks must give
* .nodeset v(<inst>.ckp)=v(<inst>.ckn)={0.85*vdd}; the first Newton step can be singular.
* The same 0.85 * vdd guess serves stage 2 (0.75 * vdd) in the DCO decks: its own
* value made the first Newton step singular at slow.
XRB1 ckp vck vss rppd w=0.5u l=40u b=0 ; ~21 kohm: high-pass below 100 MHz
XRB2 ckn vck vss rppd w=0.5u l=40u b=0
XCW1 ckp vss cparasitic c=6f           ; coupling cap to clock pair route, ~40 um
XCW2 ckn vss cparasitic c=6f
* clock common mode: 120u of one rppd strip split at ckcm (~63 kohm, ~19 uA)
XRV1 vdd vck vss rppd w=0.5u l={120u*(1-ckcm)} b=0
XRV2 vck vss vss rppd w=0.5u l={120u*ckcm} b=0
XCV vck vss cap_cmim w=10u l=10u       ; 150 fF: holds vck against the gates' kickback
XD ckp ckn op on vbn vdd vss div_ms n={m/2} cf={cf} df={df} hf={hf}
.ends cmldiv2
