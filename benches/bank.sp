* bank bench: differential capacitance of dco_bank at 4 GHz, band by band

.include header.spice
.include cells.spice
* vcm: tank common mode of the DCO bench at tt (0.683 V at 1.2 V), scaled with vdd
.param vcmfrac=0.569
.include params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtp tp 0 dc {vcmfrac*vdd} ac 0.5
Vtn tn 0 dc {vcmfrac*vdd} ac 0.5 180
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Xbank tp tn b0 b1 b2 b3 b4 b5 vdd vss dco_bank

* Each code on both sides of every carry, as c_bCODE in fF: the tank nodes
* take 1 V differential of AC, and the capacitance is the imaginary part of
* the differential admittance over 2 pi f.
.control
foreach code 0 1 2 3 4 7 8 15 16 31 32 63
  * band bits as supply levels, b0 first
  let vsup = @vdd[dc]
  let rest = $code
  foreach k 0 1 2 3 4 5
    let level = vsup * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vb$k dc = $&level
  end
  ac lin 1 4e9 4e9
  let ydiff = (i(vtn) - i(vtp)) / 2
  let cff = imag(ydiff) / (2 * pi * 4e9) * 1e15
  echo c_b$code = $&cff
  setplot const
  destroy all
end
.endc
.end
