* divchain bench: tank-like differential sine (fin GHz, 0.8 V peak differential, CM vdd/2,
* 50 ohm a side) -> cmldiv2 (m=20) -> cmldiv2 (m=10, second-stage sizes) -> cml2cmos -> tspcdiv8 -> fb, fbb
* loaded by bbpd's StrongARM inputs, the counter input and their routes. vbn from the real
* bias block. rstb is released after trst; fb is measured from its 2nd rising edge on.
* Prints fb_period_ns, fb_ratio (period * fin, must be 32), fb_duty_pct, t_div_ps (the
* input zero crossing that starts the edge to fb rising, traced back stage by stage),
* power_mw (the four divider blocks), power_bias_mw (bias block with its 100 uA output),
* c2c_duty_pct (cml2cmos output duty in place), t_cml1_ps .. t_tspc_ps (the four parts),
* ck_rise_ps, ck_fall_ps (cml2cmos's output edges in place, 10-90 %).
.include header.spice
.include cells.spice
.param fin=4 amp=0.4 rsrc=50 trst=4n
.include params.spice

Vdd vdd 0 {vdd}
Vd1 vdd1 0 {vdd}
Vd2 vdd2 0 {vdd}
Vd3 vdd3 0 {vdd}
Vd4 vdd4 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
XB ibias vbn en vdd vss bias
XMLD ibias ibias vss vss sg13_lv_nmos w=20u l=0.5u   ; dco_core's bias diode (stand-in)
XCWB vbn vss cparasitic c=100f                        ; vbn route, ~600 um

Vsp sp 0 sin({vdd/2} {amp} {fin*1e9} 0 0 0)
Vsn sn 0 sin({vdd/2} {amp} {fin*1e9} 0 0 180)
Rsp sp tp {rsrc}
Rsn sn tn {rsrc}
* symmetry breaking for the CML dividers (stands for noise), see benches/cmldiv2.sp
Ik1 o1p vss pulse(2u 100u 0 10p 10p 100p 1)
Ik2 o2p vss pulse(2u 100u 0 10p 10p 100p 1)

XD1 tp tn o1p o1n vbn vdd1 vss cmldiv2 m=20
XCW1 o1p vss cparasitic c=5f      ; stage 1 -> stage 2, ~30 um
XCW2 o1n vss cparasitic c=5f
XD2 o1p o1n o2p o2n vbn vdd2 vss cmldiv2 m=10 cf=2 df=3 hf=4 cc=14u ckcm=0.75
XCW3 o2p vss cparasitic c=5f      ; stage 2 -> cml2cmos, ~30 um
XCW4 o2n vss cparasitic c=5f
XC o2p o2n ck vdd3 vss cml2cmos
XCW5 ck vss cparasitic c=5f       ; cml2cmos -> tspcdiv8, ~30 um
Vr rstb 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
XT ck fb fbb cnt rstb vdd4 vss tspcdiv8
XL1 fb vss cparasitic c=23f       ; bbpd StrongARM 5 fF, counter 3 fF, ~100 um of wire
XL2 fbb vss cparasitic c=20f      ; bbpd StrongARM 5 fF, ~100 um of wire
XL3 cnt vss cparasitic c=18f      ; search counter 3 fF, ~100 um of wire

.option method=trap
* tspcdiv8 has stack nodes with no DC path while both series devices are off (e.g. between
* the clock and data NMOS of the precharge stage with the clock low); at the fast corner
* (-40 C, no junction leakage) the operating point then fails: 100 pA/V to ground on every
* node (10 Gohm, a 2 fF node decays in 20 us) keeps it defined without touching function
.option rshunt=1e10
* gmin stepping fails on those nodes at ff, 1.14 V, 125 C; source stepping finds the point
.option gminsteps=0
* initial guess for the AC-coupled clock gates (only an rppd holds them at DC): without
* it the first Newton step can hit a singular matrix and fall back to gmin stepping
.nodeset v(xd1.ckp)={0.85*vdd} v(xd1.ckn)={0.85*vdd} v(xd2.ckp)={0.75*vdd} v(xd2.ckn)={0.75*vdd}
.csparam fin={fin}
.csparam trst={trst}
.tran {0.02n/fin} {trst+128n/fin} 0 {0.02n/fin}

.control
set noaskquit
run
rusage all
let ok = 1
let vh = v(vdd)[0] / 2
let tin = 1n / fin
meas tran tf2 when v(fb)=$&vh rise=2 td=$&trst
meas tran tf3 when v(fb)=$&vh rise=3 td=$&trst
meas tran tff2 when v(fb)=$&vh fall=1 td=$&tf2
* duty of cml2cmos's output in place
meas tran tcr1 when v(ck)=$&vh rise=1 td=$&tf2
meas tran tcr2 when v(ck)=$&vh rise=5 td=$&tf2
meas tran tcf1 when v(ck)=$&vh fall=1 td=$&tcr1
* cml2cmos's output edges in place, 10-90 % (bbpd_div.sp's clock takes them, R24)
let v10 = v(vdd)[0] * 0.1
let v90 = v(vdd)[0] * 0.9
let tdr = tcr1 - 0.15n
let tdf = tcf1 - 0.15n
meas tran tr10 when v(ck)=$&v10 rise=1 td=$&tdr
meas tran tr90 when v(ck)=$&v90 rise=1 td=$&tdr
meas tran tf90 when v(ck)=$&v90 fall=1 td=$&tdf
meas tran tf10 when v(ck)=$&v10 fall=1 td=$&tdf
* trace the edge back: each stage's causing edge is the first crossing after (its
* output edge minus one period of the stage's input), i.e. the last one before it
let o1d = v(o1p) - v(o1n)
let o2d = v(o2p) - v(o2n)
let td3 = tf2 - 4 * tin
meas tran t3 when v(ck)=$&vh rise=1 td=$&td3
let td2 = t3 - 4 * tin
meas tran t2 when o2d=0 rise=1 td=$&td2
let td1 = t2 - tin
meas tran t1 when o1d=0 cross=1 td=$&td1
let vd = v(tp) - v(tn)
let td0 = t1 - tin / 2
meas tran t0 when vd=0 cross=1 td=$&td0
meas tran i1 avg i(vd1) from=$&tf2 to=$&tf3
meas tran i2 avg i(vd2) from=$&tf2 to=$&tf3
meas tran i3 avg i(vd3) from=$&tf2 to=$&tf3
meas tran i4 avg i(vd4) from=$&tf2 to=$&tf3
meas tran ib avg i(vdd) from=$&tf2 to=$&tf3
if length(tf2) < 1 | length(tf3) < 1 | length(tff2) < 1 | length(tcr1) < 1 | length(tcr2) < 1 | length(tcf1) < 1 | length(tr10) < 1 | length(tr90) < 1 | length(tf90) < 1 | length(tf10) < 1 | length(t3) < 1 | length(t2) < 1 | length(t1) < 1 | length(t0) < 1 | length(i1) < 1 | length(i2) < 1 | length(i3) < 1 | length(i4) < 1 | length(ib) < 1
  echo "ERROR: a measure failed"
  let ok = 0
