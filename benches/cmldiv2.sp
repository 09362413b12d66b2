* cmldiv2 bench: tank-like differential sine -> cmldiv2 (m=20) -> cmldiv2 (m=10, second-stage sizes) -> cml2cmos
* vbn from the real bias block. Prints per run at fin (GHz): out_ghz (stage 1, must be
* fin/2), out2_ghz (stage 2, fin/4), divides (1/0), swing1_mv and swing2_mv (single-ended
* peak-to-peak of each stage's op), power1_mw, power2_mw.
* fmax: with dofmax=1 the control loop reruns the same deck (alterparam fin, reset, tran)
* at fin = 4.6, 4.9, 5.0, 5.5 ... 10 GHz and prints fmax_ghz, the highest frequency of the list
* up to which every run divided (a run divides when 4 successive output periods after
* 10 input cycles of settling equal 2/fin within 1 % and the swing is over 0.1 V).
* hold_gmr2 and hold_gmr2_gds: the second stage's slave in hold with its clock gates at
* ckcm*vdd +-70 mV and its outputs balanced; gm of one hold device times the load R of
* its drain node (R = drop / load current), and gm / (1/R + gds of every device on that
* node, hold and track). div2_min_mvpp (with dosens=1): the second stage alone from an
* ideal sine at fck2 GHz through its own coupling caps; the smallest clock swing at
* its gates, single-ended peak-to-peak, of a descending list down to which it divides.
.include header.spice
.include cells.spice
.param fin=4 amp=0.4 rsrc=50 dofmax=0 dosens=0 fck2=2 asens=0.1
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
XD2 o1p o1n o2p o2n vbn vdd2 vss cmldiv2 m=10 cf=2 df=3 hf=4 cc=14u ckcm=0.75
XCW3 o2p vss cparasitic c=5f      ; stage 2 -> cml2cmos, ~30 um
XCW4 o2n vss cparasitic c=5f
XC o2p o2n ck vdd3 vss cml2cmos
XCW5 ck vss cparasitic c=10f      ; cml2cmos -> tspcdiv8 clock gates and ~30 um

* second stage in hold: gates forced, inputs at a fixed level
XH hp hn h2p h2n vbn vdd vss cmldiv2 m=10 cf=2 df=3 hf=4 cc=14u ckcm=0.75
Vhp hp 0 {vdd/2}
Vhn hn 0 {vdd/2}
Vgp xh.ckp 0 {0.75*vdd+0.07}
Vgn xh.ckn 0 {0.75*vdd-0.07}

* second stage alone from an ideal sine, loaded as in the chain
Vqp qsp 0 sin({vdd/2} {asens} {fck2*1e9} 0 0 0) ac 0.5
Vqn qsn 0 sin({vdd/2} {asens} {fck2*1e9} 0 0 180) ac 0.5 180
XS qsp qsn s2p s2n vbn vdd vss cmldiv2 m=10 cf=2 df=3 hf=4 cc=14u ckcm=0.75
XCW6 s2p vss cparasitic c=5f
XCW7 s2n vss cparasitic c=5f
XCS s2p s2n sck vdd vss cml2cmos
XCW8 sck vss cparasitic c=10f
Ik3 s2p vss pulse(2u 100u 0 10p 10p 100p 1)

* noopiter: start at gmin stepping, because a direct first Newton step on these
* AC-coupled gates can hit a singular matrix, which the runner counts as a failure
.option method=trap noopiter
* initial guess for the AC-coupled clock gates (only an rppd holds them at DC)
.nodeset v(xd1.ckp)={0.85*vdd} v(xd1.ckn)={0.85*vdd} v(xd2.ckp)={0.75*vdd} v(xd2.ckn)={0.75*vdd}
.nodeset v(xs.ckp)={0.75*vdd} v(xs.ckn)={0.75*vdd}
* the dividers are symmetric: a noiseless simulation would keep them at their balanced
* (metastable) point; a 100 uA, 100 ps current kick (on a 2 uA offset that keeps the
* operating point off the balanced solution) into one output of each stage stands
* for the noise that breaks the symmetry on silicon
Ik1 o1p vss pulse(2u 100u 0 10p 10p 100p 1)
Ik2 o2p vss pulse(2u 100u 0 10p 10p 100p 1)
.csparam fin={fin}
.csparam dofmax={dofmax}
.csparam dosens={dosens}
.csparam fck2={fck2}

.control
set noaskquit
set flist = ( $&fin )
if dofmax > 0
  set flist = ( $&fin 4.6 4.9 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0 10.0 )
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
* hold pair of the second stage (slave holds while ckp is high)
let gmh = @n.xh.xd.xs.xmh1.nsg13_lv_nmos[gm]
let ih = @n.xh.xd.xs.xmh2.nsg13_lv_nmos[ids]
let idt = @n.xh.xd.xs.xmd2.nsg13_lv_nmos[ids]
let gdsn = @n.xh.xd.xs.xmh2.nsg13_lv_nmos[gds] + @n.xh.xd.xs.xmd2.nsg13_lv_nmos[gds]
let rload = (v(vdd) - v(h2p)) / (ih + idt)
let hoff_mv = 1e3 * abs(v(h2p) - v(h2n))
if hoff_mv < 1 & gmh > 0 & ih > 0 & rload > 0
  let hold_gmr2 = gmh * rload
  let hold_gmr2_gds = gmh / (1 / rload + gdsn)
  let hold_frac = ih / (ih + idt)
  echo "hold_gmr2 = $&hold_gmr2"
  echo "hold_gmr2_gds = $&hold_gmr2_gds"
  echo "hold_frac = $&hold_frac"
else
  echo "ERROR: the held second stage left its balanced point ($&hoff_mv mV)"
end
* tank load of the first stage: capacitance seen at tp, differential drive, at fin
let facv = fin * 1e9
ac lin 1 $&facv $&facv
let yin = i(vsp) / v(tp)
let cin_ff = abs(imag(yin)) / (2 * pi * fin * 1e9) * 1e15
let rin_kohm = 1 / abs(real(yin)) / 1e3
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
let ratio2 = abs(v(xs.ckp)) / 0.5
set ratio2v = $&ratio2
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
  * count rising crossings first, so that a stage that stops never fails a measure
  let np = length(time)
  let rise1 = ((o1d[1,np-1] gt 0) - (o1d[0,np-2] gt 0) gt 0) * (time[1,np-1] gt t0)
  let nrise1 = mean(rise1) * length(rise1)
  if nrise1 >= 5
    meas tran ta when o1d=0 rise=1 td=$&t0
    meas tran tb when o1d=0 rise=4 td=$&t0
  end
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
    let rise2 = ((o2d[1,np-1] gt 0) - (o2d[0,np-2] gt 0) gt 0) * (time[1,np-1] gt t0b)
    let nrise2 = mean(rise2) * length(rise2)
    if nrise2 >= 4
      meas tran tc when o2d=0 rise=1 td=$&t0b
      meas tran td when o2d=0 rise=3 td=$&t0b
    end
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
* second stage alone: descending clock swings at its gates (mV p-p a side)
if dosens > 0
  set alist = ( 260 220 180 160 140 120 100 90 80 70 60 50 40 30 )
  set minok = 0
  foreach a $alist
    let apk = $a * 1e-3 / 2 / $ratio2v
    alterparam asens=$&apk
    reset
    let fx = fck2
    let tstep = 0.02e-9 / fx
    let t0 = 20e-9 / fx
    let tstop = 40e-9 / fx
    tran $&tstep $&tstop 0 $&tstep
    let sd = v(s2p) - v(s2n)
    let np = length(time)
    let rises = ((sd[1,np-1] gt 0) - (sd[0,np-2] gt 0) gt 0) * (time[1,np-1] gt t0)
    let nrise = mean(rises) * length(rises)
    let ta = -1
    let tb = -1
    if nrise >= 10
      meas tran ta when sd=0 rise=1 td=$&t0
      meas tran tb when sd=0 rise=9 td=$&t0
    end
    let gmax = -1
    let gmin = -1
    let omax = -1
    let omin = -1
    meas tran gmax max v(xs.ckp) from=$&t0 to=$&tstop
    meas tran gmin min v(xs.ckp) from=$&t0 to=$&tstop
    meas tran omax max v(s2p) from=$&t0 to=$&tstop
    meas tran omin min v(s2p) from=$&t0 to=$&tstop
    if gmin < 0 | omin < 0
      echo "ERROR: a swing measure failed at $a mV"
      break
    end
    let div = 0
    let fo = 0
    if ta > 0 & tb > ta
      let fo = 8 / (tb - ta) / 1e9
      if abs(fo / (fx / 2) - 1) < 0.002 & omax - omin > 0.1
        let div = 1
      end
    end
    let gpp = 1e3 * (gmax - gmin)
    let opp = 1e3 * (omax - omin)
    echo "sens: target $a gate_mvpp $&gpp divides $&div out_ghz $&fo out_mvpp $&opp"
    if div = 0
      break
    end
    set minok = $&gpp
    destroy all
  end
  if $minok = 0
    echo "ERROR: the second stage alone did not divide at 260 mV"
  else
    echo "div2_min_mvpp = $minok"
  end
end
.endc
.end
