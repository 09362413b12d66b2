* cml2cmos: Roatix CML (1 GHz, 0.3 * vdd per side from the second cmldiv2) to rail-to-rail CMOS
*
* cml2cmos ip in o vdd vss
* Each input is AC-coupled (cap_cmim) into an inverter self-biased at its own trip point by
* an rppd from its output to its input: the inverter's mean output sits at its input bias,
* which pulls its duty towards 50 % whatever the corner's trip point. Two more inverters
* square the edges and drive tspcdiv8. The chain on in is a replica that loads the second
* divider's outputs equally (a cross-coupled tie between the chains was tried: it latched at
* the slow corner). The output o follows ip. No bias current is needed: no vbn pin.
* Known limit (first cut): the duty follows ip's own single-ended shape, 43 % in place at
* the slow corner (see /work/notes/div.md); tspcdiv8 uses only rising edges.
*
* Junction areas and perimeters are left 0: the kit computes them from w and ng.
* All wires inside are shorter than a cell; the route from the second cmldiv2 and the route to
* tspcdiv8 carry their cparasitic where the blocks are joined.

.subckt cml2cmos ip in o vdd vss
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
XPA3 za ya vdd vdd sg13_lv_pmos w=2u l=0.13u
XNA3 za ya vss vss sg13_lv_nmos w=1u l=0.13u
XPA4 o za vdd vdd sg13_lv_pmos w=4u l=0.13u    ; drives tspcdiv8's clock gates and wire
XNA4 o za vss vss sg13_lv_nmos w=2u l=0.13u
* dummy load on yb so both chains see the same load
XPDM zd yb vdd vdd sg13_lv_pmos w=2u l=0.13u
XNDM zd yb vss vss sg13_lv_nmos w=1u l=0.13u
.ends cml2cmos
