* dcc: duty-cycle corrector stage of Roatix (CML stage + signed offset-current DAC)
.subckt dcc ip in op on t0 t1 t2 t3 t4 t5 tsgn vbn vdd vss
*
* -- input coupling. The tank sees C_c in series with the pair's gate (~14 fF at the
*    pin). The top plate (PLUS) faces the tank so the bottom plate's parasitic stays
*    off the tank node.
XCCP ip gp cap_cmim w=5.8u l=5.8u           ; 50 fF: ~3.5x the gate, ~78 % of the tank swing reaches it
XCCN in gn cap_cmim w=5.8u l=5.8u
XRGP gp vb vss rppd w=0.5u l=38u b=0         ; 20 kohm: high-pass ~120 MHz with ~65 fF; settles in ~10 ns
XRGN gn vb vss rppd w=0.5u l=38u b=0
*
* -- local gate bias vb = vdd - I_u*R_u/2 = 0.85*vdd (a CML output's common mode), so
*    the tail keeps ~0.27 V of drain headroom under the pair's Vgs (0.75 V at 0.6 mA)
XRB vdd vb vss rppd w=0.5u l=6.8u b=0 m=2    ; R_u/2 carrying one unit
XMB vb vbn vss vss sg13_lv_nmos w=4u l=0.26u ; one CML unit (100 uA)
XCB vb vss cap_cmim w=10u l=10u              ; 150 fF: holds vb against the common-mode kick
*
* -- CML stage, m = 12 units (1.2 mA)
XRLP vdd op vss rppd w=0.5u l=6.8u b=0 m=12  ; R_u/12 = 300 ohm: 0.36 V a side at DC
XRLN vdd on vss rppd w=0.5u l=6.8u b=0 m=12
XM1 on gp cs vss sg13_lv_nmos w=8u l=0.13u   ; 0.67u a unit, not 1u: ~14 fF of gate keeps the tank
XM2 op gn cs vss sg13_lv_nmos w=8u l=0.13u   ; load under 30 fF; gain ~1.5, edges stay sine-like
XMT cs vbn vss vss sg13_lv_nmos w=4u l=0.26u m=12   ; 12 CML units
*
* -- offset-current DAC: cell k = 2^k LSB slices at vbn. LSB sink w=0.42u gives ~8.5 uA
*    (0.085 unit); 63 LSB ~0.54 mA = 0.45 of the tail, ~0.19 V of offset on 300 ohm.
*    Sign-magnitude trim, t0 the LSB: ~0.19 % of duty (time op > on) a step, ~12 %
*    full scale each way. tsgn = 0 draws the current from the on load (duty up),
*    tsgn = 1 from the op load (duty down); magnitude 0 gives no offset.
XTSI tsgn tsgnb vdd vss dcc_inv
XS0 t0 tsgn tsgnb op on vbn vdd vss dcc_cell mc=1
XS1 t1 tsgn tsgnb op on vbn vdd vss dcc_cell mc=2
XS2 t2 tsgn tsgnb op on vbn vdd vss dcc_cell mc=4
XS3 t3 tsgn tsgnb op on vbn vdd vss dcc_cell mc=8
XS4 t4 tsgn tsgnb op on vbn vdd vss dcc_cell mc=16
XS5 t5 tsgn tsgnb op on vbn vdd vss dcc_cell mc=32
.ends dcc

* One DAC cell of mc slices: the op switch conducts when (b = 0 or tsgn = 1), the on
* switch when (b = 0 or tsgn = 0). A cell whose bit is 0 splits its current equally
* between op and on, so the output common mode and the sink's drain stay put as the
* code moves. Every cell is mc copies of one LSB slice, so density, switch Vgs and the
* gates' hold against their Cgs kick match in every cell. With one minimum NAND a
* cell the 32-cell's gate bounced +-60 mV at 4 GHz and the step 31 -> 32 read 0.00 %.
.subckt dcc_cell b tsgn tsgnb op on vbn vdd vss params: mc=1
XMC x vbn vss vss sg13_lv_nmos w=0.42u l=0.26u m={mc}   ; LSB sink; l of the unit tail so it tracks vbn
XSP op gp x vss sg13_lv_nmos w=0.15u l=0.13u m={mc}     ; minimum switch a slice: same density in
XSN on gn x vss sg13_lv_nmos w=0.15u l=0.13u m={mc}     ; every cell, so every sink sits at one Vds
XGP b tsgnb gp vdd vss dcc_nand2 md={mc}                 ; gp = NOT(b AND NOT tsgn)
XGN b tsgn gn vdd vss dcc_nand2 md={mc}                  ; gn = NOT(b AND tsgn)
.ends dcc_cell

* NAND2, md minimum gates in parallel (one per slice it drives)
.subckt dcc_nand2 a b y vdd vss params: md=1
XP1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={md}   ; minimum gate a slice
XP2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u m={md}
XN1 y a z vss sg13_lv_nmos w=0.5u l=0.13u m={md}
XN2 z b vss vss sg13_lv_nmos w=0.5u l=0.13u m={md}
.ends dcc_nand2

* inverter for tsgn: static level, drives the 63 slices' NAND inputs (~60 fF)
.subckt dcc_inv a y vdd vss
XP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dcc_inv
