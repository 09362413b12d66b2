* bbpd_div bench: one decision of the bang-bang detector with fb and fbb from tspcdiv8.
* ref comes from the real refbuf through 50 ohm with the loads of benches/bbpd.sp. fb
* and fbb come from tspcdiv8, clocked by an ideal 1 GHz source with cml2cmos's edges
* and loaded as in circuits/roatix_core.sp. The clock's rising edges sit at
* n ns + tck_ps, so tck_ps moves fb against ref. At tck_ps = 1500 fb's test edge
* comes 47 ps after ref's at tt, 258 ps at slow and -92 ps at fast. Near ref the
* detector's kickback on fb moves fb's own 50 % crossing by a few ps, so dt is read
* from the waveforms, never worked out from tck_ps.
* ref rises near 4.1 ns (divider in reset: fb high, a decision of fb early), 12.1 ns
* (preset) and 20.1 ns (test), and falls near 24.1 ns (retime). For the preset edge
* the clock runs pre_ps later than for the test edge (pre_ps < 0 leaves prop = 0,
* pre_ps > 0 leaves prop = 1), so the test decision is made against the opposite
* one, as in benches/bbpd.sp.
* Prints dt_meas_ps (fb 50 % rising minus ref 50 % rising at the test edge),
* dt_pre_ps (the same at the preset edge), prop_pre (prop held before the test edge),
* prop, early, prop_v, prop_hold, prop_toggled, and fb's shape at the test edge:
* fb_rise_ps and fbb_fall_ps (10-90 %), fbb_lead_ps (fb 50 % minus fbb 50 %),
* cross_ps (the fb = fbb crossing minus fb 50 %) and cross_v (the level there).
* Fails when a measure fails or the decision is not at a rail by 1.9 ns after ref.
.include header.spice
.include cells.spice
.param tck_ps=1500 pre_ps=-250 tckr_ps=54 tckf_ps=49
.param hgrid=1.93p hcap=9.83p
.param rs=50 vsw=0.8 te=125p tper=8n
.include params.spice
.param vl={vdd/2-vsw/2} vh={vdd/2+vsw/2} vm={vdd/2}
.param tck={tck_ps*1e-12} tck0={(tck_ps+pre_ps)*1e-12}
.param tckr={tckr_ps*1e-12} tckf={tckf_ps*1e-12}

Vdd vdd 0 {vdd}

* reference: 125 MHz trapezoid behind 50 ohm, from its mean in the middle of a
* rising edge, so refbuf's coupling capacitor starts settled
Vsrc src 0 dc {vm} pwl(0 {vm} {te/2} {vh} {tper/2-te/2} {vh} {tper/2+te/2} {vl}
+ {tper-te/2} {vl} {tper+te/2} {vh} {1.5*tper-te/2} {vh} {1.5*tper+te/2} {vl}
+ {2*tper-te/2} {vl} {2*tper+te/2} {vh} {2.5*tper-te/2} {vh} {2.5*tper+te/2} {vl}
+ {3*tper-te/2} {vl} {3*tper+te/2} {vh})
Rsrc src refin {rs}
Xrb refin ref vdd 0 refbuf

* ref loads of benches/bbpd.sp
Xw1 ref 0 cparasitic c=10f    ; 50 um to the detectors
Xw2 ref 0 cparasitic c=20f    ; 100 um to the logic's clock root
Xcl ref 0 cparasitic c=10f    ; clock-tree root input
Xds ref vdd 0 p2 e2 vdd 0 bbpd
Xlp2 p2 0 cparasitic c=8f

* Divider clock. Two pulse trains, pre_ps apart, and a switch from the first to
* the second at tsw, in a stretch where both are low, between the preset and the
* test edges. cml2cmos's output has 43 / 39 ps rising / falling 10-90 % edges at
* tt in benches/divchain.sp (67 / 60 at slow, 31 / 27 at fast); tckr_ps, tckf_ps
* are 0-100 %. The benches set them from divchain.sp at the same corner
* (bbpd_char.divider_clock_edges); the defaults are tt's.
.param tckpw={0.5n-tckr}
.param tsw={16n+(tck+tck0)/2+0.75n+tckf/2}
Vcka cka 0 pulse(0 {vdd} {tck0} {tckr} {tckf} {tckpw} 1n)
Vckb ckb 0 pulse(0 {vdd} {tck} {tckr} {tckf} {tckpw} 1n)
Bck ck 0 V = time < tsw ? v(cka) : v(ckb)
* reset released 0.3 ns after a clock edge: fb falls at the third edge after it,
* rises at the seventh (preset) and at the fifteenth (test, near 18 ns + tck)
Vrst rstb 0 pwl(0 0 {3.3n+tck0} 0 {3.33n+tck0} {vdd})
Xdiv ck fb fbb cnt rstb vdd 0 tspcdiv8
* wires of roatix_core and the logic's counter input on cnt (benches/loop_ctrl.sp)
Xwfb fb 0 cparasitic c=15f
Xwfbb fbb 0 cparasitic c=7.5f
Xwcnt cnt 0 cparasitic c=15f
Xlcnt cnt 0 cparasitic c=3f

Xpd ref fb fbb prop early vdd 0 bbpd

