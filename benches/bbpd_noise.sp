* bbpd_noise bench: input-referred noise of the bbpd's StrongARM at its balance
* point, for model/noise_budget.py.
* ref is held high (evaluating, tail on) and fb and fbb sit at their crossing,
* vdd/2, with fbb mirroring fb about it (a differential input, referred to fb).
* The StrongARM then rests at its metastable point (o1 = o2), where the
* decision is made. .noise from the output pair o1 - o2 back to fb gives the
* input-referred density, written to bbpd_noise.txt (frequency,
* inoise_spectrum, onoise_spectrum in V/rtHz). Prints o1_v, o2_v; fails when
* the outputs are not balanced or the noise run made no plot.
.include header.spice
.include cells.spice
.param fstart=1meg fstop=1t
.include params.spice

Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Vmid mid 0 {vdd/2}
Vfb fb 0 dc {vdd/2} ac 1
Efbb fbb mid fb mid -1
Xpd ref fb fbb prop early vdd 0 bbpd
* loads as in benches/bbpd.sp, lumped: prop to the two prop units and its
* route, early to one logic input and its route
Xwp prop 0 cparasitic c=8f
Xwe early 0 cparasitic c=13f

.csparam fstart={fstart}
.csparam fstop={fstop}

.control
set noaskquit
set numdgt=10
op
let o1_v = v(xpd.o1)
let o2_v = v(xpd.o2)
let unbalance = abs(o1_v - o2_v)
print o1_v
print o2_v
noise v(xpd.o1, xpd.o2) vfb dec 20 $&fstart $&fstop
* the one noise run makes noise1 (densities) and noise2 (integrated)
strcmp made $curplot noise2
if $made <> 0
  echo "ERROR: bbpd_noise: the noise run made no plot"
  quit 1
end
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata bbpd_noise.txt inoise_spectrum onoise_spectrum
if op1.unbalance > 1e-3
  echo "ERROR: bbpd_noise: StrongARM outputs not balanced ($&op1.unbalance V)"
  quit 1
end
quit 0
.endc
.end
