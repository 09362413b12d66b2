* Roatix loop bench with the logic: the whole loop on transistors, roatix_ctrl in d_cosim
*
* Every analog block is the transistor subcircuit of circuits/ joined by
* circuits/roatix_core.sp; the whole logic (rtl/roatix_ctrl.sv) acts through
* d_cosim (benches/ctrl_cosim.sp) and drives the band, the fine code and its
* fractional units, the DCC trim and chop. The bench adds the supply, the
* 125 MHz reference through 50 ohm with real edges, the serializer's clock
* input (benches/fixtures/serload.sp), the analog enable, the divider's reset,
* the logic's rst_n and its register writes, written by benches/roatix_bench.py
* into stim.spice. Until the logic's band follows PRESET, the bench holds the
* bank at the preset band (roatix_bench.ctrl_bench_sources says why).
*
* The divider and the DCO are enabled by the bench from the start, and the
* logic's en_bias, en_dco, en_div and div_rst_n drive only a small load: the
* deck's alignment, not the realign, sets the start phase. The realign's own
* edge placement is measured by the divider's bench (R13).
*
* The run stops at tpre, just before the reference edge that starts the loop,
* and aligns as benches/loop.sp does (fb e0 late at that edge, by the delay of
* the reference's pulse source Vrefp). The register writes put the sequencer
* into ACQ at that edge: the filter loads the preset there for the last time
* and moves from the next edge on, as with the reset release of
* benches/loop.sp. The run then goes on until the sequencer's gear rises
* (at most glimit loop edges), and ends nafter cycles after the edge the gear
* rose at, 1 ns after that reference edge.
*
* Parameters (params.spice): tstop, tmax, tpre, tloop0, tsrc_last, e0 as in
* benches/loop.sp; glimit, nafter, and nhold (the supply current is averaged
* from nhold cycles after the gear's edge to the last edge). With untillock=1
* (benches/track.py) the run ends nlock cycles after the reference edge that
* raised the lock flag, nafter cycles after the gear's edge at the latest, and
* prints lock_edge.
* Writes wave.txt (wrdata: refin, ref, fb, tank, prop, early, the code, the
* logic's band, fractional bits, gear, lock) and prints align_delta_ns, align_tbuf_ns,
* align_per_ns, gear_edge and idd_ma.
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.include root/benches/ctrl_cosim.sp
.param tstop=40n tmax=5p tp0=0.52 tn0=0.48
.param tpre=25.5n tloop0=26n tsrc_last=18n e0=110p glimit=100 nafter=34 nhold=3
.param untillock=0 nlock=8
.param tper=8n tedge=100p
.include params.spice

Vdd vdd 0 {vdd}
.include stim.spice

Xcore refin ref early fb cnt b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq rstb en t0 t1 t2 t3 t4 t5 tsgn chop dec sp sn vdd 0 roatix_core

Xctrl ref crst_n fb cnt early dec we re a0 a1 a2 a3
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9
+ f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51
+ f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 cb0 cb1 cb2 cb3 cb4 cb5 fh fq cdiv_rst_n
+ gear t0 t1 t2 t3 t4 t5 tsgn chop cen_bias cen_dco cen_div lock fail r0 r1 r2 r3 r4 r5
+ r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd 0 ctrl_a
* the counter inputs' wiring; the logic's enables and divider reset end in a small load
Xlcnt cnt 0 cparasitic c=3f
Xlrst cdiv_rst_n 0 cparasitic c=3f
Xlenb cen_bias 0 cparasitic c=3f
Xlend cen_dco 0 cparasitic c=3f
Xlenv cen_div 0 cparasitic c=3f
* The serializer clock input has its own supply: its current is not the IP's.
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload

* bench read-out (not IP): the thermometer's code; linear, so it adds no event
Bcode code 0 V = (v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7)
+ + v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15)
+ + v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23)
+ + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31)
+ + v(f32) + v(f33) + v(f34) + v(f35) + v(f36) + v(f37) + v(f38) + v(f39)
+ + v(f40) + v(f41) + v(f42) + v(f43) + v(f44) + v(f45) + v(f46) + v(f47)
+ + v(f48) + v(f49) + v(f50) + v(f51) + v(f52) + v(f53) + v(f54) + v(f55)
+ + v(f56) + v(f57) + v(f58) + v(f59) + v(f60) + v(f61) + v(f62) + v(f63)) / {vdd}
Bband cband 0 V = (v(cb0) + 2 * v(cb1) + 4 * v(cb2) + 8 * v(cb3) + 16 * v(cb4)
+ + 32 * v(cb5)) / {vdd}

