* behav_loop: the `behav` settling run of use case 1. Verilog-A DCO
* (model/va/dco_behav.va, build/va/dco_behav.osdi) and XSPICE divide-by-32
* (model/xspice/divbehav.sp), both fitted at the corner to their transistor
* benches; refbuf and bbpd are the transistor circuits (cells.spice); the loop
* filter is the logic (rtl/dlf.sv) in d_cosim.
*
* Loop: 125 MHz reference (trapezoid, te edges, vsw peak-to-peak about vdd/2)
* through rs = 50 ohm -> refbuf -> ref -> bbpd (samples fb at ref rising) ->
*   prop  -> the DCO's two prop inputs p0, p1 directly (direct proportional path)
*   early -> dlf_a (clocked by ref) -> fine code f0..f63 (thermometer), fh, fq
* DCO (band bits b0..b5 held at the preset band) -> divbehav -> fb, fbb -> bbpd.
* Wire loads as in circuits/roatix_core.sp: ref 20 fF, early and prop 7.5 fF,
* fb 15 fF, fbb 7.5 fF, each fine line (fh and fq too) 15 fF.
*
* Loop filter: dlf_a (benches/dlf_cosim.sp; needs root/build/rtl/dlf_cosim.vvp
* from rtl/build.sh). rst_n is low over the first reference edge (integral =
* preset fine0); acquisition gains (kpa LSB, 2^-kia LSB a cycle) until tgear,
* then tracking (kpt, kit).
*
* Start: the DCO starts at phase 0 at t = 0 at the preset code (band, fine0).
* The divider is held (rstb low) until trel = (krel + 0.75)/f0 (f0: the preset
* code's frequency from the fit, prop off), a quarter cycle before a rising tank
* crossing, so fb first rises (through vdd/2) tdiv after tank crossing krel + 1.
* The reference waveform starts after tref (the initial phase); ref rises
* tpdref after refin's falling midpoint at tref + tper/2 + k*tper (refbuf
* inverts). With the default tref = -1 the deck sets tref so that the first fb
* edge comes tph after the lock point of the second ref edge (tph > 0: fb late).
*
* Output: behav_loop.txt, ngspice wrdata with wr_singlescale and wr_vecnames:
* time, v(ref), v(fb), v(prop), v(early), v(fcode) (the filter's code output
* in LSB, 0..64), every time point, for model/measure.py (phase error per
* reference edge: fb rising through vdd/2 minus ref rising through vdd/2).
* Printed: f0_ghz (preset frequency), last_err_ps (that error at the last
* reference edge), window_offset_ps, in_fine_window, fine_end (the code at
* tstop), ok. The settling and hold figures are the measurement's. Fails
* (ERROR line) when an edge is missing or when the last fb edge lies outside
* the coarse time-step window (see below).
*
* Time step: trap; tmax bounds the step everywhere. The tank is a behavioural
* sine whose phase is an exact integral of the frequency at any step, so tmax
* only has to keep every tank half cycle sampled for the divider's count
* (40 ps against 108 ps at 4.6 GHz). The divider sees a tank crossing at the
* first time point after it, so an fb edge is timed only as finely as the step
* at its crossing, and the bbpd decides on that edge. Window sources (end of
* the deck) put breakpoints around the tank crossing whose fb edge arrives at
* the lock point, tdiv before ref edge + tlock: coarse every tsp over
* +-wwin = +-30*tsp (win >= 1), fine every tspf over +-wwinf = +-20*tspf
* (win = 2). The steps between breakpoints are at most 0.4 times their spacing,
* which bounds the timing error of an edge inside a window (0.8 ps coarse,
* 0.1 ps fine by default); elsewhere it is up to tmax. Only tpdref + tlock
* places the windows: from a locked run at the corner, tpdref + tlock moves by
* window_offset_ps. The deck fails when the last fb edge lies outside the
* coarse window and prints in_fine_window (1 when inside the fine one).
*
* Run: python3 benches/ngrun.py benches/behav_loop.sp --header HDR --dir RUN
*        --expect last_err_ps [-p name=value ...]
.include header.spice
.include cells.spice
.include root/model/xspice/divbehav.sp
.include root/benches/dlf_cosim.sp
* ---- DCO fit (defaults: the model's hand values, 4.000 GHz at band 32, fine 32,
* prop units half on)
.param dL=1n dc0=1.289431p dcb0=8.94476f dcb1=17.88952f dcb2=35.77904f
.param dcb3=71.55809f dcb4=143.11617f dcb5=286.23234f dcf=0.23747f dcp=0.23747f
.param dcfh=0.118735f dcfq=0.0593675f
.param damp=0.8 drout=100
* ---- divider fit
.param tdiv=0.62n trise_fb=40p tfall_fb=40p
* ---- preset codes, gear shift, initial phase, run
.param band=32 fine0=36 tgear=800n tph=100p tref=-1 krel=48 tstop=1.6u
* ---- reference source
.param rs=50 vsw=0.8 te=125p tper=8n
* ---- refbuf delay (refin falling through vdd/2 to ref rising through vdd/2) and
* the loop's lock point (fb's vdd/2 crossing after ref's at the bbpd's balance
* point; > 0: fb later), both from their benches at the corner; they place the
* start phase and the time-step windows only
.param tpdref=0.100n tlock=33p
* ---- time step
.param tmax=40p tsp=2p tspf=0.25p win=2
* ---- loop filter gains: proportional step (LSB), integral step 2^-ki LSB a cycle
.param kpa=3 kia=3 kpt=0 kit=6
.include params.spice

