* Roatix core: the leaf blocks joined into the PLL and the DCC path

* LC tank, its own subcircuit so that the DCO bench sees exactly the loop's tank
.subckt roatix_tank tp tn ibias en b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq p0 p1 vdd vss
Xcoil tp tn ct coil
Xcore tp tn ct ibias en vdd vss dco_core
Xbank tp tn b0 b1 b2 b3 b4 b5 vdd vss dco_bank
Xfine tp tn
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq p0 p1 vdd vss dco_fine
* Wires at 0.15 fF/um, as the kit's cparasitic (minimum-width Metal3-Metal5 over
* substrate with neighbours), each with its route's estimated length.
* tank to first divider (40 um) and to the DCC input (60 um), each side
Xwtp tp vss cparasitic c=15f
Xwtn tn vss cparasitic c=15f
.ends roatix_tank

* tank loads as the loop has them (dividers, DCC path), its own subcircuit so that
* the DCO bench loads its tank exactly as the loop does
.subckt roatix_tankload tp tn vbn d2p d2n t0 t1 t2 t3 t4 t5 tsgn sp sn vdd vss
Xd1 tp tn d1p d1n vbn vdd vss cmldiv2
Xwd1p d1p vss cparasitic c=3f
Xwd1n d1n vss cparasitic c=3f
* second divider, 2 -> 1 GHz: 10 units, 294 fF coupling
* Hot with bcs resistors the replica pushes more current through the same widths,
* so the hold pair is four units wide for its gm/Id, and the clock pair is twice as
* wide on a 0.75 * vdd clock common mode to stay out of triode.
Xd2 d1p d1n d2p d2n vbn vdd vss cmldiv2 m=10 cf=2 df=3 hf=4 cc=14u ckcm=0.75
Xwd2p d2p vss cparasitic c=3f
Xwd2n d2n vss cparasitic c=3f
* duty-cycle corrector path to the serializer's clock input
Xdcc tp tn dp dn t0 t1 t2 t3 t4 t5 tsgn vbn vdd vss dcc
Xwdp dp vss cparasitic c=3f
Xwdn dn vss cparasitic c=3f
Xbuf dp dn sp sn vbn vdd vss cmlbuf
* the sensor taps the serializer's input (50 um back to dccsense)
Xwsp sp vss cparasitic c=7.5f
Xwsn sn vss cparasitic c=7.5f
.ends roatix_tankload

* the whole analog part; the logic (roatix_ctrl) sits outside
.subckt roatix_core refin ref early fb cnt b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq rstb en t0 t1 t2 t3 t4 t5 tsgn chop dec sp sn vdd vss
Xbias ibias vbn en vdd vss bias
* vbn runs to five CML stages (about 150 um)
Xwvbn vbn vss cparasitic c=20f
Xref refin ref vdd vss refbuf
* ref to the detector (30 um), to the logic's clock root and dccsense (100 um)
Xwref ref vss cparasitic c=20f
Xpd ref fb fbb prop early vdd vss bbpd
* early to the logic (50 um); prop to the two prop units (50 um)
Xwearly early vss cparasitic c=7.5f
Xwprop prop vss cparasitic c=7.5f
Xtank tp tn ibias en b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ fh fq prop prop vdd vss roatix_tank
* fine code from the logic: 64 routes of about 100 um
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
* the integral's half and quarter LSB from the logic, routed with the fine code
Xwfh fh vss cparasitic c=15f
Xwfq fq vss cparasitic c=15f
* divide by 32: CML /2 (4 -> 2 GHz), CML /2 (2 -> 1 GHz) with the DCC path in
* roatix_tankload, then CML to CMOS and TSPC /8
Xtl tp tn vbn d2p d2n t0 t1 t2 t3 t4 t5 tsgn sp sn vdd vss roatix_tankload
Xc2c d2p d2n clk1g vdd vss cml2cmos
Xwc2c clk1g vss cparasitic c=1.5f
Xdiv8 clk1g fb fbb cnt rstb vdd vss tspcdiv8
* fb to the detector (50 um) and on to the logic's counter (50 um); fbb 50 um
Xwfb fb vss cparasitic c=15f
Xwfbb fbb vss cparasitic c=7.5f
* cnt to the search's counter in the logic (100 um)
Xwcnt cnt vss cparasitic c=15f
Xsense sp sn ref chop dec vdd vss dccsense
.ends roatix_core
