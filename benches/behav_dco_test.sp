* behav_dco_test: the Verilog-A DCO (model/va/dco_behav.va) alone, two codes.
* Code 1 (band1, fine1, prop off) until tsw, then code 2 (band2, fine2,
* prop on) with 30 ps logic edges. The frequency of each is measured from the
* zero crossings of tp - tn over ncyc cycles and compared with the formula
* f = 1/(2*pi*sqrt(L*(c0 + sum b_i*cb_i + nfine*cf - nprop*cp))) computed here
* from the same parameters; the phase integral is checked against the exact
* integral of the two frequencies at tstop (model output variable "phase").
* Prints f1_ghz (code 1), f2_ghz (code 2), their formula values and errors
* (f1_err_pct, f2_err_pct), phase_err_cyc and ok. Fails (ERROR line, ok = 0)
* when either frequency is off the formula by more than 0.1 %, the phase by more
* than 0.1 % of a cycle per 100 cycles, or a measure fails. tstep is the time
* step (fixed by tmax = tstep): 5 ps is 50 steps a 4 GHz cycle; the phase
* integral stays exact at any step, so 25 to 100 ps runs check that too.
* Needs build/va/dco_behav.osdi:  openvaf model/va/dco_behav.va -o build/va/dco_behav.osdi
*   python3 benches/ngrun.py benches/behav_dco_test.sp --header HDR --dir RUN --expect f1_ghz --expect f2_ghz
.include header.spice
.param dL=1n dc0=1.289431p dcb0=8.94476f dcf=0.23747f dcp=0.23747f
.param damp=0.8 drout=100
.param band1=32 fine1=32 band2=45 fine2=10 tsw=30n tstop=60n tstep=5p ncyc=80
.include params.spice

* the model and its parameters (binary band weights from dcb0)
.model dcob dco_behav L={dL} c0={dc0} cb0={dcb0} cb1={2*dcb0} cb2={4*dcb0}
+ cb3={8*dcb0} cb4={16*dcb0} cb5={32*dcb0} cf={dcf} cp={dcp}
+ vcm={vdd/2} amp={damp} rout={drout} vlog={vdd} vsw=0.05

* expected frequencies from the formula
.param twopi=6.283185307179586
.param fexpa={1/(twopi*sqrt(dL*(dc0 + band1*dcb0 + fine1*dcf)))}
.param fexpb={1/(twopi*sqrt(dL*(dc0 + band2*dcb0 + fine2*dcf - dcp)))}