end
if ok > 0
  let vddv = v(vdd)[0]
  let fb_period_ns = (tf3 - tf2) * 1e9
  let fb_ratio = (tf3 - tf2) / tin
  let fb_duty_pct = 100 * (tff2 - tf2) / (tf3 - tf2)
  let t_div_ps = (tf2 - t0) * 1e12
  let c2c_duty_pct = 100 * (tcf1 - tcr1) / ((tcr2 - tcr1) / 4)
  let t_cml1_ps = (t1 - t0) * 1e12
  let t_cml2_ps = (t2 - t1) * 1e12
  let t_c2c_ps = (t3 - t2) * 1e12
  let t_tspc_ps = (tf2 - t3) * 1e12
  let ck_rise_ps = (tr90 - tr10) * 1e12
  let ck_fall_ps = (tf10 - tf90) * 1e12
  let power_mw = -(i1 + i2 + i3 + i4) * vddv * 1e3
  let power_bias_mw = -ib * vddv * 1e3
  echo "fb_period_ns = $&fb_period_ns"
  echo "fb_ratio = $&fb_ratio"
  echo "fb_duty_pct = $&fb_duty_pct"
  echo "t_div_ps = $&t_div_ps"
  echo "c2c_duty_pct = $&c2c_duty_pct"
  echo "t_cml1_ps = $&t_cml1_ps"
  echo "t_cml2_ps = $&t_cml2_ps"
  echo "t_c2c_ps = $&t_c2c_ps"
  echo "t_tspc_ps = $&t_tspc_ps"
  echo "ck_rise_ps = $&ck_rise_ps"
  echo "ck_fall_ps = $&ck_fall_ps"
  echo "power_mw = $&power_mw"
  echo "power_bias_mw = $&power_bias_mw"
end
.endc
.end
