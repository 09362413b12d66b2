* dccsense: duty sensor of the Roatix duty-cycle corrector
*
* Ports: sp sn  serializer clock input (cmlbuf outputs)
*        ref    125 MHz reference, rail to rail; the comparator decides on its rising edge
*        chop   1 swaps sp and sn ahead of the limiter
*        dec    decision, retimed on ref falling
*        vdd vss
*
* dec = 1 at chop 0 when the crossing duty of sp (time sp > sn) is above 50 %, and at
* chop 1 when it is below. The sensor must read the crossing, not the mean of the soft
* clock, so the clock is hard-limited before the low-pass: a filter of the soft clock
* itself nulls its mean, which sits 2 % of duty away from the crossing at 42 % in.
* The limiter's first stage is fast and narrow-ranged because every pole ahead of
* saturation moves the crossings of a clock whose halves differ in shape.
* The chop swap sits ahead of the limiter, so the chop pair cancels the limiter's
* offset and edge asymmetry with the comparator's.
*
.subckt dccsense sp sn ref chop dec vdd vss
* ---- chop swap, PMOS only: at the ~1 V common mode an NMOS gate at vdd is off
XCHn chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u    ; local inverter, static level
XCHp chopb chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XSA sp chop ca vdd sg13_lv_pmos w=4u l=0.13u           ; ~0.7 kohm; wider sets the two chop states apart
XSB sn chop cb vdd sg13_lv_pmos w=4u l=0.13u
XSC sn chopb ca vdd sg13_lv_pmos w=4u l=0.13u
XSD sp chopb cb vdd sg13_lv_pmos w=4u l=0.13u
* ---- limiter: three CML stages with tails mirrored from a local reference (no bias
*      port). The third is fully steered, so lp and ln are squares between vdd and
*      vdd - I*R whatever the input's shape; lp is high while ca > cb.
XRB vdd nb vss rppd w=0.5u l=11.8u b=0                 ; ~6.2 kohm: ~100 uA into the unit diode
XMB nb nb vss vss sg13_lv_nmos w=4u l=0.26u            ; CML unit device: 100 uA a unit
XA1 a1n ca ta vss sg13_lv_nmos w=8u l=0.13u            ; wide at 0.3 mA a side: a narrow linear range
XA2 a1p cb ta vss sg13_lv_nmos w=8u l=0.13u
XAR1 vdd a1p vss rppd w=1u l=3.8u b=0                  ; ~1 kohm: gain ~3, 0.6 V of swing
XAR2 vdd a1n vss rppd w=1u l=3.8u b=0
XAT ta nb vss vss sg13_lv_nmos w=4u l=0.26u m=6        ; 0.6 mA
XB1 b1n a1p tb vss sg13_lv_nmos w=6u l=0.13u
XB2 b1p a1n tb vss sg13_lv_nmos w=6u l=0.13u
XBR1 vdd b1p vss rppd w=1u l=3.8u b=0
XBR2 vdd b1n vss rppd w=1u l=3.8u b=0
XBT tb nb vss vss sg13_lv_nmos w=4u l=0.26u m=5        ; 0.5 mA
XC1 ln b1p tc vss sg13_lv_nmos w=6u l=0.13u
XC2 lp b1n tc vss sg13_lv_nmos w=6u l=0.13u
XCR1 vdd lp vss rppd w=1u l=3.8u b=0                   ; ~1 kohm: 0.6 V of fully steered swing, so the
XCR2 vdd ln vss rppd w=1u l=3.8u b=0                   ; levels no longer depend on the input's shape
XCT tc nb vss vss sg13_lv_nmos w=4u l=0.26u m=6        ; 0.6 mA
* ---- low-pass, two poles a leg; no DC current, so its output is the mean of lp
XR1P lp f1p vss rppd w=0.5u l=9.6u b=0                 ; 5 kohm, a fifth of R2: the poles hardly interact
XR1N ln f1n vss rppd w=0.5u l=9.6u b=0
XC1P f1p vss cap_cmim w=23.1u l=23.1u                  ; 800 fF: tau1 ~4.8 ns with the limiter's 1 kohm
XC1N f1n vss cap_cmim w=23.1u l=23.1u
XR2P f1p f2p vss rppd w=0.5u l=38.7u b=0               ; 20 kohm
XR2N f1n f2n vss rppd w=0.5u l=38.7u b=0
XC2P f2p vss cap_cmim w=11.55u l=11.55u                ; 200 fF: tau2 ~4.5 ns with the comparator's gates;
XC2N f2n vss cap_cmim w=11.55u l=11.55u                ; ~6x its input, so its kickback stays a few mV
* ---- StrongARM: ref low precharges o1 o2 x1 x2; ref high evaluates.
*      f2p > f2n discharges x1, then o1, first: o1 low sets q = 1.
XMt tail ref vss vss sg13_lv_nmos w=4u l=0.13u         ; twice an input device: the pair sets the current
XM1 x1 f2p tail vss sg13_lv_nmos w=4u l=0.5u           ; 2 um^2: ~4 mV offset sigma, ~25 fF of gate on C2
XM2 x2 f2n tail vss sg13_lv_nmos w=4u l=0.5u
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
XOn dec s vss vss sg13_lv_nmos w=1u l=0.13u            ; output: dec = NOT s = q; drives one logic input
XOp dec s vdd vdd sg13_lv_pmos w=2u l=0.13u            ; and its route (~10 fF)
.ends dccsense