* prop and early loads of benches/bbpd.sp
XLp1n lp1 prop 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp1p lp1 prop vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLp2n lp2 prop 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp2p lp2 prop vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xwp prop 0 cparasitic c=4f
XLen le early 0 0 sg13_lv_nmos w=0.7u l=0.13u
XLep le early vdd vdd sg13_lv_pmos w=0.7u l=0.13u
Xwe early 0 cparasitic c=10f

* Time step. A dummy pulse train (nothing else on its node) puts a breakpoint
* every hgrid from 19.0 ns to 21.4 ns: the divider's ripple to fb's test edge, the
* decision and up to ~1.3 ns of metastable resolution. Elsewhere the step is capped
* at hcap. At tt, bisected to 20 fs, the balance moved by 0.01 ps from 1.93 / 9.83 ps
* to half of both, and by 0.12 ps from twice both. Steps are kept off round values
* (commensurate breakpoints stopped benches/bbpd.sp with "timestep too small").
.param ngrid={floor(2.4n/(3*hgrid))+1}
Vgrid grid 0 pulse(0 1m 19.0n {hgrid} {hgrid} {hgrid} {3*hgrid} {ngrid})
Rgrid grid 0 1k

.option method=trap
* tspcdiv8's stack nodes without a DC path (benches/tspcdiv8.sp); straight to
* source stepping, since gmin stepping failed on them at ff, 1.14 V, 125 C
.option rshunt=1e10 gminsteps=0
.tran 1p 25n 0 {hcap}

.control
set noaskquit
run
rusage all
let fail = 0
let vddv = v(vdd)[0]
let half = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
let dt = -1
let dt_pre = -1
let fb_rise = -1
let fbb_fall = -1
let fbb_lead = -1
let cross = -1
let t_x = -1
let pv0 = -1
let pv = -1
let phv = -1
let ev = -1

* Preset and test edges. meas keeps seven digits, 10 fs at 20 ns, so every
* time difference is measured as one (trig/targ), not as two times.
meas tran dt_pre trig v(ref) val=$&half rise=1 td=11n targ v(fb) val=$&half rise=1 td=11n
meas tran dt trig v(ref) val=$&half rise=1 td=19n targ v(fb) val=$&half rise=1 td=19n

* fb and fbb at the test edge
meas tran fb_rise trig v(fb) val=$&v10 rise=1 td=19n targ v(fb) val=$&v90 rise=1 td=19n
meas tran fbb_fall trig v(fbb) val=$&v90 fall=1 td=19n targ v(fbb) val=$&v10 fall=1 td=19n
meas tran fbb_lead trig v(fbb) val=$&half fall=1 td=19n targ v(fb) val=$&half rise=1 td=19n
let fbdiff = v(fb) - v(fbb)
meas tran cross trig v(fb) val=$&half rise=1 td=19n targ fbdiff val=0 rise=1 td=19n
meas tran t_x when fbdiff=0 rise=1 td=19n
let vx = -1
if t_x > 0
  meas tran vx find v(fb) at=$&t_x
end

* prop held from the preset, the decision, prop after precharge, early after retiming
meas tran pv0 find v(prop) at=19.9n
meas tran pv find v(prop) at=22n
meas tran phv find v(prop) at=24.8n
meas tran ev find v(early) at=24.9n

if dt = -1 | dt_pre = -1 | fb_rise = -1 | fbb_fall = -1 | fbb_lead = -1 | cross = -1 | t_x = -1 | vx = -1
  echo "ERROR: an edge measure failed"
  let fail = fail + 1
end
if pv0 = -1 | pv = -1 | phv = -1 | ev = -1
  echo "ERROR: a level measure failed"
  let fail = fail + 1
end
if abs(pv - half) < 0.4*vddv
  echo "ERROR: prop not at a rail 1.9 ns after ref (undecided)"
  let fail = fail + 1
end
if abs(pv0 - half) < 0.4*vddv
  echo "ERROR: prop not at a rail before the test edge"
  let fail = fail + 1
end

let dt_meas_ps = dt*1e12
let dt_pre_ps = dt_pre*1e12
let prop_pre = pv0 gt half
let prop = pv gt half
let early = ev gt half
let prop_hold = (phv gt half) eq prop
let prop_toggled = prop ne prop_pre
let fb_rise_ps = fb_rise*1e12
let fbb_fall_ps = fbb_fall*1e12
let fbb_lead_ps = fbb_lead*1e12
let cross_ps = cross*1e12
let cross_v = vx
echo "dt_meas_ps = $&dt_meas_ps"
echo "dt_pre_ps = $&dt_pre_ps"
echo "prop_pre = $&prop_pre"
echo "prop = $&prop"
echo "early = $&early"
echo "prop_v = $&pv"
echo "prop_hold = $&prop_hold"
echo "prop_toggled = $&prop_toggled"
echo "fb_rise_ps = $&fb_rise_ps"
echo "fbb_fall_ps = $&fbb_fall_ps"
echo "fbb_lead_ps = $&fbb_lead_ps"
echo "cross_ps = $&cross_ps"
echo "cross_v = $&cross_v"
if prop_hold = 0
  echo "ERROR: prop changed during precharge"
  let fail = fail + 1
end
if prop = early
  echo "ERROR: prop and early agree (prop must be NOT early)"
  let fail = fail + 1
end
if fail > 0
  echo "ERROR: $&fail bbpd_div checks failed"
  quit 1
end
quit 0
.endc
.end
