* edge_chain bench: the divider chain from a tank-like source at the amplitude floor
*
* A differential sine of amp (V peak a side) at fin GHz around vcm, through rsrc a
* side, stands for the tank. It drives the tank's loads as circuits/roatix_core.sp
* has them (roatix_tankload: both cmldiv2 stages, the dcc and its buffer), and
* the second stage drives cml2cmos and tspcdiv8, whose fb, fbb and cnt carry their
* routes and the detector's inputs (ref held low). vbn from the real bias block.
* The divider leaves reset at trst; the run lasts nfb periods of fin / 32 after
* that. The deck writes chain.txt (time, fb, both stages' differential outputs,
* clk1g, tp - tn) for benches/edge.py, which counts fb's periods.
*
* Parameters (params.spice overrides): fin (GHz), amp, vcm, rsrc, trst, nfb.
*
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.param fin=4 amp=0.3 vcm=0.65 rsrc=10 trst=3n nfb=12
.include params.spice
.param tstop={trst+nfb*32e-9/fin}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrstb rstb 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Vref ref 0 0
Xbias ibias vbn en vdd 0 bias
XMd ibias ibias 0 0 sg13_lv_nmos w=8u l=0.5u     ; dco_core's bias diode (stand-in)
Xwvbn vbn 0 cparasitic c=20f

* tank-like source
Vsp sp0 0 sin({vcm} {amp} {fin*1e9} 0 0 0)
Vsn sn0 0 sin({vcm} {amp} {fin*1e9} 0 0 180)
Rsp sp0 tp {rsrc}
Rsn sn0 tn {rsrc}

* the chain as in roatix_core
Xtl tp tn vbn d2p d2n 0 0 0 0 0 0 0 sp sn vdd 0 roatix_tankload
Xc2c d2p d2n clk1g vdd 0 cml2cmos
Xwc2c clk1g 0 cparasitic c=1.5f
Xdiv8 clk1g fb fbb cnt rstb vdd 0 tspcdiv8
Xwfb fb 0 cparasitic c=15f
Xwfbb fbb 0 cparasitic c=7.5f
Xwcnt cnt 0 cparasitic c=15f
Xpd ref fb fbb prop early vdd 0 bbpd
Xwearly early 0 cparasitic c=7.5f
Xwprop prop 0 cparasitic c=7.5f
Vddl vddl 0 {vdd}
Xload sp sn vddl 0 serload

* The stages are symmetric, so a noiseless run can sit at the balanced point:
* the guess puts each stage in one output state. Held there by .ic, the operating
* point needed source stepping at fast, 27 and 125 C.
.nodeset v(xtl.xd1.ckp)={0.85*vdd} v(xtl.xd1.ckn)={0.85*vdd}
+ v(xtl.xd2.ckp)={0.85*vdd} v(xtl.xd2.ckn)={0.85*vdd}
+ v(xtl.d1p)={vdd} v(xtl.d1n)={0.7*vdd} v(d2p)={vdd} v(d2n)={0.7*vdd}

* tspcdiv8's stack nodes have no DC path with both series devices off: 10 Gohm
* to ground on every node keeps the cold operating point defined (as divchain.sp).
* The same nodes make the first Newton step and gmin stepping fail at ff, 1.14 V,
* 27 and 125 C; source stepping finds the point, so gmin stepping is skipped.
.options method=trap rshunt=1e10 gminsteps=0
.save v(fb) v(xtl.d1p) v(xtl.d1n) v(d2p) v(d2n) v(clk1g) v(tp) v(tn)
.tran {0.02n/fin} {tstop} 0 {0.02n/fin}

.control
run
rusage all
let d1 = v(xtl.d1p) - v(xtl.d1n)
let d2 = v(d2p) - v(d2n)
let vin = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata chain.txt v(fb) d1 d2 v(clk1g) vin
.endc
.end