* bit k of a code n as a voltage: {vdd*(floor(n/2^k) - 2*floor(n/2^(k+1)))}
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.func lvl(n,k) {vdd*bit(n,k)}
.func th(n,k) {vdd*(n > k ? 1 : 0)}
Vb0 b0 0 pwl(0 {lvl(band1,0)} {tsw} {lvl(band1,0)} {tsw+30p} {lvl(band2,0)})
Vb1 b1 0 pwl(0 {lvl(band1,1)} {tsw} {lvl(band1,1)} {tsw+30p} {lvl(band2,1)})
Vb2 b2 0 pwl(0 {lvl(band1,2)} {tsw} {lvl(band1,2)} {tsw+30p} {lvl(band2,2)})
Vb3 b3 0 pwl(0 {lvl(band1,3)} {tsw} {lvl(band1,3)} {tsw+30p} {lvl(band2,3)})
Vb4 b4 0 pwl(0 {lvl(band1,4)} {tsw} {lvl(band1,4)} {tsw+30p} {lvl(band2,4)})
Vb5 b5 0 pwl(0 {lvl(band1,5)} {tsw} {lvl(band1,5)} {tsw+30p} {lvl(band2,5)})
* fine thermometer: units 0..n-1 on. Generated lines, one a unit.
Vf0 f0 0 pwl(0 {th(fine1,0)} {tsw} {th(fine1,0)} {tsw+30p} {th(fine2,0)})
Vf1 f1 0 pwl(0 {th(fine1,1)} {tsw} {th(fine1,1)} {tsw+30p} {th(fine2,1)})
Vf2 f2 0 pwl(0 {th(fine1,2)} {tsw} {th(fine1,2)} {tsw+30p} {th(fine2,2)})
Vf3 f3 0 pwl(0 {th(fine1,3)} {tsw} {th(fine1,3)} {tsw+30p} {th(fine2,3)})
Vf4 f4 0 pwl(0 {th(fine1,4)} {tsw} {th(fine1,4)} {tsw+30p} {th(fine2,4)})
Vf5 f5 0 pwl(0 {th(fine1,5)} {tsw} {th(fine1,5)} {tsw+30p} {th(fine2,5)})
Vf6 f6 0 pwl(0 {th(fine1,6)} {tsw} {th(fine1,6)} {tsw+30p} {th(fine2,6)})
Vf7 f7 0 pwl(0 {th(fine1,7)} {tsw} {th(fine1,7)} {tsw+30p} {th(fine2,7)})
Vf8 f8 0 pwl(0 {th(fine1,8)} {tsw} {th(fine1,8)} {tsw+30p} {th(fine2,8)})
Vf9 f9 0 pwl(0 {th(fine1,9)} {tsw} {th(fine1,9)} {tsw+30p} {th(fine2,9)})
Vf10 f10 0 pwl(0 {th(fine1,10)} {tsw} {th(fine1,10)} {tsw+30p} {th(fine2,10)})
Vf11 f11 0 pwl(0 {th(fine1,11)} {tsw} {th(fine1,11)} {tsw+30p} {th(fine2,11)})
Vf12 f12 0 pwl(0 {th(fine1,12)} {tsw} {th(fine1,12)} {tsw+30p} {th(fine2,12)})
Vf13 f13 0 pwl(0 {th(fine1,13)} {tsw} {th(fine1,13)} {tsw+30p} {th(fine2,13)})
Vf14 f14 0 pwl(0 {th(fine1,14)} {tsw} {th(fine1,14)} {tsw+30p} {th(fine2,14)})
Vf15 f15 0 pwl(0 {th(fine1,15)} {tsw} {th(fine1,15)} {tsw+30p} {th(fine2,15)})
Vf16 f16 0 pwl(0 {th(fine1,16)} {tsw} {th(fine1,16)} {tsw+30p} {th(fine2,16)})
Vf17 f17 0 pwl(0 {th(fine1,17)} {tsw} {th(fine1,17)} {tsw+30p} {th(fine2,17)})
Vf18 f18 0 pwl(0 {th(fine1,18)} {tsw} {th(fine1,18)} {tsw+30p} {th(fine2,18)})
Vf19 f19 0 pwl(0 {th(fine1,19)} {tsw} {th(fine1,19)} {tsw+30p} {th(fine2,19)})
Vf20 f20 0 pwl(0 {th(fine1,20)} {tsw} {th(fine1,20)} {tsw+30p} {th(fine2,20)})
Vf21 f21 0 pwl(0 {th(fine1,21)} {tsw} {th(fine1,21)} {tsw+30p} {th(fine2,21)})
Vf22 f22 0 pwl(0 {th(fine1,22)} {tsw} {th(fine1,22)} {tsw+30p} {th(fine2,22)})
Vf23 f23 0 pwl(0 {th(fine1,23)} {tsw} {th(fine1,23)} {tsw+30p} {th(fine2,23)})
Vf24 f24 0 pwl(0 {th(fine1,24)} {tsw} {th(fine1,24)} {tsw+30p} {th(fine2,24)})
Vf25 f25 0 pwl(0 {th(fine1,25)} {tsw} {th(fine1,25)} {tsw+30p} {th(fine2,25)})
Vf26 f26 0 pwl(0 {th(fine1,26)} {tsw} {th(fine1,26)} {tsw+30p} {th(fine2,26)})
Vf27 f27 0 pwl(0 {th(fine1,27)} {tsw} {th(fine1,27)} {tsw+30p} {th(fine2,27)})
Vf28 f28 0 pwl(0 {th(fine1,28)} {tsw} {th(fine1,28)} {tsw+30p} {th(fine2,28)})
Vf29 f29 0 pwl(0 {th(fine1,29)} {tsw} {th(fine1,29)} {tsw+30p} {th(fine2,29)})
Vf30 f30 0 pwl(0 {th(fine1,30)} {tsw} {th(fine1,30)} {tsw+30p} {th(fine2,30)})
Vf31 f31 0 pwl(0 {th(fine1,31)} {tsw} {th(fine1,31)} {tsw+30p} {th(fine2,31)})
Vf32 f32 0 pwl(0 {th(fine1,32)} {tsw} {th(fine1,32)} {tsw+30p} {th(fine2,32)})
Vf33 f33 0 pwl(0 {th(fine1,33)} {tsw} {th(fine1,33)} {tsw+30p} {th(fine2,33)})
Vf34 f34 0 pwl(0 {th(fine1,34)} {tsw} {th(fine1,34)} {tsw+30p} {th(fine2,34)})
Vf35 f35 0 pwl(0 {th(fine1,35)} {tsw} {th(fine1,35)} {tsw+30p} {th(fine2,35)})
Vf36 f36 0 pwl(0 {th(fine1,36)} {tsw} {th(fine1,36)} {tsw+30p} {th(fine2,36)})
Vf37 f37 0 pwl(0 {th(fine1,37)} {tsw} {th(fine1,37)} {tsw+30p} {th(fine2,37)})
Vf38 f38 0 pwl(0 {th(fine1,38)} {tsw} {th(fine1,38)} {tsw+30p} {th(fine2,38)})
Vf39 f39 0 pwl(0 {th(fine1,39)} {tsw} {th(fine1,39)} {tsw+30p} {th(fine2,39)})
Vf40 f40 0 pwl(0 {th(fine1,40)} {tsw} {th(fine1,40)} {tsw+30p} {th(fine2,40)})
Vf41 f41 0 pwl(0 {th(fine1,41)} {tsw} {th(fine1,41)} {tsw+30p} {th(fine2,41)})
Vf42 f42 0 pwl(0 {th(fine1,42)} {tsw} {th(fine1,42)} {tsw+30p} {th(fine2,42)})
Vf43 f43 0 pwl(0 {th(fine1,43)} {tsw} {th(fine1,43)} {tsw+30p} {th(fine2,43)})
Vf44 f44 0 pwl(0 {th(fine1,44)} {tsw} {th(fine1,44)} {tsw+30p} {th(fine2,44)})
Vf45 f45 0 pwl(0 {th(fine1,45)} {tsw} {th(fine1,45)} {tsw+30p} {th(fine2,45)})
Vf46 f46 0 pwl(0 {th(fine1,46)} {tsw} {th(fine1,46)} {tsw+30p} {th(fine2,46)})
Vf47 f47 0 pwl(0 {th(fine1,47)} {tsw} {th(fine1,47)} {tsw+30p} {th(fine2,47)})
Vf48 f48 0 pwl(0 {th(fine1,48)} {tsw} {th(fine1,48)} {tsw+30p} {th(fine2,48)})
Vf49 f49 0 pwl(0 {th(fine1,49)} {tsw} {th(fine1,49)} {tsw+30p} {th(fine2,49)})
Vf50 f50 0 pwl(0 {th(fine1,50)} {tsw} {th(fine1,50)} {tsw+30p} {th(fine2,50)})
Vf51 f51 0 pwl(0 {th(fine1,51)} {tsw} {th(fine1,51)} {tsw+30p} {th(fine2,51)})
Vf52 f52 0 pwl(0 {th(fine1,52)} {tsw} {th(fine1,52)} {tsw+30p} {th(fine2,52)})
Vf53 f53 0 pwl(0 {th(fine1,53)} {tsw} {th(fine1,53)} {tsw+30p} {th(fine2,53)})
Vf54 f54 0 pwl(0 {th(fine1,54)} {tsw} {th(fine1,54)} {tsw+30p} {th(fine2,54)})
Vf55 f55 0 pwl(0 {th(fine1,55)} {tsw} {th(fine1,55)} {tsw+30p} {th(fine2,55)})
Vf56 f56 0 pwl(0 {th(fine1,56)} {tsw} {th(fine1,56)} {tsw+30p} {th(fine2,56)})
Vf57 f57 0 pwl(0 {th(fine1,57)} {tsw} {th(fine1,57)} {tsw+30p} {th(fine2,57)})
Vf58 f58 0 pwl(0 {th(fine1,58)} {tsw} {th(fine1,58)} {tsw+30p} {th(fine2,58)})
Vf59 f59 0 pwl(0 {th(fine1,59)} {tsw} {th(fine1,59)} {tsw+30p} {th(fine2,59)})
Vf60 f60 0 pwl(0 {th(fine1,60)} {tsw} {th(fine1,60)} {tsw+30p} {th(fine2,60)})
Vf61 f61 0 pwl(0 {th(fine1,61)} {tsw} {th(fine1,61)} {tsw+30p} {th(fine2,61)})
Vf62 f62 0 pwl(0 {th(fine1,62)} {tsw} {th(fine1,62)} {tsw+30p} {th(fine2,62)})
Vf63 f63 0 pwl(0 {th(fine1,63)} {tsw} {th(fine1,63)} {tsw+30p} {th(fine2,63)})
* prop: off for code 1, both units on for code 2
Vp0 p0 0 pwl(0 0 {tsw} 0 {tsw+30p} {vdd})
Vp1 p1 0 pwl(0 0 {tsw} 0 {tsw+30p} {vdd})

