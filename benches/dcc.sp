* dcc bench: tank-like 4 GHz input with a duty error -> dcc (trim) -> cmlbuf ->
* serializer clock input (fixture), with dccsense on that input.
*
* Stimulus (not IP): a differential 4 GHz clock with duty duty_in_pct, 0.6 V +- 0.4 V
* a side (the tank's ~0.8 V differential peak about vdd/2), 70 ps edges (the slope
* of the tank's sine at its crossing), through rsrc a side; 50 um of wire from the
* tank to dcc (10 fF a side). vbn from the bias block (en = 1, its DCO current into
* a diode like dco_core's), 200 um of vbn route (40 fF). 20 um from dcc to cmlbuf
* (4 fF a side). ref: 125 MHz rail to rail, 50 ps edges, through 50 ohm; rising at
* 2 + 8k ns. chop = 0 until 60 ns, then 1.
* Trim: integer -63..63 -> sign-magnitude (tsgn = 1 for trim < 0, magnitude |trim|);
* trim > 0 raises the duty.
*
* Main case (params duty_in_pct, trim), 106 ns: out_duty_pct (crossings of
* cp - cn over 16 whole cycles from 60 ns), swing_mvpp (p-p of cp - cn there),
* dec_c0 (decisions at the ref edges of 42 and 50 ns) and dec_c1 (82 and 90 ns,
* after the two decisions that follow the chop change are discarded), power_mw of
* dcc + cmlbuf + dccsense over 10 ref cycles, cin_ff (dcc's input capacitance a
* side at 4 GHz, .ac at the operating point).
* The sensor's filter nodes start at the common mode (.ic): the run skips the
* filter's power-up charge, not the settling of the duty's own difference.
* Checks (checks = 1): short runs (12 ns, 8 cycles from 9.5 ns, 7 input-coupling
* time constants): 50 % at trim 0 within 0.3 % of 50; trim +63 and -63 move it
* 10 to 14 % each way (step_pct = range / 126); inputs of 42 and 58 %: the code
* predicted from the step, then one code at a time until the error changes sign;
* the better code must leave |duty - 50| <= 0.15 %. Full runs at 50 % and trim +4
* and -4 (~0.75 % each way): dec must be 1/0 (chop 0/1) above 50 % and 0/1 below.
* checks_ok = 1 when all hold.
* Every measure starts from a sentinel; a measure that fails prints ERROR.
* .nodeset on vbn: without it the bias block's operating point can pass through a
* "singular matrix" warning (gmin stepping), which benches/ngrun.py rejects.
* Cost (tt): 3.3 ms a step; main case ~1.7 min, with checks ~7 min.
.include header.spice
.include cells.spice
.include root/benches/fixtures/serload.sp
.param duty_in_pct=50 trim=0 tr_in=70p rsrc=100 fin=4g checks=1
.include params.spice
.param tper={1/fin}
.param tsg={trim<0 ? 1 : 0}
.param mag={abs(trim)}
.param b0={floor(mag/1)-2*floor(mag/2)} b1={floor(mag/2)-2*floor(mag/4)} b2={floor(mag/4)-2*floor(mag/8)}
.param b3={floor(mag/8)-2*floor(mag/16)} b4={floor(mag/16)-2*floor(mag/32)} b5={floor(mag/32)-2*floor(mag/64)}
.param pw={duty_in_pct/100*tper - tr_in}
* supplies: one per measured block, one for the rest
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}
Vdds vdds 0 {vdd}
Ven en 0 {vdd}
* parameter readback for the control script
Vpchk pchk 0 {checks}
* bias block and its routes
Xbias ibd vbn en vdd 0 bias
.nodeset v(vbn)=0.56
XMdum ibd ibd 0 0 sg13_lv_nmos w=8u l=1u
XWvbn vbn 0 cparasitic c=40f
* tank-like input
Vsp sp0 0 PULSE({vdd/2-0.4} {vdd/2+0.4} 0 {tr_in} {tr_in} {pw} {tper}) AC 0.5
Vsn sn0 0 PULSE({vdd/2+0.4} {vdd/2-0.4} 0 {tr_in} {tr_in} {pw} {tper}) AC 0.5 180
Rsp sp0 tp {rsrc}
Rsn sn0 tn {rsrc}
XWtp tp 0 cparasitic c=10f
XWtn tn 0 cparasitic c=10f
Vip tp tpi 0
* trim bits (CMOS levels from the logic)
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}
Vt4 t4 0 {b4*vdd}
Vt5 t5 0 {b5*vdd}
Vts tsgn 0 {tsg*vdd}
Xdcc tpi tn dp dn t0 t1 t2 t3 t4 t5 tsgn vbn vddd 0 dcc
XWd1 dp 0 cparasitic c=4f
XWd2 dn 0 cparasitic c=4f
Xbuf dp dn cp cn vbn vddb 0 cmlbuf
Xser cp cn vdd 0 serload
* sensor at the serializer input
Vref ref0 0 PULSE(0 {vdd} 2n 50p 50p 3.95n 8n)
Rref ref0 ref 50
Vchop chop 0 PULSE(0 {vdd} 60n 50p 50p 10u 20u)
Xsen cp cn ref chop dec vdds 0 dccsense
.ic v(xsen.f1p)=1.02 v(xsen.f1n)=1.02 v(xsen.f2p)=1.02 v(xsen.f2n)=1.02
.control
option sparse
* ---- input capacitance of dcc a side at 4 GHz
ac lin 1 4g 4g
let yin = i(vip) / v(tpi)
let cin = 1e15 * imag(yin) / (2 * pi * 4e9)
let cinr = real(cin)
echo "cin_ff = $&cinr"
* ---- main case
tran 5p 106n 0 5p
rusage all
let vd = v(cp) - v(cn)
let r1 = -1e30
let r17 = -1e30
meas tran r1 when vd=0 rise=1 td=60n
meas tran r17 when vd=0 rise=17 td=60n
if r1 eq -1e30 or r17 eq -1e30
  echo "ERROR: crossings not found"
