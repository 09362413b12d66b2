* cml2cmos: Roatix CML (1 GHz, from the second cmldiv2) to rail-to-rail CMOS

.subckt cml2cmos ip in o vdd vss
* AC coupling and self-bias
* An rppd from each inverter's output to its input holds the input at the
* inverter's own trip point, which pulls the duty towards 50 % at every corner.
XCA ip a cap_cmim w=5u l=5u              ; 37.5 fF: ~0.88 of the input swing reaches the gate
XCB in b cap_cmim w=5u l=5u
XRA xa a vss rppd w=0.5u l=90u b=0       ; ~47 kohm self-bias: high-pass ~90 MHz
XRB xb b vss rppd w=0.5u l=90u b=0
* first inverters: class-A amplifiers at their trip point (~70 uA each), gain ~5
XPA1 xa a vdd vdd sg13_lv_pmos w=1u l=0.13u
XNA1 xa a vss vss sg13_lv_nmos w=0.5u l=0.13u
XPB1 xb b vdd vdd sg13_lv_pmos w=1u l=0.13u
XNB1 xb b vss vss sg13_lv_nmos w=0.5u l=0.13u
* second inverters: same P/N ratio, so the same trip point as the first
XPA2 ya xa vdd vdd sg13_lv_pmos w=2u l=0.13u
XNA2 ya xa vss vss sg13_lv_nmos w=1u l=0.13u
XPB2 yb xb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNB2 yb xb vss vss sg13_lv_nmos w=1u l=0.13u
* output: ya has ip's polarity (two inversions); two more keep o = ip
* The duty of o follows ip's own single-ended shape; tspcdiv8 uses only its
* rising edges.
XPA3 za ya vdd vdd sg13_lv_pmos w=2u l=0.13u
XNA3 za ya vss vss sg13_lv_nmos w=1u l=0.13u
XPA4 o za vdd vdd sg13_lv_pmos w=4u l=0.13u    ; drives tspcdiv8's clock gates and wire
XNA4 o za vss vss sg13_lv_nmos w=2u l=0.13u
* dummy load on yb, so the chain on in loads the divider like the one on ip
* (a cross-coupled tie between the chains latched at the slow corner)
XPDM zd yb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNDM zd yb vss vss sg13_lv_nmos w=1u l=0.13u
.ends cml2cmos
