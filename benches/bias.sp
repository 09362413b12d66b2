* bias bench: enable from the dead state, DC figures, start-up time, power
* Stand-in loads: ibias_dco out of a PMOS diode as dco_core's (two 16u / 0.3u units);
* vbn into the gates of 90 unit tails (both dividers, dcc, cmlbuf) plus its route.
.include header.spice
.include cells.spice
.param ten=20n tstop=1.5u
.include params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
* en: CMOS level from the logic, real 100 ps edge
Ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})

XB ibias vbn en vdd vss bias
* current meter from the stand-in diode into the bias block's sink
Vim ibd ibias 0
XMLD ibd ibd vdd vdd sg13_lv_pmos w=16u l=0.3u m=2
XCW1 ibias vss cparasitic c=40f   ; ibias_dco route to dco_core, ~200 um
* vbn loads: 90 unit tail gates (drains and sources at vss) and the route
XMTL vss vbn vss vss sg13_lv_nmos w=4u l=0.26u m=90
XCW2 vbn vss cparasitic c=150f    ; vbn route to the CML blocks, ~800 um

.option method=trap
.tran 0.1n {tstop} 0 0.2n
.csparam ten={ten}
.csparam tstop={tstop}

.control
set noaskquit
run
rusage all
let t1 = tstop - 100n
let t2 = ten - 10n
let t3 = ten - 1n
let ok = 1
let vddv = v(vdd)[length(v(vdd))-1]
meas tran ib_avg avg i(vim) from=$&t1 to=$&tstop
meas tran vbn_avg avg v(vbn) from=$&t1 to=$&tstop
meas tran vrep_avg avg v(xb.vrep) from=$&t1 to=$&tstop
meas tran idd_avg avg i(vdd) from=$&t1 to=$&tstop
meas tran idd_off avg i(vdd) from=$&t2 to=$&t3
if length(ib_avg) < 1 | length(vbn_avg) < 1 | length(vrep_avg) < 1 | length(idd_avg) < 1 | length(idd_off) < 1
  echo "ERROR: a DC measure failed"
  let ok = 0
end
* start-up: last instant that vbn or ibias is outside 1 % of its final value;
* ibias is read as the mean of two adjacent points (trap's step-to-step ripple
* on a branch current is not a circuit excursion)
let vb = v(vbn)
let ib = i(vim)
let tt = time
let n = length(tt)
let k = n - 1
let tlast = 0
while k > 0
  if abs(vb[k] - vbn_avg) > 0.01 * vbn_avg | abs(0.5 * (ib[k] + ib[k-1]) - ib_avg) > 0.01 * abs(ib_avg)
    let tlast = tt[k]
    break
  end
  let k = k - 1
end
if tlast < ten | tlast > tstop - 150n
  echo "ERROR: bias did not settle (last excursion at $&tlast)"
  let ok = 0
end
let ibias_ua = ib_avg * 1e6
let vbn_v = vbn_avg
let swing_mv = (vddv - vrep_avg) * 1e3
let swing_err_pct = 100 * (swing_mv / (300 * vddv) - 1)
let t_start_ns = (tlast - ten) * 1e9
let power_mw = -idd_avg * vddv * 1e3
let ioff_ua = -idd_off * 1e6
if ok > 0
  echo "ibias_ua = $&ibias_ua"
  echo "vbn_v = $&vbn_v"
  echo "swing_mv = $&swing_mv"
  echo "swing_err_pct = $&swing_err_pct"
  echo "t_start_ns = $&t_start_ns"
  echo "power_mw = $&power_mw"
  echo "ioff_ua = $&ioff_ua"
end
.endc
.end
