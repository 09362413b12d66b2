* cmlbuf: limiting CML clock driver of Roatix into the serializer's clock input
*
* Three limiting stages ahead of the driver square the corrector's soft clock, so the
* serializer sees a clock whose mean and crossing agree (R26): the sensor reads the
* mean and the serializer the crossing. One stage (the driver alone) left the mean
* 22 mV off at the 50 % crossing, 1.9 % of duty, at 42 and 58 % in.
.subckt cmlbuf ip in op on ibias vdd vss
* inputs DC-coupled from dcc (~0.95 V at tt); ibias carries vbn, the tail gate voltage
* ---- limiting stages: 6 CML units each (0.6 mA), 0.36 V a side as every CML stage
XRAP vdd ap vss rppd w=0.5u l=6.8u b=0 m=6              ; R_u/6 = 600 ohm
XRAN vdd an vss rppd w=0.5u l=6.8u b=0 m=6
XMA1 an ip csa vss sg13_lv_nmos w=18u l=0.13u           ; 3u a unit: gain ~2.5 a stage; 18u loads dcc less than the driver's 24u did
XMA2 ap in csa vss sg13_lv_nmos w=18u l=0.13u
XMAT csa ibias vss vss sg13_lv_nmos w=4u l=0.26u m=6   ; 6 CML units
XRBP vdd bp vss rppd w=0.5u l=6.8u b=0 m=6              ; second stage as the first
XRBN vdd bn vss rppd w=0.5u l=6.8u b=0 m=6
XMB1 bn ap csb vss sg13_lv_nmos w=18u l=0.13u
XMB2 bp an csb vss sg13_lv_nmos w=18u l=0.13u
XMBT csb ibias vss vss sg13_lv_nmos w=4u l=0.26u m=6
XRCP vdd cp vss rppd w=0.5u l=6.8u b=0 m=6              ; third stage: with two, 2 mV of mean was left at 58 % in
XRCN vdd cn vss rppd w=0.5u l=6.8u b=0 m=6
XMC1 cn bp csc vss sg13_lv_nmos w=18u l=0.13u
XMC2 cp bn csc vss sg13_lv_nmos w=18u l=0.13u
XMCT csc ibias vss vss sg13_lv_nmos w=4u l=0.26u m=6
* ---- driver
XRLP vdd op vss rppd w=0.5u l=6.8u b=0 m=24             ; R_u/24 = 150 ohm: with ~60 fF of load the pole is ~18 GHz
XRLN vdd on vss rppd w=0.5u l=6.8u b=0 m=24
XM1 on cp cs vss sg13_lv_nmos w=24u l=0.13u             ; 1u per unit; Vgs ~0.66 V leaves the tail 0.29 V (0.25 V slow)
XM2 op cn cs vss sg13_lv_nmos w=24u l=0.13u
XMT cs ibias vss vss sg13_lv_nmos w=4u l=0.26u m=24    ; 24 CML units = 2.4 mA (2.9 mW)
.ends cmlbuf