N1 tp tn b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ p0 p1 dcob
* a light load on each side (a divider input, ~30 fF) so rout is exercised
Cl1 tp 0 30f
Cl2 tn 0 30f

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.csparam fexpa={fexpa}
.csparam fexpb={fexpb}
.csparam tsw={tsw}
.csparam tstop={tstop}
.csparam ncyc={ncyc}

.control
pre_osdi root/build/va/dco_behav.osdi
set noaskquit
save v(tp) v(tn) @n1[phase] @n1[freq]
run
rusage all
let ok = 1
let vd = v(tp) - v(tn)
* code 1: ncyc cycles ending 2 ns before the switch; code 2: ncyc cycles from 2 ns after
let nra = floor((tsw - 2n) * fexpa) - ncyc
let nrb = floor((tsw + 2n) * fexpb) + 2
let nra2 = nra + ncyc
let nrb2 = nrb + ncyc
let ta1 = -1
let ta2 = -1
let tb1 = -1
let tb2 = -1
meas tran ta1 when vd=0 rise=$&nra
meas tran ta2 when vd=0 rise=$&nra2
meas tran tb1 when vd=0 rise=$&nrb
meas tran tb2 when vd=0 rise=$&nrb2
if ta1 < 0 | ta2 <= ta1 | tb1 < tsw | tb2 <= tb1
  echo "ERROR: a crossing measure failed"
  let ok = 0
  let fa_ghz = 0
  let fb_ghz = 0