end
let hs = 0
let k = 1
while k le 16
  let rk = -1e30
  let fk = -1e30
  meas tran rk when vd=0 rise=$&k td=60n
  meas tran fk when vd=0 fall=1 td=$&rk
  if rk eq -1e30 or fk eq -1e30
    echo "ERROR: crossing $&k not found"
  end
  let hs = hs + fk - rk
  let k = k + 1
end
let duty = 100 * hs / (r17 - r1)
echo "out_duty_pct = $&duty"
let vmx = -1e30
let vmn = -1e30
meas tran vmx max vd from=$&r1 to=$&r17
meas tran vmn min vd from=$&r1 to=$&r17
if vmx eq -1e30 or vmn eq -1e30
  echo "ERROR: swing not measured"
end
let sw = 1000 * (vmx - vmn)
echo "swing_mvpp = $&sw"
let id = -1e30
let ib = -1e30
let is = -1e30
meas tran id avg i(vddd) from=18n to=98n
meas tran ib avg i(vddb) from=18n to=98n
meas tran is avg i(vdds) from=18n to=98n
if id eq -1e30 or ib eq -1e30 or is eq -1e30
  echo "ERROR: supply currents not measured"
end
let pd = -1000 * id * v(vddd)[0]
let pb = -1000 * ib * v(vddb)[0]
let ps = -1000 * is * v(vdds)[0]
let pt = pd + pb + ps
echo "power_dcc_mw = $&pd"
echo "power_cmlbuf_mw = $&pb"
echo "power_dccsense_mw = $&ps"
echo "power_mw = $&pt"
* decisions: made at 42/50 (chop 0) and 82/90 ns (chop 1), read before the next edge
let dsum0 = 0
let dsum1 = 0
let k = 0
foreach trd 49.9e-9 57.9e-9 89.9e-9 97.9e-9
  let dv = -1e30
  meas tran dv find v(dec) at=$trd
  if dv eq -1e30
    echo "ERROR: dec at $trd not measured"
  end
  if k lt 2
    let dsum0 = dsum0 + (dv gt 0.6)
  else
    let dsum1 = dsum1 + (dv gt 0.6)
  end
  let k = k + 1
