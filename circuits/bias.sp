* bias: Roatix bias block (replica-biased vbn, and dco_core's current from it)

.subckt bias ibias_dco vbn en vdd vss

* enable inverter
XMEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u   ; logic inverter, only drives switch gates
XMEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- constant-gm core (l=1u on mirrors for output resistance and matching)
XMP1 ng pg vdd vdd sg13_lv_pmos w=4u l=1u m=2   ; mirror into MN1, Vsg ~0.6 V at 25 uA
XMP2 pg pg vdd vdd sg13_lv_pmos w=4u l=1u m=2   ; diode of the PMOS mirror
XMN1 ng ng vss vss sg13_lv_nmos w=2u l=1u       ; 1x, moderate inversion at 25 uA (Vgs ~0.5 V)
XMN2 pg ng rs vss sg13_lv_nmos w=2u l=1u m=4    ; 4x: I0 = 2/(k'(W/L) RS^2) * (1-1/2)^2
XRS rs vss vss rppd w=1u l=20.5u b=0            ; ~5.4 kohm sets I0 ~25 uA at tt
XMC ibias_dco vbn vss vss sg13_lv_nmos w=4u l=0.26u m=2  ; two CML unit tails: ~0.23 mA out of dco_core's PMOS diode

* ---- start-up
XMS1 su enb vdd vdd sg13_lv_pmos w=0.15u l=4u   ; weak pull-up, ~2 uA, on only when enabled
XMS2 su ng vss vss sg13_lv_nmos w=1u l=0.26u    ; core running (ng ~0.5 V): holds su near vss
XMS3 pg su vss vss sg13_lv_nmos w=1u l=0.26u    ; kick: pulls pg down while the core is dead
XMS4 su enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; disabled: start-up held off

* ---- disable switches
XMD1 pg en vdd vdd sg13_lv_pmos w=1u l=0.13u    ; en=0: PMOS mirror off
XMD2 ng enb vss vss sg13_lv_nmos w=1u l=0.13u   ; en=0: NMOS side off
XMD3 vbn enb vss vss sg13_lv_nmos w=2u l=0.13u  ; en=0: every CML tail off
XMD4 oa en vdd vdd sg13_lv_pmos w=1u l=0.13u    ; en=0: MPC off, no fight with MD3
XMD5 dtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; en=0: divider off; Ron ~100 ohm (0.1 % of 105 k)

* ---- reference 0.7 * vdd: ten identical rppd units (w=0.5u l=20u, ~10.5 kohm), 3 over 7
XRD1 dtop d1 vss rppd w=0.5u l=20u b=0
XRD2 d1 d2 vss rppd w=0.5u l=20u b=0
XRD3 d2 vref vss rppd w=0.5u l=20u b=0
XRD4 vref d4 vss rppd w=0.5u l=20u b=0
XRD5 d4 d5 vss rppd w=0.5u l=20u b=0
XRD6 d5 d6 vss rppd w=0.5u l=20u b=0
XRD7 d6 d7 vss rppd w=0.5u l=20u b=0
XRD8 d7 d8 vss rppd w=0.5u l=20u b=0
XRD9 d8 d9 vss rppd w=0.5u l=20u b=0
XRD10 d9 vss vss rppd w=0.5u l=20u b=0
XCR vref vss cap_cmim w=10u l=10u               ; 150 fF: filters the divider's noise

* ---- replica of one CML unit, fully switched
* Every CML block is built of this unit: a tail w=4u l=0.26u carrying I_u = 100 uA
* at vbn, a load R_u = rppd w=0.5u l=6.8u (~3.6 kohm), and one 2u finger a unit in
* each switching pair (narrower fingers at l=0.13u have a much higher threshold in
* this kit). A stage of m units has m tails and R_u/m loads (the same rppd with
* m=m). The loop holds vrep at 0.7 * vdd, so I_u * R_u = 0.3 * vdd and every swing
* is 0.3 * vdd a side at every corner, whatever the sheet resistance and the NMOS
* corner.
XRU vdd vrep vss rppd w=0.5u l=6.8u b=0         ; R_u, the unit load
XMR1 vrep vdd vr1 vss sg13_lv_nmos w=2u l=0.13u ; unit switching device (data pair position)
XMR2 vr1 vdd vr2 vss sg13_lv_nmos w=2u l=0.13u  ; unit switching device (clock pair position)
XMR3 vr2 vbn vss vss sg13_lv_nmos w=4u l=0.26u  ; unit tail

* ---- OTA: NMOS pair (inputs near 0.84 V), PMOS mirror; oa falls when vrep rises
XMA1 oam vref tl vss sg13_lv_nmos w=4u l=1u     ; l=1u: gain and offset (~mV); Vgs ~0.45 V
XMA2 oa vrep tl vss sg13_lv_nmos w=4u l=1u
XMA3 oam oam vdd vdd sg13_lv_pmos w=8u l=1u     ; wide: small Vsg keeps MA1 saturated
XMA4 oa oam vdd vdd sg13_lv_pmos w=8u l=1u
XMA5 tl ng vss vss sg13_lv_nmos w=2u l=1u       ; tail = I0 (~25 uA) from the core
XCC oa vdd cap_cmim w=30u l=30u                 ; 1.35 pF to vdd: dominant pole, MPC tracks vdd

* ---- vbn driver
XMPC vbn oa vdd vdd sg13_lv_pmos w=20u l=0.5u   ; ~80 uA into MDN with oa near 0.65 V (MA2 saturated)
XMDN vbn vbn vss vss sg13_lv_nmos w=2u l=0.26u  ; half a unit tail as diode: low-impedance vbn; its
*                                                 current follows the loop (~70-90 uA)
XCB vbn vss cap_cmim w=20u l=20u                ; 600 fF decap against tail kickback

.ends bias