* A small differential kick on the tank starts the oscillation at once; the
* dividers start from the tank's first swings.
.ic v(xcore.tp)={tp0} v(xcore.tn)={tn0}
* The AC-coupled clock gates of the CML dividers are held only by an rppd at DC:
* an initial guess keeps the operating point's first Newton steps regular.
.nodeset v(xcore.xtl.xd1.ckp)={0.85*vdd} v(xcore.xtl.xd1.ckn)={0.85*vdd}
+ v(xcore.xtl.xd2.ckp)={0.85*vdd} v(xcore.xtl.xd2.ckn)={0.85*vdd}
* KLU factors the matrix; rshunt keeps tspcdiv8's floating stack nodes
* regular at -40 C (benches/loop.sp).
.options method=trap numdgt=15 rshunt=1e10 klu
.save v(refin) v(ref) v(fb) v(xcore.tp) v(xcore.tn) v(xcore.prop) v(early)
+ v(code) v(cband) v(fh) v(fq) v(gear) v(lock) i(vdd)
.tran 0.1p {tstop} 0 {tmax}
.csparam tpre={tpre}
.csparam tloop0={tloop0}
.csparam tsrc_last={tsrc_last}
.csparam e0={e0}
.csparam glimit={glimit}
.csparam nafter={nafter}
.csparam nhold={nhold}
.csparam untillock={untillock}
.csparam nlock={nlock}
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
  let align_delta_ns = a_delta * 1e9
  let align_tbuf_ns = a_tbuf * 1e9
  let align_per_ns = a_per * 1e9
  echo "align_delta_ns = $&align_delta_ns"
  echo "align_tbuf_ns = $&align_tbuf_ns"
  echo "align_per_ns = $&align_per_ns"

  * ---- until the gear rises, or glimit loop edges and 2 ns
  let t_ref0 = t_start + a_tbuf
  let g_tlim = t_ref0 + glimit * tper + 2e-9
  stop when time = $&g_tlim
  stop when v(gear) gt $&vh
  resume
  let g_n = length(time)
  let g_t = time[g_n - 1]
  let g_v = v(gear)[g_n - 1]
  if g_v > vh
    * the gear rises 0.5 to 1 ns after its reference edge (slow to fast logic)
    let gear_edge = floor((g_t - t_ref0) / tper + 0.5)
    echo "gear_edge = $&gear_edge"
    delete all
    let a_tend = t_ref0 + (gear_edge + nafter) * tper + 1e-9
    stop when time = $&a_tend
    if untillock > 0
      stop when v(lock) gt $&vh
    end
    resume
    if untillock > 0
      let l_n = length(time)
      if v(lock)[l_n - 1] > vh
        let lock_edge = floor((time[l_n - 1] - t_ref0) / tper + 0.5)
        echo "lock_edge = $&lock_edge"
        delete all
        let a_tend = t_ref0 + (lock_edge + nlock) * tper + 1e-9
        stop when time = $&a_tend
        resume
      end
    end
    rusage all
    set wr_singlescale
    set wr_vecnames
    option numdgt=15
    wrdata wave.txt v(refin) v(ref) v(fb) v(xcore.tp) v(xcore.tn) v(xcore.prop) v(early) v(code) v(cband) v(fh) v(fq) v(gear) v(lock)
    let idd = -i(vdd)
    let iavg = -1
    let tpow0 = t_start + (gear_edge + nhold) * tper
    let tpow1 = a_tend - 1e-9 - a_tbuf
    meas tran iavg avg idd from=$&tpow0 to=$&tpow1
    if iavg > 0
      let idd_ma = iavg * 1e3
      echo "idd_ma = $&idd_ma"
    else
      echo "ERROR: loop bench: supply current not measured"
    end
  else
    rusage all
    set wr_singlescale
    set wr_vecnames
    option numdgt=15
    wrdata wave.txt v(refin) v(ref) v(fb) v(xcore.tp) v(xcore.tn) v(xcore.prop) v(early) v(code) v(cband) v(fh) v(fq) v(gear) v(lock)
    echo "ERROR: loop bench: the gear did not shift within $&glimit loop edges"
  end
end
.endc
.end
