* tspcdiv8 bench: rail-to-rail clock (fin GHz, 30 ps edges, 100 ohm source) -> tspcdiv8,
* fb and fbb loaded by the StrongARM inputs of bbpd (5 fF each), the logic's counter on fb
* (3 fF) and ~100 um of wire each (15 fF); cnt by the search's counter (3 fF) and its wire.
* rstb low for the first trst, released 0.3 of a period after an i rising edge. Prints:
* reset_ok (fb high and fbb low through the reset, 1/0), fb_period_ns, fb_ratio,
* fb_duty_pct, cnt_ratio (cnt period over i period, must be 4), t_first_ns and
* t_first_periods (release to the first fb rising edge, in ns and in i periods),
* tcq_ps (i rising to fb rising, at 50 % of vdd), skew_ps (fb rising minus fbb falling
* crossing), power_mw.
.include header.spice
.include cells.spice
.param fin=1 trst=10n rs=100 tedge=30p
.include params.spice

Vdd vdd 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vss vss 0 0
.param tper={1n/fin}
Vi is 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
Ri is i {rs}
Vr rstb 0 pwl(0 0 {trst+0.3*tper} 0 {trst+0.3*tper+tedge} {vdd})

XD i fb fbb cnt rstb vdd1 vss tspcdiv8
XL1 fb vss cparasitic c=8f      ; StrongARM input (5 fF) and counter input (3 fF)
XL2 fbb vss cparasitic c=5f     ; StrongARM input
XW1 fb vss cparasitic c=15f     ; route to bbpd and logic, ~100 um
XW2 fbb vss cparasitic c=15f    ; route to bbpd, ~100 um
XL3 cnt vss cparasitic c=18f    ; counter input (3 fF) and ~100 um of wire

.option method=trap
* tspcdiv8 has stack nodes with no DC path while both series devices are off (e.g. between
* the clock and data NMOS of the precharge stage with the clock low); at the fast corner
* (-40 C, no junction leakage) the operating point then fails: 100 pA/V to ground on every
* node (10 Gohm, a 2 fF node decays in 20 us) keeps it defined without touching function
.option rshunt=1e10
.csparam fin={fin}
.csparam trst={trst}
.csparam tper={tper}
.tran {tper/200} {trst+0.3*tper+45*tper} 0 {tper/200}

.control
set noaskquit
run
rusage all
let ok = 1
let vh = v(vdd)[0] / 2
let trel = trst + 0.3 * tper
let tend = trel + 45 * tper
* reset: fb stays high and fbb low from 6 periods in (the reset's two retiming
* flops and the weak set of stages 2 and 3) until the release
let t1 = 6 * tper
meas tran fbmin min v(fb) from=$&t1 to=$&trel
meas tran fbbmax max v(fbb) from=$&t1 to=$&trel
* after the release
meas tran tf1 when v(fb)=$&vh rise=1 td=$&trel
meas tran tf2 when v(fb)=$&vh rise=2 td=$&trel
meas tran tf5 when v(fb)=$&vh rise=5 td=$&trel
meas tran tff2 when v(fb)=$&vh fall=3 td=$&trel
meas tran tbb2 when v(fbb)=$&vh fall=2 td=$&trel
meas tran tc2 when v(cnt)=$&vh rise=2 td=$&trel
meas tran tc6 when v(cnt)=$&vh rise=6 td=$&trel
* the i edge that made it: the last i rising edge within one period before (tcq < tper)
let tq = tf2 - tper
meas tran ti when v(i)=$&vh rise=1 td=$&tq
meas tran idd avg i(vdd1) from=$&tf2 to=$&tf5
if length(fbmin) < 1 | length(fbbmax) < 1 | length(tc2) < 1 | length(tc6) < 1 | length(tf1) < 1 | length(tf5) < 1 | length(tff2) < 1 | length(tbb2) < 1 | length(ti) < 1 | length(idd) < 1
  echo "ERROR: a measure failed"
  let ok = 0
end
if ok > 0
  let reset_ok = 0
  if fbmin > 0.9 * v(vdd)[0] & fbbmax < 0.1 * v(vdd)[0]
    let reset_ok = 1
  end
  let fb_period_ns = (tf5 - tf2) / 3 * 1e9
  let fb_duty_pct = 100 * (tff2 - tf2) / (fb_period_ns * 1e-9)
  let t_first_ns = (tf1 - trel) * 1e9
  let t_first_periods = (tf1 - trel) / tper
  let cnt_ratio = (tc6 - tc2) / 4 / tper
  let tcq_ps = (tf2 - ti) * 1e12
  let skew_ps = (tf2 - tbb2) * 1e12
  let power_mw = -idd * v(vdd)[0] * 1e3
  let fb_ratio = fb_period_ns / (tper * 1e9)
  echo "reset_ok = $&reset_ok"
  echo "fb_period_ns = $&fb_period_ns"
  echo "fb_ratio = $&fb_ratio"
  echo "fb_duty_pct = $&fb_duty_pct"
  echo "t_first_ns = $&t_first_ns"
  echo "t_first_periods = $&t_first_periods"
  echo "cnt_ratio = $&cnt_ratio"
  echo "tcq_ps = $&tcq_ps"
  echo "skew_ps = $&skew_ps"
  echo "power_mw = $&power_mw"
end
.endc
.end
