* dco_margin bench: the DCO's start-up margin at rest, |G_neg| / G_tank at resonance
*
* The tank and its loads as in benches/dco.sp, with the core behind sense sources:
* tank_split.spice is roatix_tank (circuits/roatix_core.sp) with the core's tank
* pins on cp, cn and its supply on cvdd, written by benches/roatix_bench.py. The
* operating point is the joint one at rest (no kick, no .ic). An AC current across
* tp, tn then gives the total differential admittance, the sense sources the
* core's share, and the rest is the tank's: coil, bank, fine units, wires and every
* load of roatix_tankload.
* Writes margin.txt (frequency, G_core, G_tank, B_total, B_core in S, differential)
* and prints the core's rest point: tap_v (the coil's centre tap), itail_ma (the core's
* supply current), vcm_v.
*
* Parameters (params.spice overrides): band, fine, fh, fq, prop, fstart, fstop, npts.
*
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.include tank_split.spice
.param band=31 fine=32 fh=0 fq=0 prop=0 fstart=2.5e9 fstop=6.5e9 npts=801
.include params.spice
* band bits from the integer band code (b0 = LSB)
.param bb0={band-2*floor(band/2)}
.param bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)}
.param bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param bb5={floor(band/32)-2*floor(band/64)}

* ---- supplies and codes (bench only) ----
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vb5 b5 0 {vdd*bb5}
Vfh fh 0 {vdd*fh}
Vfq fq 0 {vdd*fq}
Vpr pr 0 {vdd*prop}
Vf0 f0 0 {vdd*min(1,max(0,fine-0))}
Vf1 f1 0 {vdd*min(1,max(0,fine-1))}
Vf2 f2 0 {vdd*min(1,max(0,fine-2))}
Vf3 f3 0 {vdd*min(1,max(0,fine-3))}
Vf4 f4 0 {vdd*min(1,max(0,fine-4))}
Vf5 f5 0 {vdd*min(1,max(0,fine-5))}
Vf6 f6 0 {vdd*min(1,max(0,fine-6))}
Vf7 f7 0 {vdd*min(1,max(0,fine-7))}
Vf8 f8 0 {vdd*min(1,max(0,fine-8))}
Vf9 f9 0 {vdd*min(1,max(0,fine-9))}
Vf10 f10 0 {vdd*min(1,max(0,fine-10))}
Vf11 f11 0 {vdd*min(1,max(0,fine-11))}
Vf12 f12 0 {vdd*min(1,max(0,fine-12))}
Vf13 f13 0 {vdd*min(1,max(0,fine-13))}
Vf14 f14 0 {vdd*min(1,max(0,fine-14))}
Vf15 f15 0 {vdd*min(1,max(0,fine-15))}
Vf16 f16 0 {vdd*min(1,max(0,fine-16))}
Vf17 f17 0 {vdd*min(1,max(0,fine-17))}
Vf18 f18 0 {vdd*min(1,max(0,fine-18))}
Vf19 f19 0 {vdd*min(1,max(0,fine-19))}
Vf20 f20 0 {vdd*min(1,max(0,fine-20))}
Vf21 f21 0 {vdd*min(1,max(0,fine-21))}
Vf22 f22 0 {vdd*min(1,max(0,fine-22))}
Vf23 f23 0 {vdd*min(1,max(0,fine-23))}
Vf24 f24 0 {vdd*min(1,max(0,fine-24))}
Vf25 f25 0 {vdd*min(1,max(0,fine-25))}
Vf26 f26 0 {vdd*min(1,max(0,fine-26))}
Vf27 f27 0 {vdd*min(1,max(0,fine-27))}
Vf28 f28 0 {vdd*min(1,max(0,fine-28))}
Vf29 f29 0 {vdd*min(1,max(0,fine-29))}
Vf30 f30 0 {vdd*min(1,max(0,fine-30))}
Vf31 f31 0 {vdd*min(1,max(0,fine-31))}
Vf32 f32 0 {vdd*min(1,max(0,fine-32))}
Vf33 f33 0 {vdd*min(1,max(0,fine-33))}
Vf34 f34 0 {vdd*min(1,max(0,fine-34))}
Vf35 f35 0 {vdd*min(1,max(0,fine-35))}
Vf36 f36 0 {vdd*min(1,max(0,fine-36))}
Vf37 f37 0 {vdd*min(1,max(0,fine-37))}
Vf38 f38 0 {vdd*min(1,max(0,fine-38))}
Vf39 f39 0 {vdd*min(1,max(0,fine-39))}
Vf40 f40 0 {vdd*min(1,max(0,fine-40))}
Vf41 f41 0 {vdd*min(1,max(0,fine-41))}
Vf42 f42 0 {vdd*min(1,max(0,fine-42))}
Vf43 f43 0 {vdd*min(1,max(0,fine-43))}
Vf44 f44 0 {vdd*min(1,max(0,fine-44))}
Vf45 f45 0 {vdd*min(1,max(0,fine-45))}
Vf46 f46 0 {vdd*min(1,max(0,fine-46))}
Vf47 f47 0 {vdd*min(1,max(0,fine-47))}
Vf48 f48 0 {vdd*min(1,max(0,fine-48))}
Vf49 f49 0 {vdd*min(1,max(0,fine-49))}
Vf50 f50 0 {vdd*min(1,max(0,fine-50))}
Vf51 f51 0 {vdd*min(1,max(0,fine-51))}
Vf52 f52 0 {vdd*min(1,max(0,fine-52))}
Vf53 f53 0 {vdd*min(1,max(0,fine-53))}
Vf54 f54 0 {vdd*min(1,max(0,fine-54))}
Vf55 f55 0 {vdd*min(1,max(0,fine-55))}
Vf56 f56 0 {vdd*min(1,max(0,fine-56))}
Vf57 f57 0 {vdd*min(1,max(0,fine-57))}
Vf58 f58 0 {vdd*min(1,max(0,fine-58))}
Vf59 f59 0 {vdd*min(1,max(0,fine-59))}
Vf60 f60 0 {vdd*min(1,max(0,fine-60))}
Vf61 f61 0 {vdd*min(1,max(0,fine-61))}
Vf62 f62 0 {vdd*min(1,max(0,fine-62))}
Vf63 f63 0 {vdd*min(1,max(0,fine-63))}

