* dlf_a: the Roatix PI loop filter (rtl/dlf.sv) as an XSPICE d_cosim block.
* Subcircuit file, not a deck: a deck includes it (.include root/benches/dlf_cosim.sp)
* after header.spice, which sets .param vdd.
*
* Ports (analog nodes, CMOS levels 0 / vdd):
*   clk              reference clock, 125 MHz, rising edge active
*   rst_n            synchronous reset, active low: loads the integral with p6..p0
*   early            bang-bang decision, 1 = fb early = DCO fast (raises the code)
*   gear             0 acquisition, 1 tracking
*   p0..p6           preset code 0..64 (p0 LSB)
*   kpa0..kpa2       kp_acq, proportional step in LSB in acquisition (kpa0 LSB)
*   kpt0..kpt2       kp_trk, proportional step in LSB in tracking
*   kia0..kia3       ki_acq, integral step 2^-ki_acq LSB a cycle in acquisition
*   kit0..kit3       ki_trk, the same in tracking
*   f0..f63          fine thermometer, f_i = 1 for i < code (to dco_fine)
*   c0..c6           code, binary (c0 LSB)
*   sat              integral at a rail for 16 consecutive cycles
*   fh fq            the integral's half and quarter LSB (to dco_fine's fractional units)
*   vdd vss          supply pins of the logic; the bridges refer to ground and
*                    take their levels from .param vdd, so vss must be node 0
*                    (the logic's own supply current is not modelled here: its
*                    power comes from OpenSTA, rtl/power.tcl)
*
* Inside: adc_bridge inputs (threshold vdd/2), the d_cosim instance running
* Icarus Verilog through ngspice's ivlng shim, dac_bridge outputs (0 / vdd).
* Object files (built by rtl/build.sh), reached through the run folder's link
* `root` to the project root:
*   root/build/rtl/dlf_cosim.vvp       rtl/dlf.sv, the default
*   root/build/rtl/dlf_cosim_gate.vvp  the synthesised netlist build/rtl/dlf_syn.v;
*                                      chosen by .param dlf_gate=1, which also
*                                      writes the activity of every cell pin to
*                                      dlf_act.vcd in the run folder (scope
*                                      dlf_cosim.u_dlf) for rtl/power.tcl;
*                                      the RTL and the netlist give the same codes.
* d_cosim node order is the Verilog bit order of rtl/dlf_cosim.sv, each
* vector most significant bit first (din[24] = clk first; fine[63] first).
*
* Timing, all from the kit's typical Liberty
* libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (1.2 V, 25 C;
* delays at 50 %, transitions 20-80 %), at grid points of its tables:
*   clock in  : the clock tree is one sg13g2_buf_8 driving the 94 flops of the
*               netlist (94 x 2.77 fF CLK pin + ~50 fF wire = 0.310 pF, near the table
*               point), input slew 96.6 ps: cell_rise 211.4 ps, cell_fall 202.7 ps,
*               rise_transition 167.7 ps (the flops' clock slew)
*   data in   : sg13g2_buf_1 at 96.6 ps slew into 23.4 fF: cell_rise 149.2 ps,
*               cell_fall 142.1 ps (inputs are sampled at the clock, so these only
*               order the events; early changes 4 ns before the sampling edge)
*   outputs   : sg13g2_dfrbpq_1 (the flop the synthesis uses) CLK->Q at 174 ps
*               clock slew (table point nearest 167.7 ps) into 23.4 fF (the wire
*               to dco_fine's unit driver, ~100 um, plus its input):
*               cell_rise 285.2 ps, cell_fall 272.1 ps,
*               rise_transition 103.1 ps, fall_transition 78.7 ps (20-80 %).
*               dac_bridge ramps are linear 0-100 %, so t_rise = 103.1/0.6 =
*               171.8 ps and t_fall = 78.7/0.6 = 131.2 ps give the same 20-80 %
*               times. A ramp crosses 50 % half its length after it starts, so
*               d_cosim's delay (from its event time to the start of the ramp) is
*               Tcq - t/2: 285.2 - 85.9 = 199.3 ps rising, 272.1 - 65.6 = 206.5 ps
*               falling; d_cosim has one delay, 203 ps, so each 50 % crossing
*               lies within 4 ps of the Liberty clock-to-output.
*   so ref rising (vdd/2) to a fine bit at vdd/2 is, by the Liberty,
*   211.4 + 285.2 = 496.6 ps rising and 211.4 + 272.1 = 483.5 ps falling; the
*   bridges give 211.4 + 203 + t/2 = 500.3 and 480.0 ps (dlf_cosim_test.sp
*   measures them).
* The figures are parameters (below, typical by default). The same table
* points in the kit's other Liberty files give, for a corner run:
*   param        typ_1p20V_25C  slow_1p08V_125C  fast_1p32V_m40C
*   dlf_tclk_r      211.4p          309.6p           147.2p
*   dlf_tclk_f      202.7p          299.2p           143.4p
*   dlf_tin_r       149.2p          217.9p           103.5p
*   dlf_tin_f       142.1p          208.1p            99.6p
*   dlf_tcq         203p            295p             144p
*   dlf_tr          171.8p          265.7p           110.7p
*   dlf_tf          131.2p          216.2p            89.9p
* (slow Liberty is at 1.08 V, below the 1.14 V corner; at slow the clock
* slew, 258 ps, lies between table rows; the 174 ps row is kept.)
* d_cosim parameters (ngspice manual / ifspec): delay (output delay, default
* 1 ns, set above), queue_size (input event queue, default 128, above the 25
* inputs; kept), irreversible (kept at its default 1: the Verilog state cannot
* be rolled back, d_cosim shortens the SPICE step instead).
* adc_bridge adds up to one SPICE time step to each input event: the deck
* bounds the step near the reference edges.

.param dlf_gate=0
* bridge timing, typical Liberty (see above); a later .param overrides
.param dlf_tclk_r=211.4p dlf_tclk_f=202.7p dlf_tin_r=149.2p dlf_tin_f=142.1p
.param dlf_tcq=203p dlf_tr=171.8p dlf_tf=131.2p

.subckt dlf_a
+ clk rst_n early gear p0 p1 p2 p3 p4 p5 p6 kpa0 kpa1 kpa2 kpt0 kpt1 kpt2 kia0 kia1
+ kia2 kia3 kit0 kit1 kit2 kit3 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36
+ f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57
+ f58 f59 f60 f61 f62 f63 c0 c1 c2 c3 c4 c5 c6 sat fh fq vdd vss

* clock input: buffer of the clock tree (see the header)
aclk [clk] [d_clk] dlf_in_clk
.model dlf_in_clk adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={dlf_tclk_r} fall_delay={dlf_tclk_f})

* data inputs, in din[23:0] order
adata [
+ rst_n early gear p6 p5 p4 p3 p2 p1 p0 kpa2 kpa1 kpa0 kpt2 kpt1 kpt0 kia3 kia2 kia1
+ kia0 kit3 kit2 kit1 kit0
+ ] [
+ d_rst_n d_early d_gear d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_kpa2 d_kpa1 d_kpa0 d_kpt2
+ d_kpt1 d_kpt0 d_kia3 d_kia2 d_kia1 d_kia0 d_kit3 d_kit2 d_kit1 d_kit0
+ ] dlf_in_data
.model dlf_in_data adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={dlf_tin_r} fall_delay={dlf_tin_f})

