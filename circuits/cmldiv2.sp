* cmldiv2: Roatix CML divide-by-2 (master-slave latch pair, rppd loads)
*
* cmldiv2   ip in op on vbn vdd vss  params: m=20 (and sizing parameters, defaults = stage 1)
*   First stage, 4 -> 2 GHz, m = 20 units = 2 mA. Its clock input is AC-coupled from the
*   LC tank: cap_cmim in series (bottom plate on the gate side, so the plate's parasitic
*   loads the divider, not the tank) and an rppd to the clock common mode vck = 0.85 * vdd
*   from an rppd divider. Tank load ~30 fF a side (benches/cmldiv2.sp prints cin_ff).
*   Second stage, 2 -> 1 GHz: the same subcircuit with
*     m=10 cf=1 df=3 hf=3 cc=14u
*   10 units = 1 mA, 5 unit clock devices, 3x track and hold pairs, 294 fF coupling
*   (one subcircuit, so that a netlist of the cell alone carries both stages).
*
* op/on are the slave latch's outputs: op - on is a square wave at half the clock rate.
* CML unit convention (circuits/bias.sp header): unit tail w=4u l=0.26u at vbn, unit
* switching device w=2u l=0.13u, unit load R_u = rppd w=0.5u l=6.8u. Each latch carries
* half of the stage's units (n = m/2), so its loads are R_u/n and its swing 0.3 * vdd per side.
*
* Why the clock is AC-coupled in both stages: three devices are stacked under a load that
* drops 0.3 * vdd. With the clock at the data common mode (vdd - 0.15 * vdd) the clock pair
* sits in triode, steers the tail current only partly, and the second stage (clocked by the
* first's ~0.25 V swing) stayed at its balanced point. At vck = 0.85 * vdd the tail keeps
* ~0.25 V and the clock pair ~0.19 V at tt.
* Sizing parameters (multiples of n unit devices): cf clock pair, df track pair, hf hold
* pair. Stage 1: cf=0.5 (tank load), df=1, hf=1.2 (hold gain: at the slow corner a weaker hold
* pair let the output decay). Stage 2: cf=1, df=3, hf=3 (gain, so that it divides from the
* first stage's ~0.19 V swing at slow, 4.6 GHz).
*
* Junction areas and perimeters are left 0: the kit computes them from w and ng.
* Wires inside a latch pair are shorter than a cell; the master-slave cross wires (~20 um)
* and the AC-coupled clock route (~40 um) carry cparasitic below. Wires between stages are
* added where the stages are joined (benches, roatix_core).
* Simulation note: the clock gates are held at DC by an rppd only; decks should give
* .nodeset v(<inst>.ckp)=v(<inst>.ckn)={0.85*vdd} (first Newton step can be singular).

* one CML latch of n units: tracks d/db when ck is high, holds when ckb is high.
* Unit devices in parallel so every finger matches the bias block's replica.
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

.subckt cmldiv2 ip in op on vbn vdd vss params: m=20 cf=0.5 df=1 hf=1.2 cc=7u
* AC coupling (from the tank in stage 1, from stage 1 in stage 2)
XCC1 ip ckp cap_cmim w={cc} l={cc}     ; stage 1: 73.5 fF, ~0.6 of the tank swing at the gates
XCC2 in ckn cap_cmim w={cc} l={cc}
XRB1 ckp vck vss rppd w=0.5u l=40u b=0 ; ~21 kohm: high-pass below 100 MHz
XRB2 ckn vck vss rppd w=0.5u l=40u b=0
XCW1 ckp vss cparasitic c=6f           ; coupling cap to clock pair route, ~40 um
XCW2 ckn vss cparasitic c=6f
* clock common mode 0.85 * vdd: 18u over 102u of the same rppd strip (~63 kohm, ~19 uA)
XRV1 vdd vck vss rppd w=0.5u l=18u b=0
XRV2 vck vss vss rppd w=0.5u l=102u b=0
XCV vck vss cap_cmim w=10u l=10u       ; 150 fF: holds vck against the gates' kickback
XD ckp ckn op on vbn vdd vss div_ms n={m/2} cf={cf} df={df} hf={hf}
.ends cmldiv2

