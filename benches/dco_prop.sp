* dco_prop bench: the prop step in use, toggled by the detector once a reference cycle
*
* The DCO as benches/dco.sp runs it (band, fine, fh, fq), its two prop units driven
* by the detector (circuits/bbpd.sp) as in the loop, through the same 7.5 fF route.
* The bench writes stim.spice: an ideal 125 MHz ref at the detector and fb, fbb
* ramps whose 50 % crossings lie dfb_ps late, then early, then late... of the
* detector's balance point, so its latch toggles prop at f_ref / 2, each time at
* its own resolve time. wave.txt holds v(tp) - v(tn) and v(prop); the bench
* (benches/prop_dyn.py) reads the DCO's mean frequency between consecutive prop
* switches, and the step between prop's two states from their second difference,
* which a slow drift of the tank does not enter.
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.param band=31 fine=32 fh=0 fq=0 tstop=60n tmax=4.5p vic=0.01 vcm0=0.50
.include params.spice

* band bits from the integer band code (b0 = LSB)
.param bb0={band-2*floor(band/2)}
.param bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)}
.param bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param bb5={floor(band/32)-2*floor(band/64)}

* ---- supplies and stimulus (bench only) ----
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vb5 b5 0 {vdd*bb5}
* the integral's half and quarter units
Vfh fh 0 {vdd*fh}
Vfq fq 0 {vdd*fq}
* fine thermometer code: f_i = vdd when i < fine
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

* ---- ref, fb and fbb (stim.spice), the detector and its routes as in roatix_core
.include stim.spice
Xpd ref fb fbb prop early vdd 0 bbpd
Xwref ref 0 cparasitic c=20f
Xwearly early 0 cparasitic c=7.5f
Xwprop prop 0 cparasitic c=7.5f

* ---- the DCO as benches/dco.sp has it: bias, the tank (circuits/roatix_core.sp,
* roatix_tank: coil, core, bank, fine DAC and the tank's routes) and the
* tank's real loads (roatix_tankload: both CML dividers and the DCC path with
* its buffer), the second divider loaded by cml2cmos, the buffer by the
* serializer's clock input (its own supply)
Xbias ibias vbn en vdd 0 bias
Xtank tp tn ibias en b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq prop prop vdd 0 roatix_tank
Xtl tp tn vbn d2p d2n 0 0 0 0 0 0 0 sp sn vdd 0 roatix_tankload
Xc2c d2p d2n clk1g vdd 0 cml2cmos
Xwc2c clk1g 0 cparasitic c=1.5f
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload
.nodeset v(xtl.xd1.ckp)={0.85*vdd} v(xtl.xd1.ckn)={0.85*vdd}
+ v(xtl.xd2.ckp)={0.85*vdd} v(xtl.xd2.ckn)={0.85*vdd}

* ---- start: a small differential initial condition on the tank ----
* Holding tp and tn 2 x vic apart in the operating point puts a current of
* 2 vic / Rs (8 mA for vic = 10 mV) in the coil at t = 0: a deterministic kick
* of a few hundred mV that the core grows to its amplitude within ~2 ns.
* vcm0 is the oscillating common mode (~0.50 V at tt), so the start does not
* step the common mode: a step would kick the bank's inner nodes through Cu
* and they would relax through the 10 kohm bias resistors with tau ~25 ns.
.ic v(tp)={vcm0+vic} v(tn)={vcm0-vic}

* Straight to gmin stepping, as benches/dco.sp.
.options method=trap noopiter
.tran 0.1p {tstop} 0 {tmax}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
let vd = v(tp) - v(tn)
wrdata wave.txt vd v(prop)
echo "ran_dco_prop = 1"
.endc
.end