.param twopi=6.283185307179586
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.param ctot0={dc0 + bit(band,0)*dcb0 + bit(band,1)*dcb1 + bit(band,2)*dcb2
+ + bit(band,3)*dcb3 + bit(band,4)*dcb4 + bit(band,5)*dcb5 + fine0*dcf}
.param f0={1/(twopi*sqrt(dL*ctot0))}
.param trel={(krel + 0.75)/f0}
* reference delay: given (tref >= 0), or set so that the first fb edge comes tph
* after the lock point of the second ref edge (tph > 0: fb late), from refbuf's
* delay tpdref and the lock point tlock
.param trefc={(krel + 1)/f0 + tdiv - 1.5*tper - tpdref - tlock - tph}
.param trefx={tref >= 0 ? tref : trefc}
.param vl={vdd/2-vsw/2} vh={vdd/2+vsw/2} vm={vdd/2}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- reference: 125 MHz trapezoid through rs (not IP). It holds its mean
* value until tref, then starts in the middle of a rising edge, so refbuf's
* coupling capacitor starts at its steady state.
Vsrc src 0 pwl(0 {vm} {te/2} {vh} {tper/2-te/2} {vh} {tper/2+te/2} {vl}
+ {tper-te/2} {vl} {tper} {vm}) td={trefx} r=0
Rsrc src refin {rs}
Xref refin ref vdd vss refbuf
Xwref ref vss cparasitic c=20f

* ---- detector
Xpd ref fb fbb prop early vdd vss bbpd
Xwearly early vss cparasitic c=7.5f
Xwprop prop vss cparasitic c=7.5f
Xwfb fb vss cparasitic c=15f
Xwfbb fbb vss cparasitic c=7.5f

* ---- DCO (Verilog-A, fitted); band bits from the preset
.model dcob dco_behav L={dL} c0={dc0} cb0={dcb0} cb1={dcb1} cb2={dcb2}
+ cb3={dcb3} cb4={dcb4} cb5={dcb5} cf={dcf} cfh={dcfh} cfq={dcfq} cp={dcp}
+ vcm={vdd/2} amp={damp} rout={drout} vlog={vdd} vsw=0.05 phi0=0
Vb0 b0 0 {vdd*bit(band,0)}
Vb1 b1 0 {vdd*bit(band,1)}
Vb2 b2 0 {vdd*bit(band,2)}
Vb3 b3 0 {vdd*bit(band,3)}
Vb4 b4 0 {vdd*bit(band,4)}
Vb5 b5 0 {vdd*bit(band,5)}
Ndco tp tn b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq prop prop dcob

* ---- divider (XSPICE, fitted); held until trel
Vrstb rstb 0 pwl(0 0 {trel} 0 {trel+10p} {vdd})
Xdiv tp tn fb fbb vdd vss rstb divbehav tdiv={tdiv} trise={trise_fb} tfall={tfall_fb}
+ vrst={vdd/2}

