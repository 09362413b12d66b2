* refbuf bench: 125 MHz reference through 50 ohm into refbuf with its real loads.
* Prints tpd_ps (refin 50 % falling to ref 50 % rising), trise_ps, tfall_ps
* (10-90 %), duty_pct, period_ns, power_mw (refbuf's supply only), and, from
* .noise at the DC operating point (every stage self-biased at its trip point),
* an ESTIMATE of the added jitter, jitter_fs_est: each stage's own rms noise at
* its output over that output's slope through its bias level on the edge that
* makes ref rise (the bbpd's sampling edge), root-sum-square over the three
* stages (jit_a_fs, jit_b_fs, jit_ref_fs). Fails when any measure fails.
.include header.spice
.include cells.spice
* Reference source: 125 MHz trapezoid, vsw peak-to-peak, te 0-100 % edges
* (10-90 % = 0.8 te = 100 ps), 50 % duty, behind rs. It starts at its mean value
* in the middle of a rising edge, so the coupling capacitor is charged to its
* steady state at t = 0 and the bench needs no settling cycles.
.param rs=50 vsw=0.8 te=125p tper=8n
.param cwire_bbpd=10f cwire_logic=20f clogic=10f
.include params.spice
.param vl={vdd/2-vsw/2} vh={vdd/2+vsw/2} vm={vdd/2}

Vdd vdd 0 {vdd}
* refbuf's own supply, for its power figure
Vddr vddr 0 {vdd}
* (written out cycle by cycle, no repeat form)
Vsrc src 0 dc {vm} ac 1 pwl(0 {vm} {te/2} {vh} {tper/2-te/2} {vh} {tper/2+te/2} {vl}
+ {tper-te/2} {vl} {tper+te/2} {vh} {1.5*tper-te/2} {vh} {1.5*tper+te/2} {vl}
+ {2*tper-te/2} {vl} {2*tper+te/2} {vh} {2.5*tper-te/2} {vh} {2.5*tper+te/2} {vl}
+ {3*tper-te/2} {vl} {3*tper+te/2} {vh})
* source resistance of the reference generator (not IP)
Rsrc src refin {rs}

Xrb refin ref vddr 0 refbuf

* ---- loads on ref ----
* wire from refbuf to the bbpd and dccsense clock inputs: ~50 um at 0.2 fF/um
Xw1 ref 0 cparasitic c={cwire_bbpd}
* the bbpd's clock input (a real bbpd, its data inputs tied off)
Xpd ref vdd 0 p1 e1 vdd 0 bbpd
* dccsense's clock input: same StrongARM, latch and flop as bbpd (architecture),
* so a second bbpd stands for it
Xds ref vdd 0 p2 e2 vdd 0 bbpd
* prop/early loads of the two stand-ins (they do not toggle: inputs tied)
Xlp1 p1 0 cparasitic c=8f
Xlp2 p2 0 cparasitic c=8f
* wire to the logic's clock-tree root: ~100 um at 0.2 fF/um, lumped on ref
Xw2 ref 0 cparasitic c={cwire_logic}
* the logic's clock-tree root input, ~10 fF (stand-in for the synthesised buffer)
Xcl ref 0 cparasitic c={clogic}

.option method=trap
.control
set noaskquit
set noise_ok = 0
* DC operating point: every stage at its trip point
op
let va0 = v(xrb.a)
let vb0 = v(xrb.b)
let vr0 = v(ref)
let vg0 = v(xrb.g1)
set va0s = "$&va0"
set vb0s = "$&vb0"
set vr0s = "$&vr0"
echo "op: g1 $&vg0 a $&va0 b $&vb0 ref $&vr0"
* Transient: three and a quarter reference cycles, step capped at 3.9 ps
* (checked: edges, slopes and power agree with a 0.97 ps cap within 0.3 ps and
* 1 %; a 19.7 ps cap was 4 ps off on the edges; a round 5 ps cap stopped
* ngspice with "timestep too small" at the final time point).
tran 1p 26.4n 0 3.9p
rusage all
let fail = 0
let vddv = v(vdd)[0]
let half = vddv/2
let vm = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
* sentinels: a failed measure keeps the sentinel and counts as a failure
let tpd = -1
let tr = -1
let tf = -1
let thi = -1
let tper_m = -1
let iavg = 1
let ta = -1
let tb = -1
let trr = -1
* refin falls through its mean at 12 ns (cycle 2); ref rises in response
meas tran tpd trig v(refin) val=$&vm fall=2 targ v(ref) val=$&half rise=2
* edges of cycle 2: ref rises near 12.1 ns, falls near 16.1 ns, rises near 20.1 ns
meas tran tr trig v(ref) val=$&v10 rise=1 td=11n targ v(ref) val=$&v90 rise=1 td=11n
meas tran tf trig v(ref) val=$&v90 fall=1 td=15n targ v(ref) val=$&v10 fall=1 td=15n
meas tran thi trig v(ref) val=$&half rise=1 td=11n targ v(ref) val=$&half fall=1 td=15n
meas tran tper_m trig v(ref) val=$&half rise=1 td=11n targ v(ref) val=$&half rise=1 td=19n
* refbuf's supply current over two whole cycles (8 to 24 ns)
meas tran iavg avg i(vddr) from=8n to=24n
* slopes at the bias-level crossings on the sampling edge of ref (ref rising:
* a rising, b falling) in cycle 2
* slope from the two crossings 20 mV either side of the bias level
let va_lo = $va0s - 0.02
let va_hi = $va0s + 0.02
let vb_lo = $vb0s - 0.02
let vb_hi = $vb0s + 0.02
let vr_lo = $vr0s - 0.02
let vr_hi = $vr0s + 0.02
meas tran ta trig v(xrb.a) val=$&va_lo rise=1 td=11n targ v(xrb.a) val=$&va_hi rise=1 td=11n
meas tran tb trig v(xrb.b) val=$&vb_hi fall=1 td=11n targ v(xrb.b) val=$&vb_lo fall=1 td=11n
meas tran trr trig v(ref) val=$&vr_lo rise=1 td=11n targ v(ref) val=$&vr_hi rise=1 td=11n
let sa = 0.04/ta
let sb = -0.04/tb
let sr = 0.04/trr
if tpd = -1
  let fail = fail + 1
end
if tr = -1
  let fail = fail + 1
end
if tf = -1
  let fail = fail + 1
end
if thi = -1
  let fail = fail + 1
end
if tper_m = -1
  let fail = fail + 1
end
if iavg = 1
  let fail = fail + 1
end
if ta = -1
  let fail = fail + 1
end
if tb = -1
  let fail = fail + 1
end
if trr = -1
  let fail = fail + 1
end
let tpd_ps = tpd*1e12
let trise_ps = tr*1e12
let tfall_ps = tf*1e12
let duty_pct = 100*thi/tper_m
let period_ns = tper_m*1e9
let power_mw = -iavg*vddv*1e3
let slope_a = sa*1e-9
let slope_b = -sb*1e-9
let slope_ref = sr*1e-9
* Noise at the operating point, 10 kHz to 100 GHz (white noise folds into the
* sampled band; 10 kHz is the lower edge of the jitter integration band).
* Added jitter, estimated stage by stage: each stage's own output noise over
* the slope of its output at its bias level, root-sum-square over the stages.
* Stage 1 owns everything at node a (its devices, the feedback rppd, the
* coupling capacitor and the 50 ohm source). Stages 2 and 3 own the noise of
* their own devices at their outputs (summed from the per-device components of
* the noise summary); their outputs' total noise also carries stage 1's noise
* amplified by the small-signal gain, which would count stage 1 twice.
noise v(xrb.a) vsrc dec 10 10k 100g
* each noise run must have made its own plot (noise2, noise4, noise6)
strcmp pl1 $curplot noise2
let noise_a_uv = onoise_total*1e6
let jit_a_fs = 1e15*onoise_total/tran1.sa
echo "noise_a_uv = $&noise_a_uv"
echo "jit_a_fs = $&jit_a_fs"
* (removed so that a noise run that does not happen cannot reuse it)
unlet onoise_total
noise v(xrb.b) vsrc dec 10 10k 100g 1
strcmp pl2 $curplot noise4
let s2 = 0
foreach dev xm2n.nsg13_lv_nmos xm2p.nsg13_lv_pmos
  foreach c flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let s2 = s2 + onoise_total_n.xrb.{$dev}_{$c}^2
  end
end
let noise_b_own_uv = sqrt(s2)*1e6
let noise_b_uv = onoise_total*1e6
let jit_b_fs = -1e9*noise_b_own_uv/tran1.sb
echo "noise_b_uv = $&noise_b_uv"
echo "noise_b_own_uv = $&noise_b_own_uv"
echo "jit_b_fs = $&jit_b_fs"
* (removed so that a noise run that does not happen cannot reuse it)
unlet onoise_total
noise v(ref) vsrc dec 10 10k 100g 1
strcmp pl3 $curplot noise6
let s3 = 0
foreach dev xm3n.nsg13_lv_nmos xm3p.nsg13_lv_pmos
  foreach c flicker ibd ibs idid ididedge igd igig igs rbulk rdrain rgate rjund rjuns rsource rwell
    let s3 = s3 + onoise_total_n.xrb.{$dev}_{$c}^2
  end
end
let noise_ref_own_uv = sqrt(s3)*1e6
let noise_ref_uv = onoise_total*1e6
let jit_ref_fs = 1e9*noise_ref_own_uv/tran1.sr
echo "noise_ref_uv = $&noise_ref_uv"
echo "noise_ref_own_uv = $&noise_ref_own_uv"
echo "jit_ref_fs = $&jit_ref_fs"
let jitter_fs_est = sqrt(noise2.jit_a_fs^2 + noise4.jit_b_fs^2 + jit_ref_fs^2)
* an estimate, not a simulated jitter
echo "jitter_fs_est = $&jitter_fs_est"
* the noise part passed only if every term came out positive (a missing
* vector leaves the condition false)
if (noise2.jit_a_fs gt 0) and (noise4.jit_b_fs gt 0) and (jit_ref_fs gt 0)
  set noise_ok = 1
end
if $pl1 <> 0
  set noise_ok = 0
end
if $pl2 <> 0
  set noise_ok = 0
end
if $pl3 <> 0
  set noise_ok = 0
end
echo "tpd_ps = $&tran1.tpd_ps"
echo "trise_ps = $&tran1.trise_ps"
echo "tfall_ps = $&tran1.tfall_ps"
echo "duty_pct = $&tran1.duty_pct"
echo "period_ns = $&tran1.period_ns"
echo "power_mw = $&tran1.power_mw"
echo "slope_a_v_per_ns = $&tran1.slope_a"
echo "slope_b_v_per_ns = $&tran1.slope_b"
echo "slope_ref_v_per_ns = $&tran1.slope_ref"
if tran1.fail > 0
  echo "ERROR: $&tran1.fail refbuf measures failed"
  quit 1
end
if $noise_ok = 0
  echo "ERROR: the noise analysis gave no jitter estimate"
  quit 1
end
quit 0
.endc
.end
