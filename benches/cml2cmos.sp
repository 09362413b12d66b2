* cml2cmos bench: 1 GHz CML differential input (ksw*vdd per side, 0.3 nominal, top at vdd,
* 150 ps edges, through 720 ohm a side: the second divider's load R_u/5) -> cml2cmos ->
* tspcdiv8 (running, fb/fbb/cnt loaded as in its own bench). Prints duty_pct of o (high time
* over period), tpd_ps (input differential zero crossing, rising, to o rising at vdd/2),
* trise_ps / tfall_ps of o (20-80 %), power_mw of cml2cmos alone.
.include header.spice
.include cells.spice
.param fin=1 tedge=150p rs=720 dutyin=0.5 ksw=0.3
.include params.spice

Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vss vss 0 0
.param tper={1n/fin}
.param vhi={vdd} vlo={(1-ksw)*vdd}
Vp sp 0 pulse({vlo} {vhi} {tper/4} {tedge} {tedge} {dutyin*tper-tedge} {tper})
Vn sn 0 pulse({vhi} {vlo} {tper/4} {tedge} {tedge} {dutyin*tper-tedge} {tper})
Rp sp ip {rs}
Rn sn in {rs}
XCW1 ip vss cparasitic c=5f     ; route from the second cmldiv2, ~30 um
XCW2 in vss cparasitic c=5f
XC ip in o vdd1 vss cml2cmos
XCW3 o vss cparasitic c=5f      ; route to tspcdiv8, ~30 um
XD o fb fbb cnt vdd vdd vss tspcdiv8
XL1 fb vss cparasitic c=23f     ; bbpd StrongARM, counter and ~100 um of wire
XL2 fbb vss cparasitic c=20f
XL3 cnt vss cparasitic c=18f    ; search counter and ~100 um of wire

.option method=trap
* tspcdiv8 has stack nodes with no DC path while both series devices are off (e.g. between
* the clock and data NMOS of the precharge stage with the clock low); at the fast corner
* (-40 C, no junction leakage) the operating point then fails: 100 pA/V to ground on every
* node (10 Gohm, a 2 fF node decays in 20 us) keeps it defined without touching function
.option rshunt=1e10
.csparam tper={tper}
.tran {tper/200} {20*tper} 0 {tper/200}

.control
set noaskquit
run
rusage all
let ok = 1
let vh = v(vdd)[0] / 2
let t0 = 10 * tper
let idiff = v(ip) - v(in)
meas tran tr1 when v(o)=$&vh rise=1 td=$&t0
meas tran tr2 when v(o)=$&vh rise=5 td=$&t0
meas tran tfl when v(o)=$&vh fall=1 td=$&tr1
let tq = tr2 - tper
meas tran tin when idiff=0 rise=1 td=$&tq
let v20 = 0.2 * v(vdd)[0]
let v80 = 0.8 * v(vdd)[0]
* edges measured whole: each starts after the opposite edge's 50 % crossing
meas tran ra when v(o)=$&v20 rise=1 td=$&tfl
meas tran rb when v(o)=$&v80 rise=1 td=$&tfl
meas tran fa when v(o)=$&v80 fall=1 td=$&tr1
meas tran fbx when v(o)=$&v20 fall=1 td=$&tr1
meas tran idd avg i(vdd1) from=$&tr1 to=$&tr2
if length(tr1) < 1 | length(tr2) < 1 | length(tfl) < 1 | length(tin) < 1 | length(ra) < 1 | length(rb) < 1 | length(fa) < 1 | length(fbx) < 1 | length(idd) < 1
  echo "ERROR: a measure failed"
  let ok = 0
end
if ok > 0
  let per = (tr2 - tr1) / 4
  let duty_pct = 100 * (tfl - tr1) / per
  let period_ratio = per / tper
  let tpd_ps = (tr2 - tin) * 1e12
  let trise_ps = (rb - ra) * 1e12
  let tfall_ps = (fbx - fa) * 1e12
  let power_mw = -idd * v(vdd)[0] * 1e3
  echo "duty_pct = $&duty_pct"
  echo "period_ratio = $&period_ratio"
  echo "tpd_ps = $&tpd_ps"
  echo "trise_ps = $&trise_ps"
  echo "tfall_ps = $&tfall_ps"
  echo "power_mw = $&power_mw"
end
.endc
.end
