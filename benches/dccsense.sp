* dccsense bench: decisions near 50 %, the reading of soft clocks, the filter
*
* Part A drives 4 GHz clocks at 50 - dd and 50 + dd % (chop 0, then 1 from 60 ns) and
* checks the sign of the last three decisions in each chop state (sense_ok).
* Part R drives soft clocks whose halves differ in shape, sp - sn = A sin(wt) +
* B sin(2wt + phi) with a 2w common mode, and compares the crossing duty of sp - sn
* with the duty that mean(lp - ln) implies between the limiter's own levels, over the
* same 16 whole cycles (reading_err_pct, the worst of three shapes).
* Part C gives the filter's 4 GHz ripple and f3db_mhz (.ac), and settle_ns, the time a
* full-scale step takes to stay within 0.1 % (ref held low, so no kickback).
* Every measure starts from a sentinel; ERROR when one fails, and beyond 64 ns of
* settling or -75 dB of ripple.
.include header.spice
.include cells.spice
.param dd_pct=0.2 vcm=1.02 vse=0.32 tr_s=40p rs=150 duty_pct=50 refon=1 chop0=0
.param part=0 ampl=0.315 b_rel=0.2 phi_deg=0 cm2=0.03 vstp=0.3
.include params.spice
.param tper=250p
.param pw={duty_pct/100*tper - tr_s}
.param w0={2*3.14159265358979/tper}
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
* reference: 125 MHz, rail to rail, 50 ps edges, through 50 ohm; rising at 2 + 8k ns
Vref ref0 0 PULSE(0 {vdd*refon} 2n 50p 50p 3.95n 8n)
Rref ref0 ref 50
* chop: Part A 0 -> 1 at 60 ns; otherwise held at chop0
Vchop chop 0 PULSE({chop0*vdd} {((part==0)+(part!=0)*chop0)*vdd} 60n 50p 50p 10u 20u)
* part 0: Part A clocks; part 1: Part R soft clocks; part 2: step / ac at DC
Vpa pa 0 PULSE({vcm-vse/2} {vcm+vse/2} 0 {tr_s} {tr_s} {pw} {tper})
Vpn pn 0 PULSE({vcm+vse/2} {vcm-vse/2} 0 {tr_s} {tr_s} {pw} {tper})
Vstp stp 0 PWL(0 {-vstp} 10n {-vstp} 10.05n {vstp})
Vac acs 0 DC 0 AC 1
Bvd vds 0 V = ampl*sin(w0*time + 0.3) + b_rel*ampl*sin(2*w0*time + 0.6 + phi_deg*3.14159265358979/180)
Bsp sp0 0 V = (part==0)*v(pa) + (part==1)*(vcm + cm2*sin(2*w0*time) + 0.5*v(vds)) + (part==2)*(vcm + 0.5*v(stp) + 0.5*v(acs))
Bsn sn0 0 V = (part==0)*v(pn) + (part==1)*(vcm + cm2*sin(2*w0*time) - 0.5*v(vds)) + (part==2)*(vcm - 0.5*v(stp) - 0.5*v(acs))
Rsp sp0 sp {rs}
Rsn sn0 sn {rs}
Cwp sp 0 20f
Cwn sn 0 20f
Xs sp sn ref chop dec vdds 0 dccsense
.ic v(xs.f1p)={vdd/2} v(xs.f1n)={vdd/2} v(xs.f2p)={vdd/2} v(xs.f2n)={vdd/2}
.control
option sparse
set ok = 1
set rbad = 0
* ---------------- Part A ----------------
alterparam part = 0
foreach side -1 1
  alterparam duty_pct = {50 + $side * dd_pct}
  reset
  tran 5p 106n 0 5p
  rusage all
  let k = 0
  let d0 = 0
  let d1 = 0
  foreach tr 49.9e-9 57.9e-9 65.9e-9 89.9e-9 97.9e-9 105.9e-9
    let dv = -1e30
    meas tran dv find v(dec) at=$tr
    if dv eq -1e30
      echo "ERROR: dec at $tr not measured"
    end
    let bit = dv gt 0.6
    if k lt 3
      let d0 = d0 + bit
    else
      let d1 = d1 + bit
    end
    let k = k + 1
  end
  if d0 gt 0 and d0 lt 3
    echo "ERROR: chop 0 decisions disagree ($&d0 of 3)"
  end
  if d1 gt 0 and d1 lt 3
    echo "ERROR: chop 1 decisions disagree ($&d1 of 3)"
  end
  let e0 = d0 / 3
  let e1 = d1 / 3
  if $side lt 0
    echo "decA_c0 = $&e0"
    echo "decA_c1 = $&e1"
    if e0 ne 0 or e1 ne 1
      set ok = 0
    end
  else
    echo "decB_c0 = $&e0"
    echo "decB_c1 = $&e1"
    if e0 ne 1 or e1 ne 0
      set ok = 0
    end
    let isen = -1e30
    meas tran isen avg i(vdds) from=10n to=106n
    if isen eq -1e30
      echo "ERROR: sensor current not measured"
    end
    let pwu = -1e6 * isen * v(vdds)[0]
    echo "power_uw = $&pwu"
  end