* ---- the DCO of benches/dco.sp, its core split off the tank
Xbias ibias vbn en vdd 0 bias
Xtank tp tn cp cn cvdd ibias en b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq pr pr vdd 0 tank_split
Xtl tp tn vbn d2p d2n 0 0 0 0 0 0 0 sp sn vdd 0 roatix_tankload
Xc2c d2p d2n clk1g vdd 0 cml2cmos
Xwc2c clk1g 0 cparasitic c=1.5f
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload
* Straight to gmin stepping: at slow, 27 C the first Newton step of the joint
* operating point was singular in the bias block, which the runner rejects.
.option noopiter
.nodeset v(xtl.xd1.ckp)={0.85*vdd} v(xtl.xd1.ckn)={0.85*vdd}
+ v(xtl.xd2.ckp)={0.85*vdd} v(xtl.xd2.ckn)={0.85*vdd}

* core sense: tank to core pins, and the core's own supply
Vsp tp cp 0
Vsn tn cn 0
Vcore vdd cvdd 0
* differential drive: 1 A AC into tp and out of tn
Iac tn tp 0 ac 1

.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam npts={npts}

.control
op
let tap_v = v(xtank.ct)
let itail_ma = i(vcore) * 1e3
let vcm_v = (v(tp) + v(tn)) / 2
print tap_v
print itail_ma
print vcm_v
ac lin $&npts $&fstart $&fstop
let vd = v(tp) - v(tn)
let ycore = (i(vsp) - i(vsn)) / 2 / vd
let ytot = 1 / vd
let g_core = real(ycore)
let g_tank = real(ytot - ycore)
let b_total = imag(ytot)
let b_core = imag(ycore)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata margin.txt g_core g_tank b_total b_core
.endc
.end
