* dco_fine: fine-tuning MOS-varactor array of the Roatix DCO

* One fine unit: f = 1 adds ~1 LSB.
* Varactor: sg13_lv_nmos, source and drain on the tank, gate on the driver output
* g, bulk on vss. g = vdd (f = 1) inverts the channel (high capacitance), g = 0
* (f = 0) depletes it (low). The gate is on the driver, not on the tank: the
* NMOS-only core holds the tank near 0.5 V while oscillating (0.70 V in the
* complementary core), where a gate on the tank is barely inverted with its
* source at 0 V (fine range 11.3 MHz at band 31 at slow); turned round, the
* channel sees vdd - 0.5 V (14.8 MHz).
* l=0.14u, not the minimum: the channel's share of the capacitance grows and the
* overlap and junctions do not, so the range grows ~15 % with no fixed load. At
* l=0.13u the fine range at ss, 1.14 V, -40 C was 1.20 band steps (overlap 0.197
* band, crossing run); at 0.14 the DCO deck reads 18.3 against 16.0 MHz at band 0.
* Use rfmode=0. The kit's RF card (rfmode=1) widens the charge model by 0.48 um
* (dwq), so its 0.15 um minimum device swings like 0.86 um here, and its
* non-quasi-static nodes made the transistor loop five times slower for a
* negligible correction at this length and 4 GHz. svaricap is not used: it stops
* a transient above 50 C.
.subckt dco_fine_unit tp tn f vdd vss
XMn fb f vss vss sg13_lv_nmos w=0.3u l=0.13u    ; two inverters, so f = 1 puts g at vdd
XMp fb f vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XMn2 g fb vss vss sg13_lv_nmos w=0.3u l=0.13u   ; own driver a unit: the varactors' f0 currents
XMp2 g fb vdd vdd sg13_lv_pmos w=0.45u l=0.13u  ; cancel at g, so its size hardly matters to Q
XVp tp g tp vss sg13_lv_nmos w=0.86u l=0.14u rfmode=0   ; one LSB (~0.4 MHz at band 0, tt) with XVn
XVn tn g tn vss sg13_lv_nmos w=0.86u l=0.14u rfmode=0
.ends dco_fine_unit
*
* One prop half-unit on tank node t: p = 1 removes ~1/2 LSB. One inverter, so
* that p = 1 puts g at 0 V (low capacitance).
.subckt dco_fine_prop t p vdd vss
XM1n g p vss vss sg13_lv_nmos w=0.3u l=0.13u
XM1p g p vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XV t g t vss sg13_lv_nmos w=0.86u l=0.14u rfmode=0    ; half a fine unit: p0 and p1 make one LSB
.ends dco_fine_prop
*
* One fractional unit (half or quarter): a fine unit with narrower varactors,
* one on each tank node like the fine unit, so its driver node g stays quiet.
* The integral's smallest step is then a quarter LSB, at most a third of the prop
* step at every corner.
.subckt dco_fine_frac tp tn f vdd vss params: wv=0.43u
XMn fb f vss vss sg13_lv_nmos w=0.3u l=0.13u     ; the fine unit's drivers: g carries only even
XMp fb f vdd vdd sg13_lv_pmos w=0.45u l=0.13u    ; harmonics, so their size hardly matters
XMn2 g fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMp2 g fb vdd vdd sg13_lv_pmos w=0.45u l=0.13u
XVp tp g tp vss sg13_lv_nmos w={wv} l=0.14u rfmode=0
XVn tn g tn vss sg13_lv_nmos w={wv} l=0.14u rfmode=0
.ends dco_fine_frac
*
.subckt dco_fine tp tn f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq p0 p1 vdd vss
* 64 thermometer units: a code only adds identical units, so monotonic by construction
XU0 tp tn f0 vdd vss dco_fine_unit
XU1 tp tn f1 vdd vss dco_fine_unit
XU2 tp tn f2 vdd vss dco_fine_unit
XU3 tp tn f3 vdd vss dco_fine_unit
XU4 tp tn f4 vdd vss dco_fine_unit
XU5 tp tn f5 vdd vss dco_fine_unit
XU6 tp tn f6 vdd vss dco_fine_unit
XU7 tp tn f7 vdd vss dco_fine_unit
XU8 tp tn f8 vdd vss dco_fine_unit
XU9 tp tn f9 vdd vss dco_fine_unit
XU10 tp tn f10 vdd vss dco_fine_unit
XU11 tp tn f11 vdd vss dco_fine_unit
XU12 tp tn f12 vdd vss dco_fine_unit
XU13 tp tn f13 vdd vss dco_fine_unit
XU14 tp tn f14 vdd vss dco_fine_unit
XU15 tp tn f15 vdd vss dco_fine_unit
XU16 tp tn f16 vdd vss dco_fine_unit
XU17 tp tn f17 vdd vss dco_fine_unit
XU18 tp tn f18 vdd vss dco_fine_unit
XU19 tp tn f19 vdd vss dco_fine_unit
XU20 tp tn f20 vdd vss dco_fine_unit
XU21 tp tn f21 vdd vss dco_fine_unit
XU22 tp tn f22 vdd vss dco_fine_unit
XU23 tp tn f23 vdd vss dco_fine_unit
XU24 tp tn f24 vdd vss dco_fine_unit
XU25 tp tn f25 vdd vss dco_fine_unit
XU26 tp tn f26 vdd vss dco_fine_unit
XU27 tp tn f27 vdd vss dco_fine_unit
XU28 tp tn f28 vdd vss dco_fine_unit
XU29 tp tn f29 vdd vss dco_fine_unit
XU30 tp tn f30 vdd vss dco_fine_unit
XU31 tp tn f31 vdd vss dco_fine_unit
XU32 tp tn f32 vdd vss dco_fine_unit
XU33 tp tn f33 vdd vss dco_fine_unit
XU34 tp tn f34 vdd vss dco_fine_unit
XU35 tp tn f35 vdd vss dco_fine_unit
XU36 tp tn f36 vdd vss dco_fine_unit
XU37 tp tn f37 vdd vss dco_fine_unit
XU38 tp tn f38 vdd vss dco_fine_unit
XU39 tp tn f39 vdd vss dco_fine_unit
XU40 tp tn f40 vdd vss dco_fine_unit
XU41 tp tn f41 vdd vss dco_fine_unit
XU42 tp tn f42 vdd vss dco_fine_unit
XU43 tp tn f43 vdd vss dco_fine_unit
XU44 tp tn f44 vdd vss dco_fine_unit
XU45 tp tn f45 vdd vss dco_fine_unit
XU46 tp tn f46 vdd vss dco_fine_unit
XU47 tp tn f47 vdd vss dco_fine_unit
XU48 tp tn f48 vdd vss dco_fine_unit
XU49 tp tn f49 vdd vss dco_fine_unit
XU50 tp tn f50 vdd vss dco_fine_unit
XU51 tp tn f51 vdd vss dco_fine_unit
XU52 tp tn f52 vdd vss dco_fine_unit
XU53 tp tn f53 vdd vss dco_fine_unit
XU54 tp tn f54 vdd vss dco_fine_unit
XU55 tp tn f55 vdd vss dco_fine_unit
XU56 tp tn f56 vdd vss dco_fine_unit
XU57 tp tn f57 vdd vss dco_fine_unit
XU58 tp tn f58 vdd vss dco_fine_unit
XU59 tp tn f59 vdd vss dco_fine_unit
XU60 tp tn f60 vdd vss dco_fine_unit
XU61 tp tn f61 vdd vss dco_fine_unit
XU62 tp tn f62 vdd vss dco_fine_unit
XU63 tp tn f63 vdd vss dco_fine_unit
* the integral's half and quarter LSB
XH tp tn fh vdd vss dco_fine_frac wv=0.43u    ; half the fine unit's width
XQ tp tn fq vdd vss dco_fine_frac wv=0.215u   ; a quarter of it
* 2 prop half-units (both from bbpd.prop): p0 on tp, p1 on tn, together one LSB
* that raises f, with the tank balanced
XP0 tp p0 vdd vss dco_fine_prop
XP1 tn p1 vdd vss dco_fine_prop
.ends dco_fine
