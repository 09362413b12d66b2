* bbpd bench: one decision of the bang-bang detector at a set fb offset.
* ref comes from a real refbuf driven through 50 ohm (as in benches/refbuf.sp,
* with the same loads on ref); fb/fbb are complementary ramps whose 50 %
* crossing sits dt_ps after ref's 50 % rising crossing of the test cycle
* (dt_ps < 0: fb EARLY, expect prop = 0, early = 1; dt_ps > 0: fb LATE, expect
* prop = 1, early = 0).
* The reference starts at ref falling (t = 0: precharge first, so no decision
* comes from the DC operating point). Cycle 1 (ref rising near 4 ns + tref)
* presets the latch with the opposite decision (fb offset dt0_ps), so prop
* toggles in the test cycle (ref rising near 12 ns + tref) and its resolve time
* can be measured. The retime flop updates early at ref falling near
* 16 ns + tref.
* tprop_req=1 (default) fails the run when prop does not toggle in the test
* cycle; the characterisation script sets 0 while it bisects for the flip point.
* Prints: dt_meas_ps (fb 50 % minus ref 50 %, measured), prop, early (logic
* levels), prop_v, early_v, prop_hold (prop after precharge equals prop before),
* prop_toggled; t_prop_ps (ref 50 % rising to prop 50 %) when prop toggled,
* else prop_glitch_mv (prop's largest excursion from its held level);
* power_mw (the bbpd's own supply over one reference cycle that holds one prop
* toggle).
.include header.spice
.include cells.spice
.param dt_ps=-100 dt0_ps=0 tfb_ps=40 tref_ps=105 tprop_req=1
.param rs=50 vsw=0.8 te=125p tper=8n
.include params.spice
* cycle-1 offset: opposite to the test's expected decision unless set
.param dt0e={dt0_ps != 0 ? dt0_ps : (dt_ps < 0 ? 200 : -200)}
.param vl={vdd/2-vsw/2} vh={vdd/2+vsw/2} vm={vdd/2}
.param tfb={tfb_ps*1e-12} tref={tref_ps*1e-12}
* fb 50 % crossings: rising at tper/2+tref+dt0 (cycle 1), falling at
* tper+tref+dt, rising at 3*tper/2+tref+dt (test)
.param ta={tper/2+tref+dt0e*1e-12-tfb/2}
.param tb={tper+tref+dt_ps*1e-12-tfb/2}
.param tc={1.5*tper+tref+dt_ps*1e-12-tfb/2}

Vdd vdd 0 {vdd}
* the bbpd's own supply, for its power figure
Vddp vddp 0 {vdd}
* Reference: 125 MHz trapezoid behind 50 ohm, starting at its mean in the
* middle of a rising edge (ref falls first; refin falls at 4 ns, 12 ns).
* (written out cycle by cycle, no repeat form)
Vsrc src 0 dc {vm} pwl(0 {vm} {te/2} {vh} {tper/2-te/2} {vh} {tper/2+te/2} {vl}
+ {tper-te/2} {vl} {tper+te/2} {vh} {1.5*tper-te/2} {vh} {1.5*tper+te/2} {vl}
+ {2*tper-te/2} {vl} {2*tper+te/2} {vh} {2.5*tper-te/2} {vh} {2.5*tper+te/2} {vl})
Rsrc src refin {rs}
Xrb refin ref vdd 0 refbuf
* loads on ref as in benches/refbuf.sp: wires (50 um to the detectors, 100 um to
* the logic's clock-tree root, 0.2 fF/um), dccsense's clock input (a second
* bbpd, inputs tied), the clock-tree root input (~10 fF)
Xw1 ref 0 cparasitic c=10f
Xw2 ref 0 cparasitic c=20f
Xcl ref 0 cparasitic c=10f
Xds ref vdd 0 p2 e2 vdd 0 bbpd
Xlp2 p2 0 cparasitic c=8f

* fb and fbb: ideal complementary ramps, tfb 0-100 % (tspcdiv8-like edges)
Vfb fb 0 pwl(0 0 {ta} 0 {ta+tfb} {vdd} {tb} {vdd} {tb+tfb} 0 {tc} 0 {tc+tfb} {vdd})
Vfbb fbb 0 pwl(0 {vdd} {ta} {vdd} {ta+tfb} 0 {tb} 0 {tb+tfb} {vdd} {tc} {vdd} {tc+tfb} 0)

Xpd ref fb fbb prop early vddp 0 bbpd
* carries tprop_req into the control section (nothing else on this node)
Vreq req 0 {tprop_req}

* prop's load: dco_fine's two prop-unit driver inputs (~2 fF each, stood for
* by two small inverters) and ~20 um of wire
XLp1n lp1 prop 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp1p lp1 prop vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XLp2n lp2 prop 0 0 sg13_lv_nmos w=0.5u l=0.13u
XLp2p lp2 prop vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xwp prop 0 cparasitic c=4f
* early's load: one logic input (~3 fF, a small inverter) and ~50 um of wire
XLen le early 0 0 sg13_lv_nmos w=0.7u l=0.13u
XLep le early vdd vdd sg13_lv_pmos w=0.7u l=0.13u
Xwe early 0 cparasitic c=10f

* Time-step grid for the test cycle: a dummy pulse train (nothing else on its
* node) whose corners are breakpoints every 3.9 ps from 11.98 ns to 14.32 ns,
* so the decision and up to ~2.1 ns of metastable resolution (slow corner,
* 1 fs from the flip point: ~0.9 ns; ss, 1.14 V, -40 C: 1.26 ns at 0.01 ps and
* 1.63 ns at 1 fs, past grids of 1.1 and 1.6 ns) are integrated on a fine grid; elsewhere
* the step is capped at 19.7 ps. Checked against a
* 0.97 ps grid: resolve times agree within 7 ps down to 1 fs from the flip
* point, where a plain 3.9 ps step cap was off by 50 ps. (Step caps and grid
* are deliberately not round: a cap commensurate with the source's breakpoints
* stopped ngspice with "timestep too small".)
Vgrid grid 0 pulse(0 1m 11.98n 3.9p 3.9p 3.9p 11.7p 200)
Rgrid grid 0 1k
.option method=trap
.control
set noaskquit
* step capped at 19.7 ps (fine grid in the test cycle, see Vgrid)
tran 1p 17n 0 19.7p
rusage all
let fail = 0
let vddv = v(vdd)[0]
let half = vddv/2
let t_ref = -1
let t_fb = -1
let t_p = -1
let pv0 = -1
let pv = -1
let phv = -1
let ev = -1
let iavg = 1
let req = v(req)[0]
* test cycle: ref rises near 12.1 ns
meas tran t_ref when v(ref)=$&half rise=1 td=11n
meas tran t_fb when v(fb)=$&half rise=1 td=11n
* prop before the test edge, at mid-cycle, and after ref has fallen
* (precharge); early after the retiming edge (ref falls near 16.1 ns)
meas tran pv0 find v(prop) at=11.9n
meas tran pv find v(prop) at=14n
meas tran phv find v(prop) at=16.8n
meas tran ev find v(early) at=16.9n
meas tran iavg avg i(vddp) from=8n to=16n
let toggled = (pv0 gt half) ne (pv gt half)
if toggled
  meas tran t_p when v(prop)=$&half cross=1 td=11.5n
  if t_p = -1
    let fail = fail + 1
  end
else
  if req
    echo "ERROR: prop did not toggle in the test cycle"
    let fail = fail + 1
  end
  * prop held its value: its largest excursion from it in the test cycle
  let pmax = -1
  let pmin = -1
  meas tran pmax max v(prop) from=12n to=16n
  meas tran pmin min v(prop) from=12n to=16n
  if pmax = -1
    let fail = fail + 1
  end
  if pmin = -1
    let fail = fail + 1
  end
  if pv0 gt half
    let prop_glitch_mv = (pv0 - pmin)*1e3
  else
    let prop_glitch_mv = (pmax - pv0)*1e3
  end
  echo "prop_glitch_mv = $&prop_glitch_mv"
end
if t_ref = -1
  let fail = fail + 1
end
if t_fb = -1
  let fail = fail + 1
end
if pv0 = -1
  let fail = fail + 1
end
if pv = -1
  let fail = fail + 1
end
if phv = -1
  let fail = fail + 1
end
if ev = -1
  let fail = fail + 1
end
if iavg = 1
  let fail = fail + 1
end
let dt_meas_ps = (t_fb - t_ref)*1e12
let t_prop_ps = (t_p - t_ref)*1e12
let prop = pv gt half
let early = ev gt half
let prop_hold = (phv gt half) eq (pv gt half)
let power_mw = -iavg*vddv*1e3
let tref_meas_ps = t_ref*1e12 - 12000
echo "dt_meas_ps = $&dt_meas_ps"
echo "tref_meas_ps = $&tref_meas_ps"
echo "prop = $&prop"
echo "early = $&early"
echo "prop_v = $&pv"
echo "early_v = $&ev"
echo "prop_hold = $&prop_hold"
echo "prop_toggled = $&toggled"
if toggled
  echo "t_prop_ps = $&t_prop_ps"
end
echo "power_mw = $&power_mw"
if prop_hold = 0
  echo "ERROR: prop changed during precharge"
  let fail = fail + 1
end
if prop = early
  echo "ERROR: prop and early agree (prop must be NOT early)"
  let fail = fail + 1
end
if fail > 0
  echo "ERROR: $&fail bbpd checks failed"
  quit 1
end
quit 0
.endc
.end
