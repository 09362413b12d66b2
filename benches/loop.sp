* Roatix loop bench: the whole loop on transistors, the loop filter in d_cosim
*
* Every analog block is the transistor subcircuit of circuits/ joined by
* circuits/roatix_core.sp; the loop filter (rtl/dlf.sv) acts through d_cosim
* (benches/dlf_cosim.sp). The bench adds only what is not the IP: the supply,
* the 125 MHz reference through 50 ohm with real edges, the serializer's clock
* input (benches/fixtures/serload.sp), and the logic's other outputs that are
* not built yet (band register, divider reset, gear, DCC trim and chop),
* written by benches/roatix_bench.py into stim.spice.
*
* The run stops at tpre, just before the reference edge that starts the loop,
* and aligns: from fb's last two rising edges and the reference buffer's delay
* it predicts the fb edge that meets that reference edge and delays the
* reference's pulse source (Vrefp) so that fb is e0 late, then releases the
* filter's reset (Vrstn) after that edge and sets the gear shift (Vgear).
* Nothing before tpre depends on the alignment, so one run does what a pre-run
* and a run did. With tjump_off > 0 it stops once more and delays the
* reference by jump (a reference phase step).
*
* Parameters (params.spice): tstop, tmax, the alignment's tpre, tloop0 (the
* first loop edge's source time before alignment), tsrc_last (the source edge
* before it), e0, tgear_off, tjump_off, jump, the end tend_off (counted from
* the first loop edge at ref) and the supply-current window tpow0_off..tpow1_off;
* the other offsets count from the first loop edge at the source.
* Writes wave.txt (wrdata: ref, fb, tank, prop, early, code and fractional
* bits) and prints align_delta_ns, align_tbuf_ns, align_per_ns and idd_ma.
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.include root/benches/dlf_cosim.sp
.param tstop=40n tmax=5p tp0=0.52 tn0=0.48
.param tpre=25.5n tloop0=26n tsrc_last=18n e0=110p tgear_off=-1 tjump_off=-1 jump=0
.param tend_off=-1
.param tpow0_off=0 tpow1_off=8n tper=8n tedge=100p
.include params.spice

Vdd vdd 0 {vdd}
.include stim.spice

Xcore refin ref early fb cnt b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq rstb en t0 t1 t2 t3 t4 t5 tsgn chop dec sp sn vdd 0 roatix_core
* the search's counter input in the logic (not built yet)
Xlcnt cnt 0 cparasitic c=3f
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
+ v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(fh) v(fq) i(vdd)
.tran 0.1p {tstop} 0 {tmax}
.csparam tpre={tpre}
.csparam tloop0={tloop0}
.csparam tsrc_last={tsrc_last}
.csparam e0={e0}
.csparam tgear_off={tgear_off}
.csparam tjump_off={tjump_off}
.csparam jump={jump}
.csparam tend_off={tend_off}
.csparam tpow0_off={tpow0_off}
.csparam tpow1_off={tpow1_off}
.csparam tper={tper}
.csparam tedge={tedge}
.csparam vddv={vdd}

.control
* ngspice cuts trtol from 7 to 1 in any deck with an 'A' device (here d_cosim);
* 7 again, as in the DCO bench that sets the lock code at the same tmax: at 1 the
* NMOS tank's swing to ground held the step near 6.2 ps and the run took 70 % more steps
set xtrtol=7
* ---- up to just before the first loop edge
stop when time = $&tpre
run
let vh = vddv / 2
let a_tref = -1
let a_tfb1 = -1
let a_tfb0 = -1
meas tran a_tref when v(ref)=$&vh rise=last
meas tran a_tfb1 when v(fb)=$&vh rise=last
let a_td0 = a_tfb1 - 1.5 * tper
meas tran a_tfb0 when v(fb)=$&vh rise=1 td=$&a_td0
let a_per = a_tfb1 - a_tfb0
let a_ok = 1
if a_tref < 0 | a_tfb1 < 0 | a_tfb0 < 0
  echo "ERROR: alignment: no reference or fb edge before the loop starts"
  let a_ok = 0
end
if abs(a_per - tper) > 0.05 * tper
  echo "ERROR: alignment: fb period $&a_per, far from the reference period"
  let a_ok = 0
end

* ---- the fb edge that meets the first loop edge, and the reference delay
let a_tbuf = a_tref - tsrc_last
let a_after = tloop0 + a_tbuf + e0 + 0.2e-9
let a_k = ceil((a_after - a_tfb1) / a_per)
let a_tfb = a_tfb1 + a_k * a_per
let a_delta = a_tfb - e0 - a_tbuf - tloop0
if a_delta < 0 | a_delta >= tper
  echo "ERROR: alignment: reference delay $&a_delta out of range"
  let a_ok = 0
end

if a_ok > 0
  let t_start = tloop0 + a_delta
  let a_pw = tper / 2 - tedge
  alter @vrefp[pulse] = [ 0 $&vddv $&t_start $&tedge $&tedge $&a_pw $&tper ]
  * the filter leaves its preset 1 ns after the first loop edge reaches ref
  let a_trst = t_start + a_tbuf + 1e-9
  alter @vrstn[pulse] = [ 0 $&vddv $&a_trst $&tedge $&tedge 1 2 ]
  if tgear_off > 0
    let a_tgear = t_start + tgear_off
    alter @vgear[pulse] = [ 0 $&vddv $&a_tgear $&tedge $&tedge 1 2 ]
  end
  let align_delta_ns = a_delta * 1e9
  let align_tbuf_ns = a_tbuf * 1e9
  let align_per_ns = a_per * 1e9
  echo "align_delta_ns = $&align_delta_ns"
  echo "align_tbuf_ns = $&align_tbuf_ns"
  echo "align_per_ns = $&align_per_ns"
  if tjump_off > 0
    let a_tjump = t_start + tjump_off
    stop when time = $&a_tjump
    resume
    let a_tref2 = t_start + jump
    alter @vrefp[pulse] = [ 0 $&vddv $&a_tref2 $&tedge $&tedge $&a_pw $&tper ]
  end

  * ---- the loop, to tend_off after the first loop edge at ref (else tstop)
  if tend_off > 0
    let a_tend = t_start + a_tbuf + tend_off
    stop when time = $&a_tend
  end
  resume
  rusage all
  set wr_singlescale
  set wr_vecnames
  option numdgt=15
  wrdata wave.txt v(ref) v(fb) v(xcore.tp) v(xcore.tn) v(xcore.prop) v(early) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(fh) v(fq)
  let idd = -i(vdd)
  let iavg = -1
  let tpow0 = t_start + tpow0_off
  let tpow1 = t_start + tpow1_off
  meas tran iavg avg idd from=$&tpow0 to=$&tpow1
  if iavg > 0
    let idd_ma = iavg * 1e3
    echo "idd_ma = $&idd_ma"
  else
    echo "ERROR: loop bench: supply current not measured"
  end
end
.endc
.end