* ---- loop filter
* dlf_a: reset over the first reference edge (rst_n rises half a reference
* period after it), preset fine0, gains from the parameters, gear at tgear
.func lg(n,k) {vdd*bit(n,k)}
.param trst={trefx + tper + tpdref}
Vrst rst_n 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Vgear gear 0 pwl(0 0 {tgear} 0 {tgear+50p} {vdd})
Vpr0 pr0 0 {lg(fine0,0)}
Vpr1 pr1 0 {lg(fine0,1)}
Vpr2 pr2 0 {lg(fine0,2)}
Vpr3 pr3 0 {lg(fine0,3)}
Vpr4 pr4 0 {lg(fine0,4)}
Vpr5 pr5 0 {lg(fine0,5)}
Vpr6 pr6 0 {lg(fine0,6)}
Vkpa0 kpa0 0 {lg(kpa,0)}
Vkpa1 kpa1 0 {lg(kpa,1)}
Vkpa2 kpa2 0 {lg(kpa,2)}
Vkpt0 kpt0 0 {lg(kpt,0)}
Vkpt1 kpt1 0 {lg(kpt,1)}
Vkpt2 kpt2 0 {lg(kpt,2)}
Vkia0 kia0 0 {lg(kia,0)}
Vkia1 kia1 0 {lg(kia,1)}
Vkia2 kia2 0 {lg(kia,2)}
Vkia3 kia3 0 {lg(kia,3)}
Vkit0 kit0 0 {lg(kit,0)}
Vkit1 kit1 0 {lg(kit,1)}
Vkit2 kit2 0 {lg(kit,2)}
Vkit3 kit3 0 {lg(kit,3)}
Xlf ref rst_n early gear pr0 pr1 pr2 pr3 pr4 pr5 pr6 kpa0 kpa1 kpa2 kpt0 kpt1 kpt2
+ kia0 kia1 kia2 kia3 kit0 kit1 kit2 kit3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ c0 c1 c2 c3 c4 c5 c6 sat fh fq vdd 0 dlf_a
* fine-code lines: 100 um routes
Xwf0 f0 vss cparasitic c=15f
Xwf1 f1 vss cparasitic c=15f
Xwf2 f2 vss cparasitic c=15f
Xwf3 f3 vss cparasitic c=15f
Xwf4 f4 vss cparasitic c=15f
Xwf5 f5 vss cparasitic c=15f
Xwf6 f6 vss cparasitic c=15f
Xwf7 f7 vss cparasitic c=15f
Xwf8 f8 vss cparasitic c=15f
Xwf9 f9 vss cparasitic c=15f
Xwf10 f10 vss cparasitic c=15f
Xwf11 f11 vss cparasitic c=15f
Xwf12 f12 vss cparasitic c=15f
Xwf13 f13 vss cparasitic c=15f
Xwf14 f14 vss cparasitic c=15f
Xwf15 f15 vss cparasitic c=15f
Xwf16 f16 vss cparasitic c=15f
Xwf17 f17 vss cparasitic c=15f
Xwf18 f18 vss cparasitic c=15f
Xwf19 f19 vss cparasitic c=15f
Xwf20 f20 vss cparasitic c=15f
Xwf21 f21 vss cparasitic c=15f
Xwf22 f22 vss cparasitic c=15f
Xwf23 f23 vss cparasitic c=15f
Xwf24 f24 vss cparasitic c=15f
Xwf25 f25 vss cparasitic c=15f
Xwf26 f26 vss cparasitic c=15f
Xwf27 f27 vss cparasitic c=15f
Xwf28 f28 vss cparasitic c=15f
Xwf29 f29 vss cparasitic c=15f
Xwf30 f30 vss cparasitic c=15f
Xwf31 f31 vss cparasitic c=15f
Xwf32 f32 vss cparasitic c=15f
Xwf33 f33 vss cparasitic c=15f
Xwf34 f34 vss cparasitic c=15f
Xwf35 f35 vss cparasitic c=15f
Xwf36 f36 vss cparasitic c=15f
Xwf37 f37 vss cparasitic c=15f
Xwf38 f38 vss cparasitic c=15f
Xwf39 f39 vss cparasitic c=15f
Xwf40 f40 vss cparasitic c=15f
Xwf41 f41 vss cparasitic c=15f
Xwf42 f42 vss cparasitic c=15f
Xwf43 f43 vss cparasitic c=15f
Xwf44 f44 vss cparasitic c=15f
Xwf45 f45 vss cparasitic c=15f
Xwf46 f46 vss cparasitic c=15f
Xwf47 f47 vss cparasitic c=15f
Xwf48 f48 vss cparasitic c=15f
Xwf49 f49 vss cparasitic c=15f
Xwf50 f50 vss cparasitic c=15f
Xwf51 f51 vss cparasitic c=15f
Xwf52 f52 vss cparasitic c=15f
Xwf53 f53 vss cparasitic c=15f
Xwf54 f54 vss cparasitic c=15f
Xwf55 f55 vss cparasitic c=15f
Xwf56 f56 vss cparasitic c=15f
Xwf57 f57 vss cparasitic c=15f
Xwf58 f58 vss cparasitic c=15f
Xwf59 f59 vss cparasitic c=15f
Xwf60 f60 vss cparasitic c=15f
Xwf61 f61 vss cparasitic c=15f
Xwf62 f62 vss cparasitic c=15f
Xwf63 f63 vss cparasitic c=15f
Xwfh fh vss cparasitic c=15f
Xwfq fq vss cparasitic c=15f
* the DCO's fine value in units, from the filter's binary code and fractional bits
* (measurement only)
Bfcode fcode 0 V = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 0.5*v(fh) + 0.25*v(fq)) / {vdd}

