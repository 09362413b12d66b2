* dco_noise bench: short-circuit noise current of the Roatix DCO tank at bias
* points over the oscillation cycle, for model/noise_budget.py.
* The tank and its loads are those of benches/dco.sp. Ideal sources hold tp
* and tn at each point (vtp_pts, vtn_pts from points.spice, read off the
* dco_isf transient), and the differential current they carry,
* (i(Vftp) - i(Vftn)) / 2, is the noise output (through noiseless CCVSs, in
* V/rtHz read as A/rtHz). At each point j the deck prints, in A/rtHz:
*   nz_f0_all_j, nz_f0_coil_j    at f0 (every device; the coil's share)
*   nz_lo_dev_j, nz_mid_dev_j     at flo and fmid, every device but the coil
* The coil carries a DC current between the two sources, which does no harm.
* Its noise is printed apart as a check of the sensing against 4kT/Rp.
* stim.spice holds the band, fine (f0..f63, fh, fq) and prop sources.
.include header.spice
.include cells.spice
.include root/circuits/roatix_core.sp
.include root/benches/fixtures/serload.sp
.param fosc=4g flo=100k fmid=10meg
.include params.spice
.include stim.spice
.include points.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* the DCO as benches/dco.sp has it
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

* tank held at the bias point; half the difference of the two currents
Vftp tp 0 dc 0.7 ac 1
Vftn tn 0 dc 0.7
Hsp sp_i 0 Vftp 0.5
Hsn sn_i 0 Vftn 0.5

.csparam fosc={fosc}
.csparam flo={flo}
.csparam fmid={fmid}

* Straight to gmin stepping: with a wide prop varactor (a former planted fault,
* prop_unit_wide) the first Newton step at tt was singular in the bias block's
* rppd, which the runner rejects (as benches/dco_margin.sp and dco.sp).
.option noopiter
.control
set noaskquit
let npts = length(vtp_pts)
if npts ne length(vtn_pts)
  echo "ERROR: dco_noise: vtp_pts and vtn_pts differ in length"
  quit 1
end
let fail = 0
let j = 0
while j < npts
  let vp = vtp_pts[j]
  let vn = vtn_pts[j]
  alter vftp dc = $&vp
  alter vftn dc = $&vn
  * every noise run must make a new plot; a stale one would repeat a point
  set before = $curplot
  noise v(sp_i, sn_i) vftp lin 1 $&fosc $&fosc 1
  if $curplot eq $before
    let fail = fail + 1
  end
  let nz_all = onoise_spectrum
  * the coil's two halves (either side of its centre tap), uncorrelated
  let nz_coil = sqrt(onoise_r.xtank.xcoil.rp^2 + onoise_r.xtank.xcoil.rn^2)
  echo "nz_f0_all_$&j = $&nz_all"
  echo "nz_f0_coil_$&j = $&nz_coil"
  set before = $curplot
  noise v(sp_i, sn_i) vftp lin 1 $&flo $&flo 1
  if $curplot eq $before
    let fail = fail + 1
  end
  let nz_dev = sqrt(onoise_spectrum^2 - onoise_r.xtank.xcoil.rp^2 - onoise_r.xtank.xcoil.rn^2)
  echo "nz_lo_dev_$&j = $&nz_dev"
  set before = $curplot
  noise v(sp_i, sn_i) vftp lin 1 $&fmid $&fmid 1
  if $curplot eq $before
    let fail = fail + 1
  end
  let nz_dev = sqrt(onoise_spectrum^2 - onoise_r.xtank.xcoil.rp^2 - onoise_r.xtank.xcoil.rn^2)
  echo "nz_mid_dev_$&j = $&nz_dev"
  let j = j + 1
end
echo "points = $&npts"
if fail > 0
  echo "ERROR: dco_noise: $&fail noise runs made no plot"
  quit 1
end
quit 0
.endc
.end
