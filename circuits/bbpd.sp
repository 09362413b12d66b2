* bbpd: bang-bang phase detector of Roatix (first-cut schematic)
*
* ref    reference clock from refbuf; rising edge = sampling instant
* fb     divided DCO clock (tspcdiv8), fbb its complement
* prop   = NOT D, from the SR latch ~0.18-0.25 ns after ref rises, held through
*          precharge: 1 when fb was still LOW at the ref edge (fb LATE, DCO slow).
*          Drives dco_fine's two prop units directly (direct proportional path).
* early  = D, retimed by a master-slave flop on ref FALLING: 1 when fb was
*          already HIGH at the ref edge (fb EARLY). Feeds the logic only.
*
* Structure: StrongARM sense amplifier (NMOS input pair, clocked NMOS tail,
* four PMOS precharge devices, two regeneration helpers), one inverter on each
* StrongARM output, NOR SR latch, static transmission-gate master-slave flop
* with a local ref inverter.
* ref low precharges o1, o2, x1, x2 high; ref high evaluates. fb above fbb
* discharges x1 and o1 first: o1 low -> s1 high -> prop = 0, q = 1 (D = 1).
* fb/fbb are rail-to-rail and, near lock, still moving during the evaluation;
* the effective sampling instant sits ~34 ps after ref's 50 % crossing at tt
* (25 ps fast, 47 ps slow: the detector's static offset, measured by
* benches/bbpd_char.py; in lock fb lags ref by it).
* Both latch outputs carry the same load: prop goes out to ~8 fF (two driver
* inputs and ~20 um of wire), so q carries a dummy inverter input and a matched
* 20 um dummy stub.
*
* Junction areas and perimeters (as/ad/ps/pd) are left 0: the kit computes them
* from w and ng. All nets inside the cell are shorter than a cell (no wire
* loads) except the dummy stub that matches prop's external route.
*
.subckt bbpd ref fb fbb prop early vdd vss
* ---- StrongARM ----
* Tail: 4 um, twice one input device, so the pair (not the tail) sets the
* integration current.
XMt tail ref vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* Input pair: 2 um each (~4 fF on each of fb/fbb for tspcdiv8 to drive).
* Pelgrom offset ~5 mV sigma: under 0.1 ps against fb's ~60 mV/ps edge.
XM1 x1 fb tail vss sg13_lv_nmos w=2u l=0.13u
XM2 x2 fbb tail vss sg13_lv_nmos w=2u l=0.13u
* Cross-coupled NMOS: 3 um; with the PMOS pair they set the regeneration time
* constant (36-45 ps at tt, 67 ps slow, at the metastable point, where o1/o2
* sit near 0.6 V and every latch device is barely on).
XM3 o1 o2 x1 vss sg13_lv_nmos w=3u l=0.13u
XM4 o2 o1 x2 vss sg13_lv_nmos w=3u l=0.13u
* Regeneration helpers: x2 to tail gated by o1, x1 to tail gated by o2. Once the
* input on one side has gone to 0 V, that side's only path to ground is cut and
* the latch stalled with its losing output half-way (seen: o2 held at 0.54 V
* for nanoseconds, prop resolving after precharge). The helper under the
* winning (high) output gives the losing side its path to the tail whatever the
* inputs do. 2 um, as an input device: quicker regeneration; they add common-
* mode current only while both outputs are high.
XM7 x2 o1 tail vss sg13_lv_nmos w=2u l=0.13u
XM8 x1 o2 tail vss sg13_lv_nmos w=2u l=0.13u
* Cross-coupled PMOS: 2 um, restores the winning output to vdd and adds gm.
XM5 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM6 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* Precharge: 1 um on the outputs, 0.5 um on x1/x2: every node back at vdd within
* ~0.2 ns of ref falling; small so they load ref little.
XP1 o1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XP2 o2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XP3 x1 ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XP4 x2 ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- Output buffers: isolate the StrongARM from the latch ----
* s1 = NOT o1, s2 = NOT o2: both low during precharge, so the StrongARM sees the
* same load on both outputs whatever the latch holds (a NAND latch on o1/o2
* loaded them by its state: ~0.1 ps of hysteresis; now under 10 fs), and a
* small gate instead of a latch gate. While the StrongARM is metastable (o1, o2
* near 0.6 V) s1 and s2 stay low and the latch holds: prop does not glitch.
* PMOS 1.5 um pulls s up when o falls (the decision); NMOS 0.5 um only resets
* s during precharge.
XB1p s1 o1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XB1n s1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB2p s2 o2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XB2n s2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- SR latch (NOR pair, active-high set/reset from s1/s2) ----
* prop = NOR(s1, q), q = NOR(s2, prop): s1 high (fb early, D = 1) pulls prop low
* directly; s2 high (fb late) pulls q low, then prop rises. q = D feeds the
* retime flop. Series PMOS 4 um each: prop rises into ~15 fF in ~60 ps; the
* gate that switches last (the latch's other output) sits next to the output.
* NMOS 2 um each.
XLp1p pa s1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XLp2p prop q pa vdd sg13_lv_pmos w=4u l=0.13u
XLp1n prop s1 vss vss sg13_lv_nmos w=2u l=0.13u
XLp2n prop q vss vss sg13_lv_nmos w=2u l=0.13u
XLq1p qa s2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XLq2p q prop qa vdd sg13_lv_pmos w=4u l=0.13u
XLq1n q s2 vss vss sg13_lv_nmos w=2u l=0.13u
XLq2n q prop vss vss sg13_lv_nmos w=2u l=0.13u
* Dummy load on q matching prop's external load: an inverter input of
* 1 um / 1 um (~4 fF, like dco_fine's two 2 fF driver inputs; its output is
* left unloaded) and a 20 um dead-end stub like prop's route (0.2 fF/um).
XDn qd q vss vss sg13_lv_nmos w=1u l=0.13u
XDp qd q vdd vdd sg13_lv_pmos w=1u l=0.13u
XCq q vss cparasitic c=4f
* ---- Retime flop, master-slave on ref FALLING ----
* Local clock inverter: 0.5 / 0.5 um drives the four transmission gates (~3 fF);
* its ~20 ps lag behind ref is harmless: the data settles 4 ns before the
* closing edge and changes only 4 ns after it.
XCn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u
XCp refb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* Master, transparent while ref is high: q -> m. Minimum-size gates (0.3 um).
XTmn q ref m vss sg13_lv_nmos w=0.3u l=0.13u
XTmp q refb m vdd sg13_lv_pmos w=0.3u l=0.13u
XImn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XImp mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* Master keeper (feedback inverter + gate closed while ref is low).
XFmn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XFmp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKmn mf refb m vss sg13_lv_nmos w=0.3u l=0.13u
XKmp mf ref m vdd sg13_lv_pmos w=0.3u l=0.13u
* Slave, transparent while ref is low: mb -> s.
XTsn mb refb s vss sg13_lv_nmos w=0.3u l=0.13u
XTsp mb ref s vdd sg13_lv_pmos w=0.3u l=0.13u
XIsn sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
XIsp sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* Slave keeper (closed while ref is high).
XFsn sf sb vss vss sg13_lv_nmos w=0.3u l=0.13u
XFsp sf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKsn sf ref s vss sg13_lv_nmos w=0.3u l=0.13u
XKsp sf refb s vdd sg13_lv_pmos w=0.3u l=0.13u
* Output inverter: early = NOT s = D. 1 / 2 um drives one logic input (~3 fF)
* and its route (~50 um, ~10 fF) in ~40 ps.
XOn early s vss vss sg13_lv_nmos w=1u l=0.13u
XOp early s vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bbpd