* ---- time-step windows (not part of the circuit): breakpoints every tsp over
* +-wwin around tref + tper/2 + tpdref + tlock - tdiv + k*tper, the tank
* crossing whose fb edge (through vdd/2 tdiv later) meets ref edge k at the
* lock point.
.param wwin={30*tsp} wwinf={20*tspf}
.param tcw={trefx + tper/2 + tpdref + tlock - tdiv}
.param twc={tcw - wwin + (win > 0 ? 0 : 2*tstop)}
.param twcf={tcw - wwinf + (win > 1 ? 0 : 2*tstop)}
* coarse: 15 sources, 4 breakpoints each (td, td+tsp, td+2*tsp, td+3*tsp):
* 60 points spaced tsp over 2*wwin = 60*tsp
Vw0 w0 0 pulse(0 1 {twc + 0*tsp} {tsp} {tsp} {tsp} {tper})
Vw1 w1 0 pulse(0 1 {twc + 4*tsp} {tsp} {tsp} {tsp} {tper})
Vw2 w2 0 pulse(0 1 {twc + 8*tsp} {tsp} {tsp} {tsp} {tper})
Vw3 w3 0 pulse(0 1 {twc + 12*tsp} {tsp} {tsp} {tsp} {tper})
Vw4 w4 0 pulse(0 1 {twc + 16*tsp} {tsp} {tsp} {tsp} {tper})
Vw5 w5 0 pulse(0 1 {twc + 20*tsp} {tsp} {tsp} {tsp} {tper})
Vw6 w6 0 pulse(0 1 {twc + 24*tsp} {tsp} {tsp} {tsp} {tper})
Vw7 w7 0 pulse(0 1 {twc + 28*tsp} {tsp} {tsp} {tsp} {tper})
Vw8 w8 0 pulse(0 1 {twc + 32*tsp} {tsp} {tsp} {tsp} {tper})
Vw9 w9 0 pulse(0 1 {twc + 36*tsp} {tsp} {tsp} {tsp} {tper})
Vw10 w10 0 pulse(0 1 {twc + 40*tsp} {tsp} {tsp} {tsp} {tper})
Vw11 w11 0 pulse(0 1 {twc + 44*tsp} {tsp} {tsp} {tsp} {tper})
Vw12 w12 0 pulse(0 1 {twc + 48*tsp} {tsp} {tsp} {tsp} {tper})
Vw13 w13 0 pulse(0 1 {twc + 52*tsp} {tsp} {tsp} {tsp} {tper})
Vw14 w14 0 pulse(0 1 {twc + 56*tsp} {tsp} {tsp} {tsp} {tper})
* fine: 10 sources, 40 points spaced tspf over 2*wwinf = 40*tspf, same centre
Vwf0 wf0 0 pulse(0 1 {twcf + 0*tspf} {tspf} {tspf} {tspf} {tper})
Vwf1 wf1 0 pulse(0 1 {twcf + 4*tspf} {tspf} {tspf} {tspf} {tper})
Vwf2 wf2 0 pulse(0 1 {twcf + 8*tspf} {tspf} {tspf} {tspf} {tper})
Vwf3 wf3 0 pulse(0 1 {twcf + 12*tspf} {tspf} {tspf} {tspf} {tper})
Vwf4 wf4 0 pulse(0 1 {twcf + 16*tspf} {tspf} {tspf} {tspf} {tper})
Vwf5 wf5 0 pulse(0 1 {twcf + 20*tspf} {tspf} {tspf} {tspf} {tper})
Vwf6 wf6 0 pulse(0 1 {twcf + 24*tspf} {tspf} {tspf} {tspf} {tper})
Vwf7 wf7 0 pulse(0 1 {twcf + 28*tspf} {tspf} {tspf} {tspf} {tper})
Vwf8 wf8 0 pulse(0 1 {twcf + 32*tspf} {tspf} {tspf} {tspf} {tper})
Vwf9 wf9 0 pulse(0 1 {twcf + 36*tspf} {tspf} {tspf} {tspf} {tper})

