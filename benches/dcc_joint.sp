* dcc_joint: the duty-trim search (dcc_trim in d_cosim) against the whole transistor duty path
*
* The chain is benches/fixtures/dcc_chain.sp at 42 % in; the logic is
* root/build/rtl/dcc_cosim.vvp (rtl/build.sh). Reset is released at 5 ns and the
* search runs on the sensor's own decisions and settling; the transient stops 10 ns
* after done. The logic's timing is the kit's typical Liberty, as in
* benches/ctrl_cosim.sp: an output crosses vdd/2 about 0.6 ns after its ref edge.
* Every XSPICE delay is set (they default to 1 ns); adc_bridge adds up to one
* time step (5 ps) to each input event.
.include header.spice
.include cells.spice
.param duty_in_pct=42 tr_in=70p rsrc=100 fin=4g
.param tstop=1200n
.param dj_tclk_r=335.4p dj_tclk_f=334.0p dj_tin_r=149.2p dj_tin_f=142.1p
.param dj_tcq=177.5p dj_tr=171.8p dj_tf=131.2p
.include params.spice
.include root/benches/fixtures/dcc_chain.sp
* the bias block's operating point passes a singular matrix without it
.nodeset v(vbn)=0.56
* and, in some fast mismatch samples, at the corrector's AC-coupled gates
.nodeset v(xdcc.gp)={0.85*vdd} v(xdcc.gn)={0.85*vdd} v(xdcc.vb)={0.85*vdd}
* the sensor's filter at the clock's common mode (cmlbuf's outputs swing 0.36 V down
* from vdd): the run skips the filter's power-up charge
.ic v(xsen.f1p)={vdd-0.18} v(xsen.f1n)={vdd-0.18} v(xsen.f2p)={vdd-0.18} v(xsen.f2n)={vdd-0.18}

* reset, released between ref edges
Vrst rst_n 0 PWL(0 0 5n 0 5.05n {vdd})

* inputs: ref through the clock tree, dec and rst_n through input buffers
aclk [ref] [d_clk] dj_in_clk
.model dj_in_clk adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={dj_tclk_r} fall_delay={dj_tclk_f})
adata [rst_n dec] [d_rst_n d_dec] dj_in_data
.model dj_in_data adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={dj_tin_r} fall_delay={dj_tin_f})

* the logic: din[2:0] = {clk_ref, rst_n, dec};
* dout[31:0] = {tsgn, t5..t0, chop, done, busy, miss, flip0[7:0], flip1[7:0], trials[4:0]}
acosim [d_clk d_rst_n d_dec] [
+ d_tsgn d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_chop d_done d_busy d_miss
+ d_p07 d_p06 d_p05 d_p04 d_p03 d_p02 d_p01 d_p00
+ d_p17 d_p16 d_p15 d_p14 d_p13 d_p12 d_p11 d_p10
+ d_n4 d_n3 d_n2 d_n1 d_n0
+ ] dj_cosim
.model dj_cosim d_cosim(simulation="ivlng" sim_args=["root/build/rtl/dcc_cosim.vvp"]
+ delay={dj_tcq})

* outputs to the chain: one bridge a bit, the flop's edges
aout_t0 [d_t0] [t0] dj_out
aout_t1 [d_t1] [t1] dj_out
aout_t2 [d_t2] [t2] dj_out
aout_t3 [d_t3] [t3] dj_out
aout_t4 [d_t4] [t4] dj_out
aout_t5 [d_t5] [t5] dj_out
aout_tsgn [d_tsgn] [tsgn] dj_out
aout_chop [d_chop] [chop] dj_out
.model dj_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={dj_tr} t_fall={dj_tf})

