* dco bench: the Roatix DCO free-running, its tank loaded as in the loop
* (circuits/roatix_core.sp: roatix_tank with roatix_tankload, the bias block)
*
* Sets a band (0..63), a fine code (0..64 units on), the half and quarter units
* fh, fq (0/1) and prop (0/1), starts the oscillation from a small initial
* condition, lets the amplitude settle, then measures over ncyc whole cycles
* after tmeas:
*   f_ghz     oscillation frequency, ncyc periods between rising zero crossings
*             of v(tp) - v(tn)
*   amp_vpk   differential peak amplitude, (max - min) / 2 of v(tp) - v(tn)
*             over the same window
*   vcm_v     tank common mode, mean of (v(tp) + v(tn)) / 2 over the window
*   idd_ma    mean current from the supply over the window: bias, DCO core,
*             bank and fine drivers, both CML dividers, cml2cmos, DCC and
*             buffer (the serializer's clock input has its own supply)
*   p_mw      vdd x idd_ma
*   amp_drift_pct  amplitude over the window's second half against its first
*             (a decay by more than dtol, 2 %, is an ERROR: a dying tank)
* ms per step is printed by benches/ngrun.py from rusage.
* The deck prints no figure (and an ERROR line) when the oscillation does not
* start or any measure fails.
*
* Parameters (params.spice overrides): band, fine, fh, fq, prop, tstop, tmeas, ncyc, dtol,
* tmax (largest time step: 50 steps a cycle at the top band, 4.35 GHz).
*
* With nwin > 0 the deck reads the settled amplitude instead (benches/edge.py): it
* runs window by window of twin from t = 0 and prints each window's amp_vpk as
* amp_wK (K from 1). It stops with win_settled = 1 once the last nrun windows lie
* within wtol of the last, which is at least wfloor (an oscillation); otherwise
* with win_settled = 0 when a window falls under wdead (a dead tank) or after nwin
* windows. tstop must reach nwin * twin. A tank that decays is a result in this
* mode, not an error, so it prints no ERROR line for it.
*
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.param band=31 fine=32 fh=0 fq=0 prop=0 tstop=16n tmeas=10n ncyc=20 tmax=4.5p vic=0.01 vcm0=0.50
.param nwin=0 twin=2n nrun=5 wtol=0.02 wfloor=0.1 wdead=0.01 dtol=0.02
.include params.spice
* band bits from the integer band code (b0 = LSB)
.param bb0={band-2*floor(band/2)}
.param bb1={floor(band/2)-2*floor(band/4)}
.param bb2={floor(band/4)-2*floor(band/8)}
.param bb3={floor(band/8)-2*floor(band/16)}
.param bb4={floor(band/16)-2*floor(band/32)}
.param bb5={floor(band/32)-2*floor(band/64)}

* ---- supplies and stimulus (bench only) ----
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 b0 0 {vdd*bb0}
Vb1 b1 0 {vdd*bb1}
Vb2 b2 0 {vdd*bb2}
Vb3 b3 0 {vdd*bb3}
Vb4 b4 0 {vdd*bb4}
Vb5 b5 0 {vdd*bb5}
* the integral's half and quarter units
Vfh fh 0 {vdd*fh}
Vfq fq 0 {vdd*fq}
* prop drives p0 and p1 together, as bbpd.prop does
Vpr pr 0 {vdd*prop}
* fine thermometer code: f_i = vdd when i < fine
Vf0 f0 0 {vdd*min(1,max(0,fine-0))}
Vf1 f1 0 {vdd*min(1,max(0,fine-1))}
Vf2 f2 0 {vdd*min(1,max(0,fine-2))}
Vf3 f3 0 {vdd*min(1,max(0,fine-3))}
Vf4 f4 0 {vdd*min(1,max(0,fine-4))}
Vf5 f5 0 {vdd*min(1,max(0,fine-5))}
Vf6 f6 0 {vdd*min(1,max(0,fine-6))}
Vf7 f7 0 {vdd*min(1,max(0,fine-7))}
Vf8 f8 0 {vdd*min(1,max(0,fine-8))}
Vf9 f9 0 {vdd*min(1,max(0,fine-9))}
Vf10 f10 0 {vdd*min(1,max(0,fine-10))}
Vf11 f11 0 {vdd*min(1,max(0,fine-11))}
Vf12 f12 0 {vdd*min(1,max(0,fine-12))}
Vf13 f13 0 {vdd*min(1,max(0,fine-13))}
Vf14 f14 0 {vdd*min(1,max(0,fine-14))}
Vf15 f15 0 {vdd*min(1,max(0,fine-15))}
Vf16 f16 0 {vdd*min(1,max(0,fine-16))}
Vf17 f17 0 {vdd*min(1,max(0,fine-17))}
Vf18 f18 0 {vdd*min(1,max(0,fine-18))}
Vf19 f19 0 {vdd*min(1,max(0,fine-19))}
Vf20 f20 0 {vdd*min(1,max(0,fine-20))}
Vf21 f21 0 {vdd*min(1,max(0,fine-21))}
Vf22 f22 0 {vdd*min(1,max(0,fine-22))}
Vf23 f23 0 {vdd*min(1,max(0,fine-23))}
Vf24 f24 0 {vdd*min(1,max(0,fine-24))}
Vf25 f25 0 {vdd*min(1,max(0,fine-25))}
Vf26 f26 0 {vdd*min(1,max(0,fine-26))}
Vf27 f27 0 {vdd*min(1,max(0,fine-27))}
Vf28 f28 0 {vdd*min(1,max(0,fine-28))}
Vf29 f29 0 {vdd*min(1,max(0,fine-29))}
Vf30 f30 0 {vdd*min(1,max(0,fine-30))}
Vf31 f31 0 {vdd*min(1,max(0,fine-31))}
Vf32 f32 0 {vdd*min(1,max(0,fine-32))}
Vf33 f33 0 {vdd*min(1,max(0,fine-33))}
Vf34 f34 0 {vdd*min(1,max(0,fine-34))}
Vf35 f35 0 {vdd*min(1,max(0,fine-35))}
Vf36 f36 0 {vdd*min(1,max(0,fine-36))}
Vf37 f37 0 {vdd*min(1,max(0,fine-37))}
Vf38 f38 0 {vdd*min(1,max(0,fine-38))}
Vf39 f39 0 {vdd*min(1,max(0,fine-39))}
Vf40 f40 0 {vdd*min(1,max(0,fine-40))}
Vf41 f41 0 {vdd*min(1,max(0,fine-41))}
Vf42 f42 0 {vdd*min(1,max(0,fine-42))}
Vf43 f43 0 {vdd*min(1,max(0,fine-43))}
Vf44 f44 0 {vdd*min(1,max(0,fine-44))}
Vf45 f45 0 {vdd*min(1,max(0,fine-45))}
Vf46 f46 0 {vdd*min(1,max(0,fine-46))}
Vf47 f47 0 {vdd*min(1,max(0,fine-47))}
Vf48 f48 0 {vdd*min(1,max(0,fine-48))}
Vf49 f49 0 {vdd*min(1,max(0,fine-49))}
Vf50 f50 0 {vdd*min(1,max(0,fine-50))}
Vf51 f51 0 {vdd*min(1,max(0,fine-51))}
Vf52 f52 0 {vdd*min(1,max(0,fine-52))}
Vf53 f53 0 {vdd*min(1,max(0,fine-53))}
Vf54 f54 0 {vdd*min(1,max(0,fine-54))}
Vf55 f55 0 {vdd*min(1,max(0,fine-55))}
Vf56 f56 0 {vdd*min(1,max(0,fine-56))}
Vf57 f57 0 {vdd*min(1,max(0,fine-57))}
Vf58 f58 0 {vdd*min(1,max(0,fine-58))}
Vf59 f59 0 {vdd*min(1,max(0,fine-59))}
Vf60 f60 0 {vdd*min(1,max(0,fine-60))}
Vf61 f61 0 {vdd*min(1,max(0,fine-61))}
Vf62 f62 0 {vdd*min(1,max(0,fine-62))}
Vf63 f63 0 {vdd*min(1,max(0,fine-63))}

* ---- the DCO as the loop has it: bias, the tank (circuits/roatix_core.sp,
* roatix_tank: coil, core, bank, fine DAC and the tank's routes) and the
* tank's real loads (roatix_tankload: both CML dividers and the DCC path with
* its buffer), the second divider loaded by cml2cmos, the buffer by the
* serializer's clock input (its own supply)
Xbias ibias vbn en vdd 0 bias
Xtank tp tn ibias en b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq pr pr vdd 0 roatix_tank
Xtl tp tn vbn d2p d2n 0 0 0 0 0 0 0 sp sn vdd 0 roatix_tankload
Xc2c d2p d2n clk1g vdd 0 cml2cmos
Xwc2c clk1g 0 cparasitic c=1.5f
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload
.nodeset v(xtl.xd1.ckp)={0.85*vdd} v(xtl.xd1.ckn)={0.85*vdd}
+ v(xtl.xd2.ckp)={0.85*vdd} v(xtl.xd2.ckn)={0.85*vdd}

* ---- start: a small differential initial condition on the tank ----
* Holding tp and tn 2 x vic apart in the operating point puts a current of
* 2 vic / Rs (8 mA for vic = 10 mV) in the coil at t = 0: a deterministic kick
* of a few hundred mV that the core grows to its amplitude within ~2 ns.
* vcm0 is the oscillating common mode (~0.50 V at tt), so the start does not
* step the common mode: a step would kick the bank's inner nodes through Cu
* and they would relax through the 10 kohm bias resistors with tau ~25 ns.
.ic v(tp)={vcm0+vic} v(tn)={vcm0-vic}

* Straight to gmin stepping: at tt transistors, wcs passives, 1.14 V, -40 C the
* first Newton step of the operating point was singular in the bias block's
* rppd, which the runner rejects (as benches/dco_margin.sp).
.options method=trap noopiter
.tran 0.1p {tstop} 0 {tmax}
.csparam tmeas={tmeas}
.csparam ncyc={ncyc}
.csparam vddv={vdd}
.csparam nwin={nwin}
.csparam twin={twin}
.csparam nrun={nrun}
.csparam wtol={wtol}
.csparam wfloor={wfloor}
.csparam wdead={wdead}
.csparam dtol={dtol}

.control
if nwin > 0
  * ---- settled amplitude, window by window
  let w_amp = vector(nwin) * 0
  let w_k = 0
  let w_done = 0
  while w_k < nwin & w_done = 0
    let w_t1 = (w_k + 1) * twin
    stop when time = $&w_t1
    if w_k = 0
      run
    else
      resume
    end
    let w_t0 = w_k * twin
    let w_tend = time[length(time) - 1]
    let vd = v(tp) - v(tn)
    let w_max = -1
    let w_min = 1
    meas tran w_max max vd from=$&w_t0 to=$&w_tend
    meas tran w_min min vd from=$&w_t0 to=$&w_tend
    if w_max < 0 | w_min > 0
      echo "ERROR: dco bench: window $&w_k not measured"
      let w_done = 2
    else
      let w_a = (w_max - w_min) / 2
      let w_amp[w_k] = w_a
      let w_k = w_k + 1
      echo "amp_w$&w_k = $&w_a"
      if w_a < wdead
        let w_done = 3
      end
      if w_k >= nrun & w_a >= wfloor
        let w_hi = w_a
        let w_lo = w_a
        let w_i = w_k - nrun
        while w_i < w_k
          if w_amp[w_i] > w_hi
            let w_hi = w_amp[w_i]
          end
          if w_amp[w_i] < w_lo
            let w_lo = w_amp[w_i]
          end
          let w_i = w_i + 1
        end
        if w_hi - w_lo <= wtol * w_a
          let w_done = 1
        end
      end
    end
  end
  rusage all
  if w_done < 2 | w_done = 3
    let win_settled = 0
    if w_done = 1
      let win_settled = 1
    end
    let win_n = w_k
    print win_settled
    print win_n
  end
else
run
rusage all
set numdgt=10
let vd = v(tp) - v(tn)
let vc = (v(tp) + v(tn)) / 2
let idd = -i(Vdd)
* internal measures (m_*); sentinels, since a failed measure leaves its
* vector untouched
let m_ta = -1
let m_tb = -1
let m_vmax = -1
let m_vmin = 1
let m_vcm = -1
let m_idd = -1
let m_tm = -1
let m_a1max = -1
let m_a1min = 1
let m_a2max = -1
let m_a2min = 1
let nb = ncyc + 1
let nm = floor(ncyc / 2) + 1
meas tran m_ta when vd=0 rise=1 td=$&tmeas
meas tran m_tm when vd=0 rise=$&nm td=$&tmeas
meas tran m_tb when vd=0 rise=$&nb td=$&tmeas
if m_ta > 0 & m_tm > m_ta & m_tb > m_tm
  meas tran m_vmax max vd from=$&m_ta to=$&m_tb
  meas tran m_vmin min vd from=$&m_ta to=$&m_tb
  meas tran m_vcm avg vc from=$&m_ta to=$&m_tb
  meas tran m_idd avg idd from=$&m_ta to=$&m_tb
  meas tran m_a1max max vd from=$&m_ta to=$&m_tm
  meas tran m_a1min min vd from=$&m_ta to=$&m_tm
  meas tran m_a2max max vd from=$&m_tm to=$&m_tb
  meas tran m_a2min min vd from=$&m_tm to=$&m_tb
end
let m_amp = (m_vmax - m_vmin) / 2
* the window's second half against its first: a tank that decays by more
* than dtol is no oscillation, whatever its amplitude (a healthy tank settles
* by under 0.6 % in 2 ns after 10 ns)
let m_a1 = (m_a1max - m_a1min) / 2
let m_a2 = (m_a2max - m_a2min) / 2
let m_drift = 0
if m_a1 > 0
  let m_drift = m_a2 / m_a1 - 1
end
* figures only when every measure succeeded and the tank oscillates
* (amplitude above 0.1 V, not decaying); otherwise an ERROR line and no figures
if m_drift < -dtol
  echo "ERROR: dco bench: the tank decays ($&m_a1 V then $&m_a2 V over the window's halves)"
end
if m_ta > 0 & m_tb > m_ta & m_amp > 0.1 & m_vcm > 0 & m_idd > 0 & m_drift >= -dtol
  let f_ghz = ncyc / (m_tb - m_ta) / 1e9
  let amp_vpk = m_amp
  let vcm_v = m_vcm
  let idd_ma = m_idd * 1e3
  let p_mw = m_idd * vddv * 1e3
  let amp_drift_pct = m_drift * 100
  print f_ghz
  print amp_vpk
  print vcm_v
  print idd_ma
  print p_mw
  print amp_drift_pct
else
  echo "ERROR: dco bench: no oscillation or a failed measure (ta $&m_ta tb $&m_tb amp $&m_amp)"
end
end
.endc
.end
