* Roatix loop bench: the whole loop on transistors, the loop filter in d_cosim
*
* Every analog block is the transistor subcircuit of circuits/ joined by
* circuits/roatix_core.sp; the loop filter (rtl/dlf.sv) acts through d_cosim
* (benches/dlf_cosim.sp). The bench adds only what is not the IP: the supply,
* the 125 MHz reference through 50 ohm with real edges, the serializer's clock
* input (benches/fixtures/serload.sp), and the logic's other outputs that are
* not built yet (band register, divider reset, gear, DCC trim and chop),
* written by benches/loop.py into stim.spice as constant or timed sources.
*
* Parameters (params.spice): tstop, tmax (largest step: 50 steps a DCO cycle),
* tsave (start of the saved window).
* Writes wave.txt (wrdata: ref, fb, tank, prop, early, code bits) and prints
* the mean supply current over the window that loop.py names.
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.include root/benches/dlf_cosim.sp
.param tstop=40n tmax=5p tp0=0.62 tn0=0.58 tpow0=30n tpow1=40n
.include params.spice

Vdd vdd 0 {vdd}
.include stim.spice

Xcore refin ref early fb b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ rstb en t0 t1 t2 t3 t4 t5 tsgn chop dec sp sn vdd 0 roatix_core
* The serializer clock input has its own supply: its current is not the IP's.
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload

* A small differential kick on the tank starts the oscillation at once; the
* dividers start from the tank's first swings.
.ic v(xcore.tp)={tp0} v(xcore.tn)={tn0}
* The AC-coupled clock gates of the CML dividers are held only by an rppd at DC:
* an initial guess keeps the operating point's first Newton steps regular.
.nodeset v(xcore.xtl.xd1.ckp)={0.85*vdd} v(xcore.xtl.xd1.ckn)={0.85*vdd}
+ v(xcore.xtl.xd2.ckp)={0.85*vdd} v(xcore.xtl.xd2.ckn)={0.85*vdd}
* KLU factors the matrix (about 10 % faster here; transient only, no .noise).
* tspcdiv8 has stack nodes with no DC path while both series devices are off;
* at -40 C the operating point needs 100 pA/V to ground on every node (10 Gohm:
* a 2 fF node decays in 20 us, far beyond any clock period here).
.options method=trap numdgt=15 rshunt=1e10 klu
.save v(refin) v(ref) v(fb) v(xcore.tp) v(xcore.tn) v(xcore.prop) v(early)
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) i(vdd)
.tran 0.1p {tstop} 0 {tmax}
.csparam tpow0={tpow0}
.csparam tpow1={tpow1}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata wave.txt v(ref) v(fb) v(xcore.tp) v(xcore.tn) v(xcore.prop) v(early) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
let idd = -i(vdd)
let iavg = -1
meas tran iavg avg idd from=$&tpow0 to=$&tpow1
if iavg > 0
  let idd_ma = iavg * 1e3
  echo "idd_ma = $&idd_ma"
else
  echo "ERROR: loop bench: supply current not measured"
end
.endc
.end