end
let dec0 = dsum0 / 2
let dec1 = dsum1 / 2
echo "dec_c0 = $&dec0"
echo "dec_c1 = $&dec1"
* ---------------- checks ----------------
* Each tran opens a new plot and hides the vectors of the one before, so the state
* of the checks is kept in shell variables (set), not vectors.
let chkv = v(pchk)[0] gt 0.5
set chk = "$&chkv"
set allok = 1
if $chk eq 1
  set ph = 0
  set din = 50
  set tc = 0
  set step = 0
  set nit = 0
  set dir = 1
  set sg0 = 1
  set bestc = 0
  set beste = 1e30
  set bestd = 0
  set dp63 = 0
  while $ph lt 7
    alterparam duty_in_pct = $din
    alterparam trim = $tc
    reset
    tran 5p 12n 0 5p
    let vd = v(cp) - v(cn)
    let r1 = -1e30
    let r9 = -1e30
    meas tran r1 when vd=0 rise=1 td=9.5n
    meas tran r9 when vd=0 rise=9 td=9.5n
    if r1 eq -1e30 or r9 eq -1e30
      echo "ERROR: crossings not found (check phase $ph)"
    end
    let hs = 0
    let k = 1
    while k le 8
      let rk = -1e30
      let fk = -1e30
      meas tran rk when vd=0 rise=$&k td=9.5n
      meas tran fk when vd=0 fall=1 td=$&rk
      if rk eq -1e30 or fk eq -1e30
        echo "ERROR: crossing $&k not found (check phase $ph)"
      end
      let hs = hs + fk - rk
      let k = k + 1
    end
    let dm = 100 * hs / (r9 - r1)
    let em = dm - 50
    let aem = abs(em)
    echo "check run: phase $ph duty_in $din trim $tc duty $&dm"
    * one phase step per run: blocks test $adv so a block never sees a phase that
    * an earlier block set in this run
    set adv = 0
    if $ph eq 4 or $ph eq 6
      if aem lt $beste
        set beste = "$&aem"
        set bestc = $tc
        set bestd = "$&dm"
      end
      set flip = 0
      if $nit eq 0
        let sgv = em gt 0
        set sg0 = "$&sgv"
        if em lt 0
          set dir = 1
        else
          set dir = -1
        end
      else
        let sgv = em gt 0
        if sgv ne $sg0
          set flip = 1
        end
      end
      let nv = $nit + 1
      set nit = "$&nv"
      let nxt = $tc + $dir
      let anxt = abs(nxt)
      set adv = 1
      if $flip eq 1 or $nit ge 6 or anxt gt 63
        if $flip eq 0
          echo "ERROR: no code brings duty_in $din across 50 %"
          set allok = 0
        end
        if $beste gt 0.15
          set allok = 0
        end
        if $din lt 50
          echo "code_42 = $bestc"
          echo "duty_42_pct = $bestd"
          set ph = 5
          set din = 58
          set tc = 0
        else
          echo "code_58 = $bestc"
          echo "duty_58_pct = $bestd"
          set ph = 7
        end
      else
        set tc = "$&nxt"
      end
    end
    if $adv eq 0 and ($ph eq 3 or $ph eq 5)
      set adv = 1
      if $ph eq 3
        echo "duty_42_trim0_pct = $&dm"
      else
        echo "duty_58_trim0_pct = $&dm"
      end
      let cv = floor(-em / $step + 0.5)
      if cv gt 63
        let cv = 63
      end
      if cv lt -63
        let cv = -63
      end
      set tc = "$&cv"
      set nit = 0
      set bestc = 0
      set beste = "$&aem"
      set bestd = "$&dm"
      let pv = $ph + 1
      set ph = "$&pv"
    end
    if $adv eq 0 and $ph eq 2
      set adv = 1
      let dm63 = dm
      let stv = ($dp63 - dm63) / 126
      set step = "$&stv"
      let up = $dp63 - 50
      let dn = 50 - dm63
      echo "duty_p63_pct = $dp63"
      echo "duty_m63_pct = $&dm63"
      echo "step_pct = $step"
      if up lt 10 or up gt 14 or dn lt 10 or dn gt 14
        set allok = 0
      end
      set ph = 3
      set din = 42
      set tc = 0
    end
    if $adv eq 0 and $ph eq 1
      set adv = 1
      set dp63 = "$&dm"
      set tc = -63
      set ph = 2
    end
    if $adv eq 0 and $ph eq 0
      set adv = 1
      echo "duty_50_trim0_pct = $&dm"
      if aem gt 0.3
        set allok = 0
      end
      set tc = 63
      set ph = 1
    end
  end
  * decisions' signs: 50 % input, trim +4 and -4 (~ +-0.75 %), full runs
  foreach tsel 4 -4
    alterparam duty_in_pct = 50
    alterparam trim = $tsel
    reset
    tran 5p 106n 0 5p
    let dsum0 = 0
    let dsum1 = 0
    let k = 0
    foreach trd 49.9e-9 57.9e-9 89.9e-9 97.9e-9
      let dv = -1e30
      meas tran dv find v(dec) at=$trd
      if dv eq -1e30
        echo "ERROR: dec at $trd not measured"
      end
      if k lt 2
        let dsum0 = dsum0 + (dv gt 0.6)
      else
        let dsum1 = dsum1 + (dv gt 0.6)
      end
      let k = k + 1
    end
    let e0 = dsum0 / 2
    let e1 = dsum1 / 2
    if $tsel gt 0
      echo "dec_p4_c0 = $&e0"
      echo "dec_p4_c1 = $&e1"
      if e0 ne 1 or e1 ne 0
        set allok = 0
      end
    else
      echo "dec_m4_c0 = $&e0"
      echo "dec_m4_c1 = $&e1"
      if e0 ne 0 or e1 ne 1
        set allok = 0
      end
    end
  end
  echo "checks_ok = $allok"
  if $allok eq 0
    echo "ERROR: a dcc check failed"
  end
end
.endc
.end
