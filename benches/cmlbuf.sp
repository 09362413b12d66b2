* cmlbuf bench: differential peak-to-peak swing at the serializer load vs frequency
*
* cmlbuf driven like dcc drives it: sine, 0.30 V peak a side about 0.96 V, through
* dcc's 300 ohm loads; vbn from the bias block (en = 1; its DCO current goes into
* a diode like dco_core's); the load is the serializer fixture (latch clock pair
* and 100 um of wire a side) plus 20 um of wire from dcc to cmlbuf (4 fF a side).
* Frequencies 2, 3, 4.6 and 4 GHz (4.6 GHz: the DCO's top), 50 steps a cycle; swing
* read over the last 4 cycles of 12. Figures: swing_2g0_mvpp, swing_3g0_mvpp,
* swing_4g6_mvpp, swing_mvpp (4 GHz), power_mw (4 GHz); fails when the 4 GHz swing
* is under 400 mV.
.include header.spice
.include cells.spice
.include root/benches/fixtures/serload.sp
.param fin=4g vse=0.30 vcm=0.96 rsrc=300
.include params.spice
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ven en 0 {vdd}
Xbias ibd vbn en vdd 0 bias
.nodeset v(vbn)=0.56
XMdum ibd ibd 0 0 sg13_lv_nmos w=8u l=1u
Vsp sp0 0 SIN({vcm} {vse} {fin} 0 0 0)
Vsn sn0 0 SIN({vcm} {vse} {fin} 0 0 180)
Rsp sp0 dp {rsrc}
Rsn sn0 dn {rsrc}
XWd1 dp 0 cparasitic c=4f
XWd2 dn 0 cparasitic c=4f
Xbuf dp dn cp cn vbn vddb 0 cmlbuf
Xser cp cn vdd 0 serload
.control
option sparse
let nbad = 0
foreach f 2e9 3e9 4.6e9 4e9
  alterparam fin = $f
  reset
  let tp = 1 / $f
  let tstop = 12 * tp
  let tst = tp / 50
  tran $&tst $&tstop 0 $&tst
  rusage all
  let vd = v(cp) - v(cn)
  let t0 = 8 * tp
  let vmx = -1e30
  let vmn = -1e30
  meas tran vmx max vd from=$&t0 to=$&tstop
  meas tran vmn min vd from=$&t0 to=$&tstop
  if vmx eq -1e30 or vmn eq -1e30
    echo "ERROR: swing not measured at $f"
    let nbad = nbad + 1
  end
  let sw = 1000 * (vmx - vmn)
  if $f eq 2e9
    echo "swing_2g0_mvpp = $&sw"
  end
  if $f eq 3e9
    echo "swing_3g0_mvpp = $&sw"
  end
  if $f eq 4.6e9
    echo "swing_4g6_mvpp = $&sw"
  end
end
* last run is 4 GHz
echo "swing_mvpp = $&sw"
let ib = -1e30
meas tran ib avg i(vddb) from=$&t0 to=$&tstop
if ib eq -1e30
  echo "ERROR: cmlbuf current not measured"
end
let pm = -1000 * ib * v(vddb)[0]
echo "power_mw = $&pm"
if sw lt 400
  echo "ERROR: swing at 4 GHz under 400 mV"
end
.endc
.end
