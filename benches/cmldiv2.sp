* cmldiv2 bench: tank-like differential sine -> cmldiv2 (m=20) -> cmldiv2 (m=10, second-stage sizes) -> cml2cmos
* vbn from the real bias block. Prints per run at fin (GHz): out_ghz (stage 1, must be
* fin/2), out2_ghz (stage 2, fin/4), divides (1/0), swing1_mv and swing2_mv (single-ended
* peak-to-peak of each stage's op), power1_mw, power2_mw.
* fmax: with dofmax=1 the control loop reruns the same deck (alterparam fin, reset, tran)
* at fin = 4.6, 5.0, 5.5 ... 10 GHz and prints fmax_ghz, the highest frequency of the list
* up to which every run divided (a run divides when 4 successive output periods after
* 10 input cycles of settling equal 2/fin within 1 % and the swing is over 0.1 V).
.include header.spice
.include cells.spice
.param fin=4 amp=0.4 rsrc=50 dofmax=0
.include params.spice

Vdd vdd 0 {vdd}
Vd1 vdd1 0 {vdd}
Vd2 vdd2 0 {vdd}
Vd3 vdd3 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
XB ibias vbn en vdd vss bias
XMLD ibias ibias vss vss sg13_lv_nmos w=20u l=0.5u   ; dco_core's bias diode (stand-in)
XCWB vbn vss cparasitic c=100f                        ; vbn route, ~600 um

* tank-like source: differential sine, 0.8 V peak differential, CM vdd/2, through rsrc a side
Vsp sp 0 sin({vdd/2} {amp} {fin*1e9} 0 0 0) ac 0.5
Vsn sn 0 sin({vdd/2} {amp} {fin*1e9} 0 0 180) ac 0.5 180
Rsp sp tp {rsrc}
Rsn sn tn {rsrc}

XD1 tp tn o1p o1n vbn vdd1 vss cmldiv2 m=20
XCW1 o1p vss cparasitic c=5f      ; stage 1 -> stage 2, ~30 um
XCW2 o1n vss cparasitic c=5f
XD2 o1p o1n o2p o2n vbn vdd2 vss cmldiv2 m=10 cf=1 df=3 hf=3 cc=14u
XCW3 o2p vss cparasitic c=5f      ; stage 2 -> cml2cmos, ~30 um
XCW4 o2n vss cparasitic c=5f
XC o2p o2n ck vdd3 vss cml2cmos
XCW5 ck vss cparasitic c=10f      ; cml2cmos -> tspcdiv8 clock gates and ~30 um

.option method=trap
* initial guess for the AC-coupled clock gates (only an rppd holds them at DC): without
* it the first Newton step can hit a singular matrix and fall back to gmin stepping
.nodeset v(xd1.ckp)={0.85*vdd} v(xd1.ckn)={0.85*vdd} v(xd2.ckp)={0.85*vdd} v(xd2.ckn)={0.85*vdd}
* the dividers are symmetric: a noiseless simulation would keep them at their balanced
* (metastable) point; a 100 uA, 100 ps current kick (on a 2 uA offset that keeps the
* operating point off the balanced solution) into one output of each stage stands
* for the noise that breaks the symmetry on silicon
Ik1 o1p vss pulse(2u 100u 0 10p 10p 100p 1)
Ik2 o2p vss pulse(2u 100u 0 10p 10p 100p 1)
.csparam fin={fin}
.csparam dofmax={dofmax}

.control
set noaskquit
set flist = ( $&fin )
if dofmax > 0
  set flist = ( $&fin 4.6 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0 10.0 )
end
* DC: each stage's tail current times its load at the balanced operating point; the
* full swing per side is twice the drop of one output (0.3 * vdd intended)
op
let dcswing1_mv = 2e3 * (v(vdd) - v(o1p))
let dcswing2_mv = 2e3 * (v(vdd) - v(o2p))
let vddv = v(vdd)
let dcerr1_pct = 100 * (dcswing1_mv / (300 * vddv) - 1)
let dcerr2_pct = 100 * (dcswing2_mv / (300 * vddv) - 1)
echo "dcswing1_mv = $&dcswing1_mv"
echo "dcswing2_mv = $&dcswing2_mv"
echo "dcerr1_pct = $&dcerr1_pct"
echo "dcerr2_pct = $&dcerr2_pct"
* tank load of the first stage: capacitance seen at tp, differential drive, at fin
let facv = fin * 1e9
ac lin 1 $&facv $&facv
let yin = i(vsp) / v(tp)
let cin_ff = abs(imag(yin)) / (2 * pi * fin * 1e9) * 1e15
let rin_kohm = 1 / abs(real(yin)) / 1e3
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
destroy all
set first = 1
set still = 1
set fmaxv = 0
set bad = 0
foreach f $flist
  alterparam fin=$f
  reset
  let fx = $f
  let tstep = 0.02e-9 / fx
  let t0 = 10e-9 / fx
  let tstop = 30e-9 / fx
  if $first = 1
    let tstop = 40e-9 / fx
  end
  tran $&tstep $&tstop 0 $&tstep
  if $first = 1
    rusage all
  end
  let o1d = v(o1p) - v(o1n)
  let o2d = v(o2p) - v(o2n)
  let ta = -1
  let tb = -1
  meas tran ta when o1d=0 rise=1 td=$&t0
  meas tran tb when o1d=0 rise=4 td=$&t0
  let sw1max = -1
  let sw1min = -1
  meas tran sw1max max v(o1p) from=$&t0 to=$&tstop
  meas tran sw1min min v(o1p) from=$&t0 to=$&tstop
  let div = 0
  let fo = 0
  if ta > 0 & tb > ta
    let fo = 3 / (tb - ta) / 1e9
    if abs(fo / (fx / 2) - 1) < 0.01 & sw1max - sw1min > 0.1
      let div = 1
    end
  end
  if $first = 1
    * stage 2 and power, at the requested fin only
    let tc = -1
    let td = -1
    let t0b = 2 * t0
    meas tran tc when o2d=0 rise=1 td=$&t0b
    meas tran td when o2d=0 rise=3 td=$&t0b
    let sw2max = -1
    let sw2min = -1
    meas tran sw2max max v(o2p) from=$&t0b to=$&tstop
    meas tran sw2min min v(o2p) from=$&t0b to=$&tstop
    let i1 = 1
    let i2 = 1
    meas tran i1 avg i(vd1) from=$&t0 to=$&tstop
    meas tran i2 avg i(vd2) from=$&t0 to=$&tstop
    let vddv = v(vdd)[0]
    if tc > 0 & td > tc & sw2max > 0 & sw2min > 0 & sw1max > 0 & sw1min > 0 & i1 < 0 & i2 < 0
      let out_ghz = fo
      let out2_ghz = 2 / (td - tc) / 1e9
      let swing1_mv = (sw1max - sw1min) * 1e3
      let swing2_mv = (sw2max - sw2min) * 1e3
      let power1_mw = -i1 * vddv * 1e3
      let power2_mw = -i2 * vddv * 1e3
      let divides = div
      if abs(out2_ghz / (fx / 4) - 1) > 0.01
        let divides = 0
      end
      echo "out_ghz = $&out_ghz"
      echo "out2_ghz = $&out2_ghz"
      echo "divides = $&divides"
      echo "swing1_mv = $&swing1_mv"
      echo "swing2_mv = $&swing2_mv"
      echo "power1_mw = $&power1_mw"
      echo "power2_mw = $&power2_mw"
    else
      echo "ERROR: a measure failed at fin = $f"
    end
  else
    echo "sweep: fin_ghz $f divides $&div out_ghz $&fo"
    if $still = 1
      if div > 0
        set fmaxv = $f
      else
        set still = 0
      end
    end
  end
  set first = 0
  destroy all
end
if dofmax > 0
  if $fmaxv = 0
    echo "ERROR: the first stage did not divide at 4.6 GHz"
  else
    echo "fmax_ghz = $fmaxv"
  end
end
.endc
.end
