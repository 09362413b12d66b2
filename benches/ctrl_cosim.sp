* ctrl_a: the Roatix logic (rtl/roatix_ctrl.sv) as an XSPICE d_cosim block.
* Subcircuit file, not a deck: a deck includes it (.include root/benches/ctrl_cosim.sp)
* after header.spice, which sets .param vdd.
*
* Ports (CMOS levels 0 / vdd; the register bus a3..a0, w15..w0 as in doc/registers.md):
*   clk_ref rst_n fb cnt early dcc_dec we re a0..a3 w0..w15     inputs
*   f0..f63 b0..b5 fh fq div_rst_n gear t0..t5 tsgn chop        outputs to the analog
*   en_bias en_dco en_div lock fail r0..r15                     outputs
*   vdd vss   supply pins; the bridges take their levels from .param vdd, so vss must
*             be node 0 (the logic's supply current is not modelled here: its power
*             comes from OpenSTA on the netlist's activity)
*
* Objects (rtl/build.sh), reached through the run folder's link `root`:
*   root/build/rtl/ctrl_cosim.vvp       the RTL, the default
*   root/build/rtl/ctrl_cosim_gate.vvp  the synthesised netlist build/rtl/roatix_ctrl_syn.v,
*                                       chosen by .param ctrl_gate=1, which also writes the
*                                       activity of every cell pin to ctrl_act.vcd in the
*                                       run folder (scope ctrl_cosim.u_ctrl)
* d_cosim node order is the bit order of rtl/ctrl_cosim.sv, each vector MSB first.
*
* Timing, from the kit's Liberty (delays at 50 %, transitions 20-80 %), at table points:
*   clock in : a two-level tree of sg13g2_buf_8 (root into 11 leaves, each leaf into
*              about 54 of the netlist's 594 flops), both at 0.1872 pF, the root at
*              96.6 ps input slew and the leaves at the root's 105 ps (row 96.6 ps):
*              167.7 ps rising and 167.0 ps falling a level, so 335.4 / 334.0 ps
*   data in  : sg13g2_buf_1 at 96.6 ps into 23.4 fF: 149.2 / 142.1 ps (fb and cnt, the
*              counters' clocks, drive about a dozen flops each and take the same)
*   outputs  : sg13g2_dfrbpq_1 CLK->Q at 96.6 ps clock slew into 23.4 fF:
*              cell_rise 259.6 ps, cell_fall 246.8 ps, transitions 103.1 / 78.7 ps, so
*              linear ramps of 171.8 / 131.2 ps (0-100 %) and one d_cosim delay of
*              177.5 ps (Tcq - t/2 is 173.7 rising and 181.2 falling)
*   ref rising to an output at vdd/2: 595.0 ps rising and 582.2 ps falling by the
*   Liberty, 598.8 and 578.5 ps through the bridges (ctrl_cosim_test.sp measures them).
* Other corners, the same table points (slow Liberty is at 1.08 V, below the 1.14 V corner):
*   param         typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
*   ctrl_tclk_r       335.4p          517.3p           238.6p
*   ctrl_tclk_f       334.0p          517.1p           238.6p
*   ctrl_tin_r        149.2p          217.9p           103.5p
*   ctrl_tin_f        142.1p          208.1p            99.6p
*   ctrl_tcq          177.5p          295.2p           124.6p
*   ctrl_tr           171.8p          265.7p           110.7p
*   ctrl_tf           131.2p          216.2p            89.9p
* adc_bridge adds up to one SPICE step to each input event: bound the step near the
* reference edges. queue_size stays at its default (128), irreversible at 1.

.param ctrl_gate=0
.param ctrl_tclk_r=335.4p ctrl_tclk_f=334.0p ctrl_tin_r=149.2p ctrl_tin_f=142.1p
.param ctrl_tcq=177.5p ctrl_tr=171.8p ctrl_tf=131.2p

.subckt ctrl_a
+ clk_ref rst_n fb cnt early dcc_dec we re a0 a1 a2 a3 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9
+ w10 w11 w12 w13 w14 w15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17
+ f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38
+ f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59
+ f60 f61 f62 f63 b0 b1 b2 b3 b4 b5 fh fq div_rst_n gear t0 t1 t2 t3 t4 t5 tsgn chop
+ en_bias en_dco en_div lock fail r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ vdd vss

* clock input: the clock tree
aclk [clk_ref] [d_clk_ref] ctrl_in_clk
.model ctrl_in_clk adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={ctrl_tclk_r} fall_delay={ctrl_tclk_f})

* data inputs, in din[26:0] order
adata [
+ rst_n fb cnt early dcc_dec we re a3 a2 a1 a0 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5
+ w4 w3 w2 w1 w0
+ ] [
+ d_rst_n d_fb d_cnt d_early d_dcc_dec d_we d_re d_a3 d_a2 d_a1 d_a0 d_w15 d_w14 d_w13
+ d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ ] ctrl_in_data
.model ctrl_in_data adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={ctrl_tin_r} fall_delay={ctrl_tin_f})

* the logic: din[27:0]; out = fine[63:0], {band, fh, fq, div_rst_n, gear, trim, chop,
* en_bias, en_dco, en_div, lock, fail}, rdata
acosim [ d_clk_ref
+ d_rst_n d_fb d_cnt d_early d_dcc_dec d_we d_re d_a3 d_a2 d_a1 d_a0 d_w15 d_w14 d_w13
+ d_w12 d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0
+ ] [
+ d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50
+ d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36
+ d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22
+ d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_fh d_fq
+ d_div_rst_n d_gear d_tsgn d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_chop d_en_bias d_en_dco
+ d_en_div d_lock d_fail d_r15 d_r14 d_r13 d_r12 d_r11 d_r10 d_r9 d_r8 d_r7 d_r6 d_r5
+ d_r4 d_r3 d_r2 d_r1 d_r0
+ ] ctrl_cosim
.if (ctrl_gate == 1)
.model ctrl_cosim d_cosim(simulation="ivlng"
+ sim_args=["root/build/rtl/ctrl_cosim_gate.vvp" "+vcd"] delay={ctrl_tcq})
.else
.model ctrl_cosim d_cosim(simulation="ivlng"
+ sim_args=["root/build/rtl/ctrl_cosim.vvp"] delay={ctrl_tcq})
.endif

* outputs: one bridge a bit (scalar instances step faster than one wide one); x shows as vdd/2
aout_f0 [d_f0] [f0] ctrl_out
aout_f1 [d_f1] [f1] ctrl_out
aout_f2 [d_f2] [f2] ctrl_out
aout_f3 [d_f3] [f3] ctrl_out
aout_f4 [d_f4] [f4] ctrl_out
aout_f5 [d_f5] [f5] ctrl_out
aout_f6 [d_f6] [f6] ctrl_out
aout_f7 [d_f7] [f7] ctrl_out
aout_f8 [d_f8] [f8] ctrl_out
aout_f9 [d_f9] [f9] ctrl_out
aout_f10 [d_f10] [f10] ctrl_out
aout_f11 [d_f11] [f11] ctrl_out
aout_f12 [d_f12] [f12] ctrl_out
aout_f13 [d_f13] [f13] ctrl_out
aout_f14 [d_f14] [f14] ctrl_out
aout_f15 [d_f15] [f15] ctrl_out
aout_f16 [d_f16] [f16] ctrl_out
aout_f17 [d_f17] [f17] ctrl_out
aout_f18 [d_f18] [f18] ctrl_out
aout_f19 [d_f19] [f19] ctrl_out
aout_f20 [d_f20] [f20] ctrl_out
aout_f21 [d_f21] [f21] ctrl_out
aout_f22 [d_f22] [f22] ctrl_out
aout_f23 [d_f23] [f23] ctrl_out
aout_f24 [d_f24] [f24] ctrl_out
aout_f25 [d_f25] [f25] ctrl_out
aout_f26 [d_f26] [f26] ctrl_out
aout_f27 [d_f27] [f27] ctrl_out
aout_f28 [d_f28] [f28] ctrl_out
aout_f29 [d_f29] [f29] ctrl_out
aout_f30 [d_f30] [f30] ctrl_out
aout_f31 [d_f31] [f31] ctrl_out
aout_f32 [d_f32] [f32] ctrl_out
aout_f33 [d_f33] [f33] ctrl_out
aout_f34 [d_f34] [f34] ctrl_out
aout_f35 [d_f35] [f35] ctrl_out
aout_f36 [d_f36] [f36] ctrl_out
aout_f37 [d_f37] [f37] ctrl_out
aout_f38 [d_f38] [f38] ctrl_out
aout_f39 [d_f39] [f39] ctrl_out
aout_f40 [d_f40] [f40] ctrl_out
aout_f41 [d_f41] [f41] ctrl_out
aout_f42 [d_f42] [f42] ctrl_out
aout_f43 [d_f43] [f43] ctrl_out
aout_f44 [d_f44] [f44] ctrl_out
aout_f45 [d_f45] [f45] ctrl_out
aout_f46 [d_f46] [f46] ctrl_out
aout_f47 [d_f47] [f47] ctrl_out
aout_f48 [d_f48] [f48] ctrl_out
aout_f49 [d_f49] [f49] ctrl_out
aout_f50 [d_f50] [f50] ctrl_out
aout_f51 [d_f51] [f51] ctrl_out
aout_f52 [d_f52] [f52] ctrl_out
aout_f53 [d_f53] [f53] ctrl_out
aout_f54 [d_f54] [f54] ctrl_out
aout_f55 [d_f55] [f55] ctrl_out
aout_f56 [d_f56] [f56] ctrl_out
aout_f57 [d_f57] [f57] ctrl_out
aout_f58 [d_f58] [f58] ctrl_out
aout_f59 [d_f59] [f59] ctrl_out
aout_f60 [d_f60] [f60] ctrl_out
aout_f61 [d_f61] [f61] ctrl_out
aout_f62 [d_f62] [f62] ctrl_out
aout_f63 [d_f63] [f63] ctrl_out
aout_b0 [d_b0] [b0] ctrl_out
aout_b1 [d_b1] [b1] ctrl_out
aout_b2 [d_b2] [b2] ctrl_out
aout_b3 [d_b3] [b3] ctrl_out
aout_b4 [d_b4] [b4] ctrl_out
aout_b5 [d_b5] [b5] ctrl_out
aout_fh [d_fh] [fh] ctrl_out
aout_fq [d_fq] [fq] ctrl_out
aout_div_rst_n [d_div_rst_n] [div_rst_n] ctrl_out
aout_gear [d_gear] [gear] ctrl_out
aout_t0 [d_t0] [t0] ctrl_out
aout_t1 [d_t1] [t1] ctrl_out
aout_t2 [d_t2] [t2] ctrl_out
aout_t3 [d_t3] [t3] ctrl_out
aout_t4 [d_t4] [t4] ctrl_out
aout_t5 [d_t5] [t5] ctrl_out
aout_tsgn [d_tsgn] [tsgn] ctrl_out
aout_chop [d_chop] [chop] ctrl_out
aout_en_bias [d_en_bias] [en_bias] ctrl_out
aout_en_dco [d_en_dco] [en_dco] ctrl_out
aout_en_div [d_en_div] [en_div] ctrl_out
aout_lock [d_lock] [lock] ctrl_out
aout_fail [d_fail] [fail] ctrl_out
aout_r0 [d_r0] [r0] ctrl_out
aout_r1 [d_r1] [r1] ctrl_out
aout_r2 [d_r2] [r2] ctrl_out
aout_r3 [d_r3] [r3] ctrl_out
aout_r4 [d_r4] [r4] ctrl_out
aout_r5 [d_r5] [r5] ctrl_out
aout_r6 [d_r6] [r6] ctrl_out
aout_r7 [d_r7] [r7] ctrl_out
aout_r8 [d_r8] [r8] ctrl_out
aout_r9 [d_r9] [r9] ctrl_out
aout_r10 [d_r10] [r10] ctrl_out
aout_r11 [d_r11] [r11] ctrl_out
aout_r12 [d_r12] [r12] ctrl_out
aout_r13 [d_r13] [r13] ctrl_out
aout_r14 [d_r14] [r14] ctrl_out
aout_r15 [d_r15] [r15] ctrl_out
.model ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={ctrl_tr} t_fall={ctrl_tf})

.ends ctrl_a
