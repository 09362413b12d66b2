* dcc bench: the duty path from the tank to the serializer input, trim split at the decision
*
* The circuit is benches/fixtures/dcc_chain.sp. The trim bits and chop come from the
* logic at CMOS levels with 60 ps edges; benches/dcc.py writes their waveforms and
* the run's sequence into control.spice (alter of the PWL sources, one transient
* for each input duty), and reads the waveforms back from the wrdata files.
.include header.spice
.include cells.spice
.param duty_in_pct=50 tr_in=70p rsrc=100 fin=4g
.include params.spice
.include root/benches/fixtures/dcc_chain.sp
* the bias block's operating point passes a singular matrix without it
.nodeset v(vbn)=0.56
* and, in some fast mismatch samples, at the corrector's AC-coupled gates
.nodeset v(xdcc.gp)={0.85*vdd} v(xdcc.gn)={0.85*vdd} v(xdcc.vb)={0.85*vdd}
* sensor filter at the clock's common mode (cmlbuf's outputs swing 0.36 V down from
* vdd): the run skips the filter's power-up charge
.ic v(xsen.f1p)={vdd-0.18} v(xsen.f1n)={vdd-0.18} v(xsen.f2p)={vdd-0.18} v(xsen.f2n)={vdd-0.18}

* trim and chop from the logic
Vt0 t0 0 PWL(0 0 1 0)
Vt1 t1 0 PWL(0 0 1 0)
Vt2 t2 0 PWL(0 0 1 0)
Vt3 t3 0 PWL(0 0 1 0)
Vt4 t4 0 PWL(0 0 1 0)
Vt5 t5 0 PWL(0 0 1 0)
Vts tsgn 0 PWL(0 0 1 0)
Vchop chop 0 PWL(0 0 1 0)
.include control.spice
.end