else
  let fa_ghz = 1e-9 * ncyc / (ta2 - ta1)
  let fb_ghz = 1e-9 * ncyc / (tb2 - tb1)
end
let erra_pct = 100 * (fa_ghz * 1e9 / fexpa - 1)
let errb_pct = 100 * (fb_ghz * 1e9 / fexpb - 1)
* phase at tstop against the exact integral (the code edge is 30 ps wide: its
* half-way point stands for the switch)
let ph = @n1[phase]
let np = length(ph)
let phend = ph[np - 1]
let phexp = 2 * pi * (fexpa * (tsw + 15p) + fexpb * (tstop - tsw - 15p))
let errph_cyc = (phend - phexp) / (2 * pi)
let ncyc_run = phexp / (2 * pi)
if abs(erra_pct) > 0.1 | abs(errb_pct) > 0.1
  echo "ERROR: frequency off the formula by more than 0.1 %"
  let ok = 0
end
if abs(errph_cyc) > 1e-3 * ncyc_run / 100
  echo "ERROR: phase integral off by more than 0.1 % of a cycle per 100 cycles"
  let ok = 0
end
let fexpa_ghz = fexpa * 1e-9
let fexpb_ghz = fexpb * 1e-9
echo "f1_ghz = $&fa_ghz"
echo "f1_formula_ghz = $&fexpa_ghz"
echo "f1_err_pct = $&erra_pct"
echo "f2_ghz = $&fb_ghz"
echo "f2_formula_ghz = $&fexpb_ghz"
echo "f2_err_pct = $&errb_pct"
echo "phase_err_cyc = $&errph_cyc"
echo "ok = $&ok"
.endc
.end
