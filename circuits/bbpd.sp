* bbpd: bang-bang phase detector of Roatix
.subckt bbpd ref fb fbb prop early vdd vss
* ---- StrongARM ----
* ref low precharges o1, o2, x1 and x2; ref high evaluates, and fb above fbb
* discharges x1 and o1 first. fb and fbb are still moving during the evaluation,
* so the sampling instant lies after ref's 50 % crossing; this is the detector's
* static offset, by which fb lags ref in lock.
* tail: twice one input device, so the pair (not the tail) sets the current
XMt tail ref vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* input pair, 2 um: ~4 fF on fb and fbb for tspcdiv8 to drive, and ~5 mV of offset
* sigma, under 0.1 ps against fb's ~60 mV/ps edge
XM1 x1 fb tail vss sg13_lv_nmos w=2u l=0.13u
XM2 x2 fbb tail vss sg13_lv_nmos w=2u l=0.13u
* cross-coupled NMOS, 3 um: with the PMOS pair sets the regeneration time constant
* at the metastable point, where o1 and o2 sit near 0.6 V
XM3 o1 o2 x1 vss sg13_lv_nmos w=3u l=0.13u
XM4 o2 o1 x2 vss sg13_lv_nmos w=3u l=0.13u
* Regeneration helpers, 2 um like an input device: the one under the winning
* output gives the losing side its path to the tail whatever the inputs do.
* Without them a side whose input had gone to 0 V lost its only path to ground,
* and the latch stalled with o2 at 0.54 V for nanoseconds. They add common-mode
* current only while both outputs are high.
XM7 x2 o1 tail vss sg13_lv_nmos w=2u l=0.13u
XM8 x1 o2 tail vss sg13_lv_nmos w=2u l=0.13u
* cross-coupled PMOS, 2 um: restores the winning output to vdd and adds gm
XM5 o1 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XM6 o2 o1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* precharge, 1 um on the outputs and 0.5 um on x1/x2: every node back at vdd
* within ~0.2 ns of ref falling, and little load on ref
XP1 o1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XP2 o2 ref vdd vdd sg13_lv_pmos w=1u l=0.13u
XP3 x1 ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XP4 x2 ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* ---- Output buffers ----
* s1 = NOT o1 and s2 = NOT o2 are both low in precharge, so the StrongARM sees
* the same small load whatever the latch holds (a NAND latch on o1/o2 loaded
* them by its state, ~0.1 ps of hysteresis). While the StrongARM is metastable
* s1 and s2 stay low and the latch holds, so prop does not glitch.
* PMOS 1.5 um pulls s up on the decision; NMOS 0.5 um only resets it.
XB1p s1 o1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XB1n s1 o1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XB2p s2 o2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XB2n s2 o2 vss vss sg13_lv_nmos w=0.5u l=0.13u
* ---- SR latch (NOR pair) ----
* prop = NOR(s1, q), q = NOR(s2, prop). s1 high (fb early, D = 1) pulls prop low
* directly; s2 high (fb late) pulls q low, then prop rises. prop = NOT D drives
* dco_fine's prop units directly and holds through precharge; q = D feeds the
* retime flop. Series PMOS 4 um: prop rises into ~15 fF in ~60 ps, the gate
* that switches last next to the output. NMOS 2 um.
XLp1p pa s1 vdd vdd sg13_lv_pmos w=4u l=0.13u
XLp2p prop q pa vdd sg13_lv_pmos w=4u l=0.13u
XLp1n prop s1 vss vss sg13_lv_nmos w=2u l=0.13u
XLp2n prop q vss vss sg13_lv_nmos w=2u l=0.13u
XLq1p qa s2 vdd vdd sg13_lv_pmos w=4u l=0.13u
XLq2p q prop qa vdd sg13_lv_pmos w=4u l=0.13u
XLq1n q s2 vss vss sg13_lv_nmos w=2u l=0.13u
XLq2n q prop vss vss sg13_lv_nmos w=2u l=0.13u
* dummy load on q matching prop's: an inverter input of 1 um / 1 um (~4 fF, like
* dco_fine's two 2 fF driver inputs, output unloaded) and a 20 um dead-end stub
* like prop's route (0.2 fF/um)
XDn qd q vss vss sg13_lv_nmos w=1u l=0.13u
XDp qd q vdd vdd sg13_lv_pmos w=1u l=0.13u
XCq q vss cparasitic c=4f
* ---- Retime flop, master-slave on ref FALLING ----
* Local clock inverter, 0.5 / 0.5 um, for the four transmission gates (~3 fF).
* Its ~20 ps lag behind ref is harmless: the data settles 4 ns before the
* closing edge and changes only 4 ns after it.
XCn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u
XCp refb ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* master, transparent while ref is high: q -> m, minimum-size gates
XTmn q ref m vss sg13_lv_nmos w=0.3u l=0.13u
XTmp q refb m vdd sg13_lv_pmos w=0.3u l=0.13u
XImn mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
XImp mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* master keeper, closed while ref is low
XFmn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
XFmp mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKmn mf refb m vss sg13_lv_nmos w=0.3u l=0.13u
XKmp mf ref m vdd sg13_lv_pmos w=0.3u l=0.13u
* slave, transparent while ref is low: mb -> s
XTsn mb refb s vss sg13_lv_nmos w=0.3u l=0.13u
XTsp mb ref s vdd sg13_lv_pmos w=0.3u l=0.13u
XIsn sb s vss vss sg13_lv_nmos w=0.3u l=0.13u
XIsp sb s vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* slave keeper, closed while ref is high
XFsn sf sb vss vss sg13_lv_nmos w=0.3u l=0.13u
XFsp sf sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKsn sf ref s vss sg13_lv_nmos w=0.3u l=0.13u
XKsp sf refb s vdd sg13_lv_pmos w=0.3u l=0.13u
* Output inverter, early = NOT s = D (1 when fb was early), for the logic only.
* 1 / 2 um drives one logic input (~3 fF) and ~50 um of route (~10 fF) in ~40 ps.
XOn early s vss vss sg13_lv_nmos w=1u l=0.13u
XOp early s vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends bbpd