* the logic: din[24:0] = clk rst_n early gear preset[6:0] kp_acq kp_trk ki_acq ki_trk;
* out = fine[63:0] code[6:0] sat fh fq
acosim [ d_clk
+ d_rst_n d_early d_gear d_p6 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0 d_kpa2 d_kpa1 d_kpa0 d_kpt2
+ d_kpt1 d_kpt0 d_kia3 d_kia2 d_kia1 d_kia0 d_kit3 d_kit2 d_kit1 d_kit0
+ ] [
+ d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51 d_f50
+ d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36
+ d_f35 d_f34 d_f33 d_f32 d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22
+ d_f21 d_f20 d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8
+ d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sat
+ d_fh d_fq
+ ] dlf_cosim
.if (dlf_gate == 1)
.model dlf_cosim d_cosim(simulation="ivlng"
+ sim_args=["root/build/rtl/dlf_cosim_gate.vvp" "+vcd"] delay={dlf_tcq})
.else
.model dlf_cosim d_cosim(simulation="ivlng"
+ sim_args=["root/build/rtl/dlf_cosim.vvp"] delay={dlf_tcq})
.endif

* outputs: flop Q edges (see the header); x shows as vdd/2. One bridge a bit:
* 74 scalar instances cost about 25 % less time per step than one 74-wide one.
aout_f0 [d_f0] [f0] dlf_out
aout_f1 [d_f1] [f1] dlf_out
aout_f2 [d_f2] [f2] dlf_out
aout_f3 [d_f3] [f3] dlf_out
aout_f4 [d_f4] [f4] dlf_out
aout_f5 [d_f5] [f5] dlf_out
aout_f6 [d_f6] [f6] dlf_out
aout_f7 [d_f7] [f7] dlf_out
aout_f8 [d_f8] [f8] dlf_out
aout_f9 [d_f9] [f9] dlf_out
aout_f10 [d_f10] [f10] dlf_out
aout_f11 [d_f11] [f11] dlf_out
aout_f12 [d_f12] [f12] dlf_out
aout_f13 [d_f13] [f13] dlf_out
aout_f14 [d_f14] [f14] dlf_out
aout_f15 [d_f15] [f15] dlf_out
aout_f16 [d_f16] [f16] dlf_out
aout_f17 [d_f17] [f17] dlf_out
aout_f18 [d_f18] [f18] dlf_out
aout_f19 [d_f19] [f19] dlf_out
aout_f20 [d_f20] [f20] dlf_out
aout_f21 [d_f21] [f21] dlf_out
aout_f22 [d_f22] [f22] dlf_out
aout_f23 [d_f23] [f23] dlf_out
aout_f24 [d_f24] [f24] dlf_out
aout_f25 [d_f25] [f25] dlf_out
aout_f26 [d_f26] [f26] dlf_out
aout_f27 [d_f27] [f27] dlf_out
aout_f28 [d_f28] [f28] dlf_out
aout_f29 [d_f29] [f29] dlf_out
aout_f30 [d_f30] [f30] dlf_out
aout_f31 [d_f31] [f31] dlf_out
aout_f32 [d_f32] [f32] dlf_out
aout_f33 [d_f33] [f33] dlf_out
aout_f34 [d_f34] [f34] dlf_out
aout_f35 [d_f35] [f35] dlf_out
aout_f36 [d_f36] [f36] dlf_out
aout_f37 [d_f37] [f37] dlf_out
aout_f38 [d_f38] [f38] dlf_out
aout_f39 [d_f39] [f39] dlf_out
aout_f40 [d_f40] [f40] dlf_out
aout_f41 [d_f41] [f41] dlf_out
aout_f42 [d_f42] [f42] dlf_out
aout_f43 [d_f43] [f43] dlf_out
aout_f44 [d_f44] [f44] dlf_out
aout_f45 [d_f45] [f45] dlf_out
aout_f46 [d_f46] [f46] dlf_out
aout_f47 [d_f47] [f47] dlf_out
aout_f48 [d_f48] [f48] dlf_out
aout_f49 [d_f49] [f49] dlf_out
aout_f50 [d_f50] [f50] dlf_out
aout_f51 [d_f51] [f51] dlf_out
aout_f52 [d_f52] [f52] dlf_out
aout_f53 [d_f53] [f53] dlf_out
aout_f54 [d_f54] [f54] dlf_out
aout_f55 [d_f55] [f55] dlf_out
aout_f56 [d_f56] [f56] dlf_out
aout_f57 [d_f57] [f57] dlf_out
aout_f58 [d_f58] [f58] dlf_out
aout_f59 [d_f59] [f59] dlf_out
aout_f60 [d_f60] [f60] dlf_out
aout_f61 [d_f61] [f61] dlf_out
aout_f62 [d_f62] [f62] dlf_out
aout_f63 [d_f63] [f63] dlf_out
aout_c0 [d_c0] [c0] dlf_out
aout_c1 [d_c1] [c1] dlf_out
aout_c2 [d_c2] [c2] dlf_out
aout_c3 [d_c3] [c3] dlf_out
aout_c4 [d_c4] [c4] dlf_out
aout_c5 [d_c5] [c5] dlf_out
aout_c6 [d_c6] [c6] dlf_out
aout_sat [d_sat] [sat] dlf_out
aout_fh [d_fh] [fh] dlf_out
aout_fq [d_fq] [fq] dlf_out
.model dlf_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={dlf_tr} t_fall={dlf_tf})

.ends dlf_a
