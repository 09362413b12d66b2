* dccsense: duty sensor of the Roatix duty-cycle corrector
.subckt dccsense sp sn ref chop dec vdd vss
* ---- low-pass filter, two poles a leg
* The mean of sp - sn over whole cycles is (2 * duty - 1) times the swing, and only
* its sign is taken. The filter carries no DC current (the comparator's inputs are
* gates), so R and C mismatch leave the mean exact.
XR1P sp f1p vss rppd w=0.5u l=4.97u b=0                ; 2.6 kohm: ~5 % load on the 150 ohm clock driver
XR1N sn f1n vss rppd w=0.5u l=4.97u b=0
XC1P f1p vss cap_cmim w=32.7u l=32.7u                  ; 1.6 pF: tau1 = 4.2 ns
XC1N f1n vss cap_cmim w=32.7u l=32.7u
XR2P f1p f2p vss rppd w=0.5u l=38.7u b=0               ; 20 kohm; C2 = C1/8 keeps R1*C2 (0.5 ns) small, so the
*                                                         poles stay close (~26, ~55 MHz) and settle fast
XR2N f1n f2n vss rppd w=0.5u l=38.7u b=0
XC2P f2p vss cap_cmim w=11.55u l=11.55u                ; 200 fF (+~35 fF of gates and TG): tau2 ~4.7 ns;
XC2N f2n vss cap_cmim w=11.55u l=11.55u                ; ~6x the comparator's input, kickback a few mV
* ---- chopper: inp = chop ? f2n : f2p, inn = chop ? f2p : f2n
*      the logic chops to cancel the comparator's offset
XCHn chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u    ; local inverter, static level
XCHp chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u
XSAn f2p chopb inp vss sg13_lv_nmos w=0.5u l=0.13u     ; transmission gates; the PMOS carries at ~1 V,
XSAp f2p chop inp vdd sg13_lv_pmos w=1u l=0.13u        ; the NMOS keeps the pair symmetric; no DC current
XSBn f2n chopb inn vss sg13_lv_nmos w=0.5u l=0.13u
XSBp f2n chop inn vdd sg13_lv_pmos w=1u l=0.13u
XSCn f2n chop inp vss sg13_lv_nmos w=0.5u l=0.13u
XSCp f2n chopb inp vdd sg13_lv_pmos w=1u l=0.13u
XSDn f2p chop inn vss sg13_lv_nmos w=0.5u l=0.13u
XSDp f2p chopb inn vdd sg13_lv_pmos w=1u l=0.13u
* ---- StrongARM: ref low precharges o1 o2 x1 x2; ref high evaluates.
*      inp > inn discharges x1, then o1, first: o1 low sets q = 1.
XMt tail ref vss vss sg13_lv_nmos w=4u l=0.13u         ; twice an input device: the pair sets the current
XM1 x1 inp tail vss sg13_lv_nmos w=4u l=0.5u           ; 2 um^2: ~4 mV offset sigma, ~25 fF gate on 300 fF
XM2 x2 inn tail vss sg13_lv_nmos w=4u l=0.5u
XM3 o1 o2 x1 vss sg13_lv_nmos w=1u l=0.13u             ; cross-coupled NMOS: regeneration
XM4 o2 o1 x2 vss sg13_lv_nmos w=1u l=0.13u
XM5 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u            ; cross-coupled PMOS: restores the winner to vdd
XM6 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XP1 o1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u           ; precharge, resets every node within ~0.3 ns
XP2 o2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XP3 x1 ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XP4 x2 ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- output inverters: each StrongARM output sees one identical inverter whose
*      output is low at every evaluation start, so the load on o1/o2 does not depend
*      on the previous decision (a NAND latch on o1/o2 directly loaded the outputs
*      by its held state and made the comparator alternate at a 1.3 mV input)
XI1n s1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1p s1 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2n s2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2p s2 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u
* ---- SR latch (NOR pair): s1 = 1 sets q = 1, s2 = 1 sets q = 0; both 0 in precharge
XNa1 q s2 pa vdd sg13_lv_pmos w=1u l=0.13u             ; q = NOR(s2, qb)
XNa2 pa qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XNa3 q s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XNa4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XNb1 qb s1 pb vdd sg13_lv_pmos w=1u l=0.13u            ; qb = NOR(s1, q)
XNb2 pb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNb3 qb s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XNb4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- retime flop on ref FALLING: master open while ref high, slave while ref low
*      (dec holds through the next rising edge)
XCKn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u      ; local clock inverter for the gates below
XCKp refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XTMn q ref m vss sg13_lv_nmos w=0.3u l=0.13u           ; master input gate; q settles ~4 ns before ref falls
XTMp q refb m vdd sg13_lv_pmos w=0.3u l=0.13u
XIMn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XIMp mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XFMn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u         ; master keeper, closed while ref is low
XFMp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKMn mf refb m vss sg13_lv_nmos w=0.3u l=0.13u
XKMp mf ref m vdd sg13_lv_pmos w=0.3u l=0.13u
XTSn mb refb s vss sg13_lv_nmos w=0.3u l=0.13u         ; slave input gate
XTSp mb ref s vdd sg13_lv_pmos w=0.3u l=0.13u
XISn sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
XISp sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XFSn sf sb vss vss sg13_lv_nmos w=0.3u l=0.13u         ; slave keeper, closed while ref is high
XFSp sf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKSn sf ref s vss sg13_lv_nmos w=0.3u l=0.13u
XKSp sf refb s vdd sg13_lv_pmos w=0.3u l=0.13u
* ---- output: dec = NOT s = q, 1 when sp's duty (time sp > sn) is above 50 % with
*      chop = 0, below 50 % with chop = 1
XOn dec s vss vss sg13_lv_nmos w=1u l=0.13u            ; drives one logic input
XOp dec s vdd vdd sg13_lv_pmos w=2u l=0.13u            ; and its route (~10 fF)
.ends dccsense
