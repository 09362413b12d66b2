* dco_isf bench: charge kicks into the Roatix DCO for its impulse sensitivity
* function (model/noise_budget.py places the kicks and reads the phase).
* The tank and its loads are those of benches/dco.sp. stim.spice, written by
* the caller, holds the band, fine (f0..f63, fh, fq) and prop sources and the
* kick source Ikick (short triangular current pulses from tn into tp, each a
* differential charge). Writes isf_wave.txt (time, v(tp), v(tn)) and prints
* kick_count and tstop_ns.
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.param tstop=70n tmax=4p vic=0.01 vcm0=0.50 kicks=0
.include params.spice
.include stim.spice

* supplies
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* the DCO as benches/dco.sp has it
Xbias ibias vbn en vdd 0 bias
Xtank tp tn ibias en b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq pr pr vdd 0 roatix_tank
Xtl tp tn vbn d2p d2n 0 0 0 0 0 0 0 sp sn vdd 0 roatix_tankload
Xc2c d2p d2n clk1g vdd 0 cml2cmos
Xwc2c clk1g 0 cparasitic c=1.5f
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload
.nodeset v(xtl.xd1.ckp)={0.85*vdd} v(xtl.xd1.ckn)={0.85*vdd}
+ v(xtl.xd2.ckp)={0.85*vdd} v(xtl.xd2.ckn)={0.85*vdd}

* start as in benches/dco.sp
.ic v(tp)={vcm0+vic} v(tn)={vcm0-vic}

.options method=trap
.tran 0.1p {tstop} 0 {tmax}
.csparam kicks={kicks}
.csparam tstopv={tstop}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata isf_wave.txt v(tp) v(tn)
let kick_count = kicks
let tstop_ns = tstopv * 1e9
print kick_count
print tstop_ns
.endc
.end
