* dccsense bench: decision vs duty near 50 % in both chop states, and the
* comparator's offset from a slow differential DC sweep up and down.
*
* Part A: sp/sn are 4 GHz CML-like clocks (ideal, through the driver's 150 ohm,
* 0.32 V a side about 1.02 V, 40 ps edges) at duty 50 - dd and 50 + dd. chop = 0
* until 60 ns, then 1. Decisions are read just before the next ref rising edge
* (dec changes at ref falling). Per chop state the last three decisions (after the
* filter settles and after the two discarded ones that follow a chop change) must
* agree and carry the right sign: dec = (duty > 50) at chop 0, (duty < 50) at chop 1.
* The filter nodes start at the common mode (.ic), so the run skips the power-up
* charge of the filter; a duty step still settles through the whole filter.
* Part B: sp/sn at DC, common mode 1.02 V, difference ramped -vr..+vr and back
* (one ref cycle per step); the flip points up and down average to the input
* offset (the filter's lag and any hysteresis cancel), per chop state; with
* nominal models the offset is the circuit's systematic part only. Known answer:
* vos_inj adds a difference ahead of the filter, so both chop states must read
* -vos_inj (an offset ahead of the chopper is not cancelled by it).
* The ramp has 16 steps each way: resolution vr/8 (0.25 mV at vr = 2 mV); with
* mismatch models raise vr above the offset (vr = 12m: 1.5 mV steps). No flip fails.
* Part C: the filter alone: .ac from sp - sn to f2p - f2n (ripple_4g_db at 4 GHz,
* f3db_mhz), and a 10 mV differential step at 10 ns with the comparator idle (ref
* held low: its kickback would hide the tail of the step) (settle_ns: time to stay
* within 0.1 % of the step). Typical targets 50 ns and -80 dB; the bench fails
* beyond 64 ns or -75 dB (corner limits, see the control section).
* Figures: decA_c0/_c1 (duty 50 - dd), decB_c0/_c1 (50 + dd), sense_ok (1 = all
* signs right), power_uw (Part A), offset_c0_mv, offset_c1_mv, hyst_c0_mv, hyst_c1_mv.
.include header.spice
.include cells.spice
.param dd_pct=0.2 vcm=1.02 vse=0.32 tr_s=40p rs=150 duty_pct=50 vr=2m partb=0 chop_b=0 vos_inj=0 pstep=0 refon=1
.include params.spice
.param tper=250p
.param pw={duty_pct/100*tper - tr_s}
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
* reference: 125 MHz, rail to rail, 50 ps edges, through 50 ohm; rising at 2 + 8k ns
Vref ref0 0 PULSE(0 {vdd*refon} 2n 50p 50p 3.95n 8n)
Rref ref0 ref 50
* chop: Part A 0 -> 1 at 60 ns; Part B held at chop_b
Vchop chop 0 PULSE({partb*chop_b*vdd} {(1-partb+partb*chop_b)*vdd} 60n 50p 50p 10u 20u)
* Part A clocks; Part B: DC about vcm with the difference from the ramp source
Vpa pa 0 PULSE({vcm-vse/2} {vcm+vse/2} 0 {tr_s} {tr_s} {pw} {tper}) AC 0.5
Vpn pn 0 PULSE({vcm+vse/2} {vcm-vse/2} 0 {tr_s} {tr_s} {pw} {tper}) AC 0.5 180
* ramp: -vr held 62 ns, up to +vr over 16 ref cycles, back down over 16
Vramp ramp 0 PWL(0 {-vr} 62n {-vr} 190n {vr} 318n {-vr})
Bsp sp0 0 V = (1-partb)*v(pa) + partb*(vcm + 0.5*((1-pstep)*v(ramp) + vos_inj + pstep*v(stp)))
Bsn sn0 0 V = (1-partb)*v(pn) + partb*(vcm - 0.5*((1-pstep)*v(ramp) + vos_inj + pstep*v(stp)))
* Part C: a 10 mV differential step at 10 ns
Vstp stp 0 PWL(0 0 10n 0 10.05n 10m)
Rsp sp0 sp {rs}
Rsn sn0 sn {rs}
Xs sp sn ref chop dec vdds 0 dccsense
.ic v(xs.f1p)={vcm} v(xs.f1n)={vcm} v(xs.f2p)={vcm} v(xs.f2n)={vcm}
.control
option sparse
* state across tran runs lives in shell variables (each tran opens a new plot)
set ok = 1
* ---------------- Part A ----------------
foreach side -1 1
  alterparam duty_pct = {50 + $side * dd_pct}
  alterparam partb = 0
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
  * all three decisions of a chop state must agree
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
* ---------------- Part B ----------------
alterparam partb = 1
foreach cb 0 1
  alterparam chop_b = $cb
  reset
  tran 20p 326n 0 20p
  rusage all
  let k = 8
  let prev = -1
  let vprev = 0
  let fup = 1e30
  let fdn = 1e30
  while k le 39
    let tk = 2e-9 + 8e-9 * k
    let tr = tk + 7.9e-9
    let dv = -1e30
    meas tran dv find v(dec) at=$&tr
    let vin = -1e30
    meas tran vin find v(ramp) at=$&tk
    if dv eq -1e30 or vin eq -1e30
      echo "ERROR: sweep decision $&k not measured"
    end
    let bit = dv gt 0.6
    if k eq 8 or k eq 24
      let prev = bit
    end
    if bit ne prev
      if k lt 24 and fup eq 1e30
        let fup = 0.5 * (vin + vprev)
      end
      if k ge 24 and fdn eq 1e30
        let fdn = 0.5 * (vin + vprev)
      end
    end
    let prev = bit
    let vprev = vin
    let k = k + 1
  end
  if fup eq 1e30 or fdn eq 1e30
    echo "ERROR: no flip in the offset sweep at chop $cb (offset beyond +-vr?)"
  else
    let os = 500 * (fup + fdn)
    let hy = 1000 * (fup - fdn)
    if $cb eq 0
      echo "offset_c0_mv = $&os"
      echo "hyst_c0_mv = $&hy"
    else
      echo "offset_c1_mv = $&os"
      echo "hyst_c1_mv = $&hy"
    end
  end
end
* ---------------- Part C ----------------
alterparam partb = 0
alterparam pstep = 0
reset
ac dec 50 1meg 10g
let hf = mag((v(xs.f2p) - v(xs.f2n)) / (v(sp) - v(sn)))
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
alterparam partb = 1
alterparam pstep = 1
alterparam chop_b = 0
alterparam refon = 0
reset
tran 20p 80n 0 20p
let fd = v(xs.f2p) - v(xs.f2n)
let er = abs(fd - 10m)
let ts = -1e30
meas tran ts when er=10u fall=last
if ts eq -1e30
  echo "ERROR: filter step settling not measured"
end
let tsn = (ts - 10n) * 1e9
echo "settle_ns = $&tsn"
* limits at every corner: RC moves +-20 % (rppd and cmim +-10 % each), so the typical
* targets (ripple < -80 dB, 0.1 % in 50 ns) become -77.5 dB at fast and 59 ns at slow.
* What the sensor needs: ripple well under one trim step (~1.2 mV), and settling inside
* the logic's 128 ns between decisions.
if tsn gt 64
  echo "ERROR: filter settles slower than 64 ns (half the decision interval)"
end
if f4 gt -75
  echo "ERROR: 4 GHz ripple above -75 dB"
end
.endc
.end