* read-out only (not IP): status, flips and the trial count as levels
aout_done [d_done] [done] dj_out
aout_busy [d_busy] [busy] dj_out
aout_miss [d_miss] [miss] dj_out
aout_p [d_p07 d_p06 d_p05 d_p04 d_p03 d_p02 d_p01 d_p00
+ d_p17 d_p16 d_p15 d_p14 d_p13 d_p12 d_p11 d_p10 d_n4 d_n3 d_n2 d_n1 d_n0]
+ [p07 p06 p05 p04 p03 p02 p01 p00 p17 p16 p15 p14 p13 p12 p11 p10 n4 n3 n2 n1 n0] dj_out
* done delayed 10 ns: the transient stops there
adone_late d_done d_done_late dj_late
.model dj_late d_buffer(rise_delay=10n fall_delay=10n)
aout_late [d_done_late] [done_late] dj_out
Bcode code 0 V = (1 - 2*u(v(tsgn)-{vdd/2})) * (u(v(t0)-{vdd/2}) + 2*u(v(t1)-{vdd/2})
+ + 4*u(v(t2)-{vdd/2}) + 8*u(v(t3)-{vdd/2}) + 16*u(v(t4)-{vdd/2}) + 32*u(v(t5)-{vdd/2}))
Bflip0 flip0 0 V = (1 - 2*u(v(p07)-{vdd/2})) * (u(v(p00)-{vdd/2}) + 2*u(v(p01)-{vdd/2})
+ + 4*u(v(p02)-{vdd/2}) + 8*u(v(p03)-{vdd/2}) + 16*u(v(p04)-{vdd/2})
+ + 32*u(v(p05)-{vdd/2}) + 64*u(v(p06)-{vdd/2}))
Bflip1 flip1 0 V = (1 - 2*u(v(p17)-{vdd/2})) * (u(v(p10)-{vdd/2}) + 2*u(v(p11)-{vdd/2})
+ + 4*u(v(p12)-{vdd/2}) + 8*u(v(p13)-{vdd/2}) + 16*u(v(p14)-{vdd/2})
+ + 32*u(v(p15)-{vdd/2}) + 64*u(v(p16)-{vdd/2}))
Btrials trials 0 V = u(v(n0)-{vdd/2}) + 2*u(v(n1)-{vdd/2}) + 4*u(v(n2)-{vdd/2})
+ + 8*u(v(n3)-{vdd/2}) + 16*u(v(n4)-{vdd/2})

.options method=trap
.tran 5p {tstop} 0 5p

.control
set noaskquit
stop when v(done_late) > 0.6
run
rusage all
* the read-out and the chain's output, for a later look (ngspice -b on the raw file)
write dcc_joint.raw v(code) v(flip0) v(flip1) v(trials) v(done) v(busy) v(miss) v(chop) v(dec) v(ref) v(cp) v(cn) v(xsen.f2p) v(xsen.f2n)
let vh = v(vdd)[0] / 2
let tend = time[length(time) - 1]
let joint_done = 0
if v(done)[length(time) - 1] > vh
  let joint_done = 1
end
echo "joint_done = $&joint_done"
if joint_done < 1
  echo "Error: dcc_joint: the search was not done by $&tend s"
  quit 1
end
let final_code = code[length(time) - 1]
let flip0_end = flip0[length(time) - 1]
let flip1_end = flip1[length(time) - 1]
let trials_end = trials[length(time) - 1]
let miss_end = 0
if v(miss)[length(time) - 1] > vh
  let miss_end = 1
end
meas tran t_busy when v(busy)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
let calib_ns = (t_done - t_busy) * 1e9
* 16 whole cycles of cp - cn from 2 ns after done: the time cp > cn over the span
let tw = t_done + 2n
let vdiff = v(cp) - v(cn)
meas tran r1 when vdiff=0 rise=1 td=$&tw
let hi = 0
let k = 1
let rk = r1
while k <= 16
  meas tran fk when vdiff=0 fall=1 td=$&rk
  let hi = hi + (fk - rk)
  let k = k + 1
  meas tran rn when vdiff=0 rise=1 td=$&fk
  let rk = rn
end
let duty_pct = 100 * hi / (rk - r1)
let span_ns = (rk - r1) * 1e9
echo "final_code = $&final_code"
echo "flip0 = $&flip0_end"
echo "flip1 = $&flip1_end"
echo "trials = $&trials_end"
echo "miss = $&miss_end"
echo "calib_ns = $&calib_ns"
echo "duty_pct = $&duty_pct"
echo "duty_span_ns = $&span_ns"
let tend_ns = tend * 1e9
echo "t_end_ns = $&tend_ns"
quit 0
.endc
.end