.option method=trap
.tran {tmax} {tstop} 0 {tmax}
.csparam tstop={tstop}
.csparam f0={f0}
.csparam trel={trel}
.csparam tref={trefx}
.csparam tper={tper}
.csparam vm={vdd/2}
.csparam tlock={tlock}
.csparam tpdref={tpdref}
.csparam wwin={wwin}
.csparam wwinf={wwinf}
.csparam win={win}

.control
pre_osdi root/build/va/dco_behav.osdi
set noaskquit
save v(ref) v(fb) v(prop) v(early) v(fcode)
run
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata behav_loop.txt v(ref) v(fb) v(prop) v(early) v(fcode)
let ok = 1
let f0_ghz = f0 * 1e-9
echo "f0_ghz = $&f0_ghz"
* the last reference edge and the fb edge nearest it (a loop that does not hold
* lock shows a large or missing error here); the figures per edge are the
* measurement's (model/measure.py on behav_loop.txt)
let tlr = -1
let tlf = -1
meas tran tlr when v(ref)=$&vm rise=last
meas tran tlf when v(fb)=$&vm rise=last
if tlr < 0 | tlf < 0
  echo "ERROR: no ref or fb edge"
  let ok = 0
end
let lasterr_ps = 1e12 * (tlf - tlr)
if lasterr_ps > 0.5e12 * tper
  let lasterr_ps = lasterr_ps - 1e12 * tper
end
if lasterr_ps < -0.5e12 * tper
  let lasterr_ps = lasterr_ps + 1e12 * tper
end
echo "last_err_ps = $&lasterr_ps"
* the last fb edge against the centre of the time-step windows (refbuf delay
* tpdref and lock point tlock as given): it must lie inside the coarse window
* (else its timing is quantised by tmax: set tlock, tpdref from these figures)
let twin_c = tref + 0.5 * tper + tpdref + tlock
let woff = tlf - twin_c
let woff = woff - tper * floor(woff / tper + 0.5)
let woff_ps = 1e12 * woff
echo "window_offset_ps = $&woff_ps"
let wwin_ps = 1e12 * wwin
let wwinf_ps = 1e12 * wwinf
if win > 0 & abs(woff_ps) > 0.8 * wwin_ps
  echo "ERROR: last fb edge $&woff_ps ps from the time-step window's centre (+- $&wwin_ps ps)"
  let ok = 0
end
* inside the fine window too? (else edges carry up to 0.4*tsp of timing error)
let in_fine = 0
if win > 1 & abs(woff_ps) < 0.8 * wwinf_ps
  let in_fine = 1
end
echo "in_fine_window = $&in_fine"
let fc = v(fcode)
let fcend = fc[length(fc)-1]
echo "fine_end = $&fcend"
echo "ok = $&ok"
.endc
.end
