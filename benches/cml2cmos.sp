* cml2cmos bench: sine from the second divider's source impedance, at 1.0 and 1.15 GHz
.include header.spice
.include cells.spice
.param fin=1 fhi=1.15 swing=0.2 rs=720
.include params.spice

* source: swing p-p a side with its top at vdd, as the second cmldiv2's rppd loads
* give it, through their resistance (720 ohm a side)
Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vss vss 0 0
Vp sp 0 sin({vdd-swing/2} {swing/2} {fin*1e9} 0 0 0) ac 0.5
Vn sn 0 sin({vdd-swing/2} {swing/2} {fin*1e9} 0 0 180) ac 0.5 180
Rp sp ip {rs}
Rn sn in {rs}
XCW1 ip vss cparasitic c=5f     ; route from the second cmldiv2, ~30 um
XCW2 in vss cparasitic c=5f

XC ip in o vdd1 vss cml2cmos

* load: tspcdiv8 running, its outputs loaded as in the PLL
XCW3 o vss cparasitic c=5f      ; route to tspcdiv8, ~30 um
XD o fb fbb cnt vdd vdd vss tspcdiv8
XL1 fb vss cparasitic c=23f     ; bbpd StrongARM, counter and ~100 um of wire
XL2 fbb vss cparasitic c=20f
XL3 cnt vss cparasitic c=18f    ; search counter and ~100 um of wire

.option method=trap
* tspcdiv8 has stack nodes with no DC path while both series devices are off; at the
* fast corner (-40 C, no junction leakage) the operating point then fails: 10 Gohm from
* every node to ground keeps it defined without touching function
.option rshunt=1e10
* The same stack nodes make the first Newton step and gmin stepping fail at ff, 1.14 V,
* 27 C (tspcdiv8 alone with its clock held at 0 V fails alike); source stepping finds
* the point, so gmin stepping is skipped.
.option gminsteps=0
.csparam fin={fin}
.csparam fhi={fhi}

* gain1 is the first stage's gain at fhi: the peak-to-peak of its differential output
* over that of the differential input at the pins (so the input coupling's loss is in
* it), read over the last 8 of 20 sine cycles. It is the large-signal gain on this sine;
* gain1_lo is the same at fin, and gain1_ac the small-signal gain at the operating
* point at fhi. duty_pct (fin) and duty_hi_pct (fhi) are o's high time over its period.
* tpd_ps runs from the input's differential rising zero crossing to o rising at vdd/2,
* and power_mw is cml2cmos alone, both at fin.
.control
set noaskquit
set ok = 1

* small-signal gain at the operating point, at fhi
let fac = fhi * 1e9
ac lin 1 $&fac $&fac
let gain1_ac = abs(v(xc.s1p) - v(xc.s1n)) / abs(v(ip) - v(in))
echo "gain1_ac = $&gain1_ac"

foreach k 0 1
  if $k = 0
    alterparam fin=$&fin
    let fx = fin
  else
    alterparam fin=$&fhi
    let fx = fhi
  end
  set fxv = "$&fx"
  reset
  let tper = 1e-9 / $fxv
  let tstep = tper / 200
  let t0 = 12 * tper
  let tstop = 20 * tper
  tran $&tstep $&tstop 0 $&tstep
  if $k = 0
    rusage all
  end
  let tper = 1e-9 / $fxv
  let t0 = 12 * tper
  let tstop = 20 * tper
  let vddv = v(vdd)[0]
  let vh = vddv / 2
  let v20 = 0.2 * vddv
  let v80 = 0.8 * vddv

  * first stage's gain on the sine
  let d0 = v(ip) - v(in)
  let d1 = v(xc.s1p) - v(xc.s1n)
  let dimax = 0
  let dimin = 0
  let domax = 0
  let domin = 0
  let pmax = 0
  let pmin = 0
  meas tran dimax max d0 from=$&t0 to=$&tstop
  meas tran dimin min d0 from=$&t0 to=$&tstop
  meas tran domax max d1 from=$&t0 to=$&tstop
  meas tran domin min d1 from=$&t0 to=$&tstop
  meas tran pmax max v(ip) from=$&t0 to=$&tstop
  meas tran pmin min v(ip) from=$&t0 to=$&tstop

  * duty and period of o
  let tr1 = -1
  let tr2 = -1
  let tfl = -1
  meas tran tr1 when v(o)=$&vh rise=1 td=$&t0
  meas tran tr2 when v(o)=$&vh rise=5 td=$&t0
  meas tran tfl when v(o)=$&vh fall=1 td=$&tr1
  if tr1 < 0 | tr2 < 0 | tfl < 0 | dimax - dimin <= 0 | domax - domin <= 0 | pmax - pmin <= 0
    echo "ERROR: a measure failed at point $k"
    set ok = 0
  else
    let per = (tr2 - tr1) / 4
    let period_ratio = per / tper
    if abs(period_ratio - 1) > 0.01
      echo "ERROR: o does not follow the input at point $k (period ratio $&period_ratio)"
      set ok = 0
    end
    let gain1 = (domax - domin) / (dimax - dimin)
    let duty_pct = 100 * (tfl - tr1) / per
    let vin_pp_mv = (pmax - pmin) * 1e3
    if $k = 0
      echo "gain1_lo = $&gain1"
      echo "duty_pct = $&duty_pct"
      echo "period_ratio = $&period_ratio"
      echo "vin_pp_mv = $&vin_pp_mv"
    else
      echo "gain1 = $&gain1"
      echo "duty_hi_pct = $&duty_pct"
      echo "period_ratio_hi = $&period_ratio"
    end
  end

  * delay, edges and power at fin
  if $k = 0 & $ok = 1
    let tq = tr2 - tper
    let tin = -1
    let ra = -1
    let rb = -1
    let fa = -1
    let fbx = -1
    let idd = 1
    meas tran tin when d0=0 rise=1 td=$&tq
    meas tran ra when v(o)=$&v20 rise=1 td=$&tfl
    meas tran rb when v(o)=$&v80 rise=1 td=$&tfl
    meas tran fa when v(o)=$&v80 fall=1 td=$&tr1
    meas tran fbx when v(o)=$&v20 fall=1 td=$&tr1
    meas tran idd avg i(vdd1) from=$&tr1 to=$&tr2
    if tin < 0 | ra < 0 | rb < 0 | fa < 0 | fbx < 0 | idd >= 0
      echo "ERROR: a measure failed at point $k"
      set ok = 0
    else
      let tpd_ps = (tr2 - tin) * 1e12
      let trise_ps = (rb - ra) * 1e12
      let tfall_ps = (fbx - fa) * 1e12
      let power_mw = -idd * vddv * 1e3
      echo "tpd_ps = $&tpd_ps"
      echo "trise_ps = $&trise_ps"
      echo "tfall_ps = $&tfall_ps"
      echo "power_mw = $&power_mw"
    end
  end
end
.endc
.end
