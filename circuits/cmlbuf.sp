* cmlbuf: CML clock driver of Roatix into the serializer's clock input
.subckt cmlbuf ip in op on ibias vdd vss
* inputs DC-coupled from dcc (~0.95 V at tt); ibias carries vbn, the tail gate voltage
XRLP vdd op vss rppd w=0.5u l=6.8u b=0 m=24             ; R_u/24 = 150 ohm: with ~60 fF of load the pole is ~18 GHz
XRLN vdd on vss rppd w=0.5u l=6.8u b=0 m=24
XM1 on ip cs vss sg13_lv_nmos w=24u l=0.13u             ; 1u per unit; Vgs ~0.66 V leaves the tail 0.29 V (0.25 V slow)
XM2 op in cs vss sg13_lv_nmos w=24u l=0.13u
XMT cs ibias vss vss sg13_lv_nmos w=4u l=0.26u m=24    ; 24 CML units = 2.4 mA (2.9 mW)
.ends cmlbuf