end
echo "sense_ok = $ok"
if $ok eq 0
  echo "ERROR: a decision has the wrong sign"
end
* ---------------- Part R ----------------
alterparam part = 1
alterparam duty_pct = 50
alterparam refon = 0
set errw = 0
set sidx = 1
foreach ph -90 0 90
  alterparam phi_deg = $ph
  reset
  tran 1p 7n 0 1p
  rusage all
  let vd = v(sp) - v(sn)
  let vl = v(xs.lp) - v(xs.ln)
  * the first rising crossing after 2 ns, then 16 whole cycles
  let tr0 = -1e30
  meas tran tr0 when vd=0 rise=1 td=2n
  if tr0 eq -1e30
    echo "ERROR: no rising crossing of sp - sn after 2 ns"
  end
  let thi = 0
  let tst = tr0
  let n = 0
  while n lt 16
    let tf = -1e30
    let tr = -1e30
    meas tran tf when vd=0 fall=1 td=$&tst
    meas tran tr when vd=0 rise=1 td=$&tf
    if tf eq -1e30 or tr eq -1e30
      echo "ERROR: a crossing of cycle $&n not measured"
    end
    let thi = thi + tf - tst
    let tst = tr
    let n = n + 1
  end
  let xd = 100 * thi / (tst - tr0)
  let ml = -1e30
  let vh = -1e30
  let hi = -1e30
  let lo = -1e30
  meas tran ml avg vl from=$&tr0 to=$&tst
  meas tran vh avg v(vdds) from=$&tr0 to=$&tst
  meas tran hi max v(xs.lp) from=$&tr0 to=$&tst
  meas tran lo min v(xs.lp) from=$&tr0 to=$&tst
  if ml eq -1e30 or vh eq -1e30 or hi eq -1e30 or lo eq -1e30
    echo "ERROR: Part R mean or levels not measured"
  end
  let rd = 100 * (0.5 + ml / (2 * (hi - lo)))
  let er = rd - xd
  echo "xduty_s$sidx = $&xd"
  echo "read_s$sidx = $&rd"
  echo "reading_err_s$sidx = $&er"
  echo "lp_hi_s$sidx = $&hi"
  echo "lp_lo_s$sidx = $&lo"
  let ew = $errw
  if abs(er) gt abs(ew)
    set errw = "$&er"
  end
  let sw = hi - lo
  set swv = "$&sw"
  let sx = $sidx + 1
  set sidx = "$&sx"
end
echo "swing_v = $swv"
echo "reading_err_pct = $errw"
* the budget is 0.1 % (architecture, duty budget); a miss is printed, not failed,
* so the other parts still report
let ew = $errw
let over = abs(ew) gt 0.1
echo "reading_over_budget = $&over"
* ---------------- Part C ----------------
alterparam part = 2
alterparam refon = 0
alterparam vstp = 0
reset
ac dec 50 1meg 10g
let hf = mag((v(xs.f2p) - v(xs.f2n)) / (v(xs.lp) - v(xs.ln)))
let hdb = db(hf)
let f4 = -1e30
let f3 = -1e30
meas ac f4 find hdb at=4e9
meas ac f3 when hdb=-3.0103
if f4 eq -1e30 or f3 eq -1e30
  echo "ERROR: filter response not measured"
end
let f3m = f3 / 1e6
echo "ripple_4g_db = $&f4"
echo "f3db_mhz = $&f3m"
alterparam vstp = 0.3
reset
tran 20p 150n 0 20p
let fd = v(xs.f2p) - v(xs.f2n)
let f0 = -1e30
let f1 = -1e30
meas tran f0 find fd at=9.9n
meas tran f1 find fd at=149.9n
if f0 eq -1e30 or f1 eq -1e30
  echo "ERROR: filter step end points not measured"
end
let tol = 1e-3 * abs(f1 - f0)
let er = abs(fd - f1)
let ts = -1e30
meas tran ts when er=$&tol fall=last
if ts eq -1e30
  echo "ERROR: filter step settling not measured"
end
let tsn = (ts - 10n) * 1e9
let fsv = f1 - f0
echo "step_v = $&fsv"
echo "settle_ns = $&tsn"
if tsn gt 64
  echo "ERROR: filter settles slower than 64 ns (half the decision interval)"
end
if f4 gt -75
  echo "ERROR: 4 GHz ripple above -75 dB"
end
.endc
.end
