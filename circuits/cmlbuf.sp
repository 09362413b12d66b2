* cmlbuf: CML clock driver of Roatix into the serializer's clock input
*
* Ports: ip in   inputs, DC-coupled from dcc (common mode ~0.79*vdd: 0.95 V at tt)
*        op on   outputs to the serializer's latch clock pair (100 um of wire a side)
*        ibias   carries vbn, the replica-bias gate voltage of the CML unit tail
*        vdd vss supplies
*
* CML unit convention (bias.sp header): unit tail sg13_lv_nmos w=4u l=0.26u at vbn
* = 100 uA, unit load R_u = rppd w=0.5u l=6.8u (~3.6 kohm), a stage of m units has
* tail m units and loads R_u/m (m unit resistors in parallel), switching pair 1u/unit.
* Swing 0.3*vdd per side at DC, ~0.72 V differential peak-to-peak at 1.2 V.
* MOS junction areas and perimeters are left 0: the kit computes them from w, l, ng.
* Nets inside the cell are shorter than a cell: no wire estimate here.
* Measured: benches/cmlbuf.sp (sine drive 0.3 V a side) 814 / 789 / 832 mV p-p at
* 4 GHz at tt / slow / fast, 2.96 mW at tt; in the chain (benches/dcc.sp, tt) 633 mV.
*
.subckt cmlbuf ip in op on ibias vdd vss
XRLP vdd op vss rppd w=0.5u l=6.8u b=0 m=24             ; R_u/24 = 150 ohm: with ~60 fF of load the pole is ~18 GHz
XRLN vdd on vss rppd w=0.5u l=6.8u b=0 m=24
XM1 on ip cs vss sg13_lv_nmos w=24u l=0.13u             ; 1u per unit; Vgs ~0.66 V leaves the tail 0.29 V (0.25 V slow)
XM2 op in cs vss sg13_lv_nmos w=24u l=0.13u
XMT cs ibias vss vss sg13_lv_nmos w=4u l=0.26u m=24    ; 24 CML units = 2.4 mA (2.9 mW)
.ends cmlbuf
