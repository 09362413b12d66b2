* ctrl_cosim_test: roatix_ctrl (benches/ctrl_cosim.sp, d_cosim + Icarus) on a 125 MHz
* clock, with fb and cnt running, a preset start written through the register port and a
* read back; checks the outputs at the times below against the RTL's own values (Icarus,
* the same stimulus), measures reference-edge to output delays and the time per step.
* Fails (Error line, exit 1) when a check or a measure fails.
*   python3 benches/ngrun.py benches/ctrl_cosim_test.sp --header HEADER --dir RUN \
*     --expect ctrl_cosim_bad_checks [-p ctrl_gate=1]
* ctrl_gate=1 runs the synthesised netlist and leaves ctrl_act.vcd in the run folder.
*
* Stimulus (clk_ref rises at 4 ns + 8 ns k, edge k; inputs change at falling edges):
*   rst_n low until 16 ns: band 32, code 32, every enable low, the divider held
*   edge 4: CTRL = 0x0001 (preset mode, no duty trim); edge 5: PRESET = 0x0525
*   (band 37, code 20); edge 6: WAIT = 0; edge 7: read of PRESET (rdata 0x0525)
*   edge 7: BIAS to DCO, every enable high; edge 8: the divider released; edge 10: ACQ
*   early = 1 to 200 ns: the integral climbs 1/2 LSB a cycle (ki_acq), code + 4 (kp_acq)
*   early alternating from edge 25: the integral 26.5 / 27.0 and the code 22 / 31
*   (26 - 4, 27 + 4), {fh, fq} 10 / 00
.include header.spice
.include cells.spice
.include root/benches/ctrl_cosim.sp
.param tstep=5p
.include params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks with 50 ps edges: ref, fb 0.3 ns after it, cnt at twice its rate
Vclk clk_ref 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
Vfb fb 0 pulse(0 {vdd} 4.3n 50p 50p 3.95n 8n)
Vcnt cnt 0 pulse(0 {vdd} 4.3n 50p 50p 1.95n 4n)
Vrst rst_n 0 pwl(0 0 16n 0 16.05n {vdd})
Vearly early 0 pulse({vdd} 0 200n 50p 50p 7.95n 16n)
Vdec dcc_dec 0 0
* register port: writes at edges 4, 5, 6 (addr 0, 2, 6), a read of addr 2 at edge 7
Vwe we 0 pwl(0 0 32n 0 32.05n {vdd} 56n {vdd} 56.05n 0)
Vre re 0 pwl(0 0 56n 0 56.05n {vdd} 64n {vdd} 64.05n 0)
Va0 a0 0 0
Va1 a1 0 pwl(0 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n {vdd})
Va2 a2 0 pwl(0 0 48n 0 48.05n {vdd} 56n {vdd} 56.05n 0)
Va3 a3 0 0
* wdata: 0x0001, 0x0525, 0x0000
Vw0 w0 0 pwl(0 0 32n 0 32.05n {vdd} 48n {vdd} 48.05n 0)
Vw1 w1 0 0
Vw2 w2 0 pwl(0 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0)
Vw3 w3 0 0
Vw4 w4 0 0
Vw5 w5 0 pwl(0 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0)
Vw6 w6 0 0
Vw7 w7 0 0
Vw8 w8 0 pwl(0 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0)
Vw9 w9 0 0
Vw10 w10 0 pwl(0 0 40n 0 40.05n {vdd} 48n {vdd} 48.05n 0)
Vw11 w11 0 0
Vw12 w12 0 0
Vw13 w13 0 0
Vw14 w14 0 0
Vw15 w15 0 0

* expected reference-edge to output delays from the bridge parameters
Vexpr exp_rise 0 {(ctrl_tclk_r + ctrl_tcq + ctrl_tr/2) * 1e12}
Vexpf exp_fall 0 {(ctrl_tclk_r + ctrl_tcq + ctrl_tf/2) * 1e12}

Xctrl clk_ref rst_n fb cnt early dcc_dec we re a0 a1 a2 a3
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9
+ f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51
+ f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 b0 b1 b2 b3 b4 b5 fh fq div_rst_n
+ gear t0 t1 t2 t3 t4 t5 tsgn chop en_bias en_dco en_div lock fail r0 r1 r2 r3 r4 r5
+ r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd vss ctrl_a

* bench read-out (not IP): fine bits set, band, read data
Bfcnt fcnt 0 V = u(v(f0)-{vdd/2}) + u(v(f1)-{vdd/2}) + u(v(f2)-{vdd/2}) + u(v(f3)-{vdd/2})
+ + u(v(f4)-{vdd/2}) + u(v(f5)-{vdd/2}) + u(v(f6)-{vdd/2}) + u(v(f7)-{vdd/2})
+ + u(v(f8)-{vdd/2}) + u(v(f9)-{vdd/2}) + u(v(f10)-{vdd/2}) + u(v(f11)-{vdd/2})
+ + u(v(f12)-{vdd/2}) + u(v(f13)-{vdd/2}) + u(v(f14)-{vdd/2})
+ + u(v(f15)-{vdd/2}) + u(v(f16)-{vdd/2}) + u(v(f17)-{vdd/2})
+ + u(v(f18)-{vdd/2}) + u(v(f19)-{vdd/2}) + u(v(f20)-{vdd/2})
+ + u(v(f21)-{vdd/2}) + u(v(f22)-{vdd/2}) + u(v(f23)-{vdd/2})
+ + u(v(f24)-{vdd/2}) + u(v(f25)-{vdd/2}) + u(v(f26)-{vdd/2})
+ + u(v(f27)-{vdd/2}) + u(v(f28)-{vdd/2}) + u(v(f29)-{vdd/2})
+ + u(v(f30)-{vdd/2}) + u(v(f31)-{vdd/2}) + u(v(f32)-{vdd/2})
+ + u(v(f33)-{vdd/2}) + u(v(f34)-{vdd/2}) + u(v(f35)-{vdd/2})
+ + u(v(f36)-{vdd/2}) + u(v(f37)-{vdd/2}) + u(v(f38)-{vdd/2})
+ + u(v(f39)-{vdd/2}) + u(v(f40)-{vdd/2}) + u(v(f41)-{vdd/2})
+ + u(v(f42)-{vdd/2}) + u(v(f43)-{vdd/2}) + u(v(f44)-{vdd/2})
+ + u(v(f45)-{vdd/2}) + u(v(f46)-{vdd/2}) + u(v(f47)-{vdd/2})
+ + u(v(f48)-{vdd/2}) + u(v(f49)-{vdd/2}) + u(v(f50)-{vdd/2})
+ + u(v(f51)-{vdd/2}) + u(v(f52)-{vdd/2}) + u(v(f53)-{vdd/2})
+ + u(v(f54)-{vdd/2}) + u(v(f55)-{vdd/2}) + u(v(f56)-{vdd/2})
+ + u(v(f57)-{vdd/2}) + u(v(f58)-{vdd/2}) + u(v(f59)-{vdd/2})
+ + u(v(f60)-{vdd/2}) + u(v(f61)-{vdd/2}) + u(v(f62)-{vdd/2})
+ + u(v(f63)-{vdd/2})
Bband band 0 V = 1*u(v(b0)-{vdd/2}) + 2*u(v(b1)-{vdd/2}) + 4*u(v(b2)-{vdd/2})
+ + 8*u(v(b3)-{vdd/2}) + 16*u(v(b4)-{vdd/2}) + 32*u(v(b5)-{vdd/2})
Brdata rdata 0 V = 1*u(v(r0)-{vdd/2}) + 2*u(v(r1)-{vdd/2}) + 4*u(v(r2)-{vdd/2})
+ + 8*u(v(r3)-{vdd/2}) + 16*u(v(r4)-{vdd/2}) + 32*u(v(r5)-{vdd/2})
+ + 64*u(v(r6)-{vdd/2}) + 128*u(v(r7)-{vdd/2}) + 256*u(v(r8)-{vdd/2})
+ + 512*u(v(r9)-{vdd/2}) + 1024*u(v(r10)-{vdd/2}) + 2048*u(v(r11)-{vdd/2})
+ + 4096*u(v(r12)-{vdd/2}) + 8192*u(v(r13)-{vdd/2}) + 16384*u(v(r14)-{vdd/2})
+ + 32768*u(v(r15)-{vdd/2})

.options method=trap
.tran {tstep} 300n 0 {tstep}

.control
set noaskquit
run
rusage all
let vh = v(vdd)[0] / 2
let exp_rise_ps = v(exp_rise)[0]
let exp_fall_ps = v(exp_fall)[0]

* samples and the RTL's values there (Icarus, the same stimulus); a level is 0 below
* vh/2 and 1 above 3 vh/2, anything between fails
let bad = 0
let code_rst = -1
meas tran code_rst find v(fcnt) at=15n
let band_rst = -1
meas tran band_rst find v(band) at=15n
let en_bias_rst = -1
meas tran en_bias_rst find v(en_bias) at=15n
let en_dco_rst = -1
meas tran en_dco_rst find v(en_dco) at=15n
let en_div_rst = -1
meas tran en_div_rst find v(en_div) at=15n
let div_rst_n_rst = -1
meas tran div_rst_n_rst find v(div_rst_n) at=15n
let fh_rst = -1
meas tran fh_rst find v(fh) at=15n
let fq_rst = -1
meas tran fq_rst find v(fq) at=15n
let code_preset = -1
meas tran code_preset find v(fcnt) at=55n
let band_preset = -1
meas tran band_preset find v(band) at=55n
let en_bias_on = -1
meas tran en_bias_on find v(en_bias) at=63n
let en_dco_on = -1
meas tran en_dco_on find v(en_dco) at=63n
let en_div_on = -1
meas tran en_div_on find v(en_div) at=63n
let div_rst_n_held = -1
meas tran div_rst_n_held find v(div_rst_n) at=63n
let rdata_preset = -1
meas tran rdata_preset find v(rdata) at=63n
let div_rst_n_released = -1
meas tran div_rst_n_released find v(div_rst_n) at=71n
let code_pull = -1
meas tran code_pull find v(fcnt) at=95n
let fh_pull = -1
meas tran fh_pull find v(fh) at=95n
let fq_pull = -1
meas tran fq_pull find v(fq) at=95n
let code_climb = -1
meas tran code_climb find v(fcnt) at=191n
let fh_climb = -1
meas tran fh_climb find v(fh) at=191n
let fq_climb = -1
meas tran fq_climb find v(fq) at=191n
let code_late = -1
meas tran code_late find v(fcnt) at=239n
let fh_late = -1
meas tran fh_late find v(fh) at=239n
let fq_late = -1
meas tran fq_late find v(fq) at=239n
let code_early = -1
meas tran code_early find v(fcnt) at=247n
let fh_early = -1
meas tran fh_early find v(fh) at=247n
let fq_early = -1
meas tran fq_early find v(fq) at=247n
let band_end = -1
meas tran band_end find v(band) at=295n
let gear_end = -1
meas tran gear_end find v(gear) at=295n
let lock_end = -1
meas tran lock_end find v(lock) at=295n
let fail_end = -1
meas tran fail_end find v(fail) at=295n
let chop_end = -1
meas tran chop_end find v(chop) at=295n
let tsgn_end = -1
meas tran tsgn_end find v(tsgn) at=295n
if abs(code_rst - 32) > 0.01
  echo "Error: ctrl_cosim_test: fcnt at 15n reads $&code_rst, the RTL gives 32"
  let bad = bad + 1
end
if abs(band_rst - 32) > 0.01
  echo "Error: ctrl_cosim_test: band at 15n reads $&band_rst, the RTL gives 32"
  let bad = bad + 1
end
if en_bias_rst > 0.5 * vh
  echo "Error: ctrl_cosim_test: en_bias at 15n reads $&en_bias_rst V, the RTL gives 0"
  let bad = bad + 1
end
if en_dco_rst > 0.5 * vh
  echo "Error: ctrl_cosim_test: en_dco at 15n reads $&en_dco_rst V, the RTL gives 0"
  let bad = bad + 1
end
if en_div_rst > 0.5 * vh
  echo "Error: ctrl_cosim_test: en_div at 15n reads $&en_div_rst V, the RTL gives 0"
  let bad = bad + 1
end
if div_rst_n_rst > 0.5 * vh
  echo "Error: ctrl_cosim_test: div_rst_n at 15n reads $&div_rst_n_rst V, the RTL gives 0"
  let bad = bad + 1
end
if fh_rst > 0.5 * vh
  echo "Error: ctrl_cosim_test: fh at 15n reads $&fh_rst V, the RTL gives 0"
  let bad = bad + 1
end
if fq_rst > 0.5 * vh
  echo "Error: ctrl_cosim_test: fq at 15n reads $&fq_rst V, the RTL gives 0"
  let bad = bad + 1
end
if abs(code_preset - 20) > 0.01
  echo "Error: ctrl_cosim_test: fcnt at 55n reads $&code_preset, the RTL gives 20"
  let bad = bad + 1
end
if abs(band_preset - 37) > 0.01
  echo "Error: ctrl_cosim_test: band at 55n reads $&band_preset, the RTL gives 37"
  let bad = bad + 1
end
if en_bias_on < 1.5 * vh
  echo "Error: ctrl_cosim_test: en_bias at 63n reads $&en_bias_on V, the RTL gives 1"
  let bad = bad + 1
end
if en_dco_on < 1.5 * vh
  echo "Error: ctrl_cosim_test: en_dco at 63n reads $&en_dco_on V, the RTL gives 1"
  let bad = bad + 1
end
if en_div_on < 1.5 * vh
  echo "Error: ctrl_cosim_test: en_div at 63n reads $&en_div_on V, the RTL gives 1"
  let bad = bad + 1
end
if div_rst_n_held > 0.5 * vh
  echo "Error: ctrl_cosim_test: div_rst_n at 63n reads $&div_rst_n_held V, the RTL gives 0"
  let bad = bad + 1
end
if abs(rdata_preset - 1317) > 0.01
  echo "Error: ctrl_cosim_test: rdata at 63n reads $&rdata_preset, the RTL gives 1317"
  let bad = bad + 1
end
if div_rst_n_released < 1.5 * vh
  echo "Error: ctrl_cosim_test: div_rst_n at 71n reads $&div_rst_n_released V, the RTL gives 1"
  let bad = bad + 1
end
if abs(code_pull - 24) > 0.01
  echo "Error: ctrl_cosim_test: fcnt at 95n reads $&code_pull, the RTL gives 24"
  let bad = bad + 1
end
if fh_pull < 1.5 * vh
  echo "Error: ctrl_cosim_test: fh at 95n reads $&fh_pull V, the RTL gives 1"
  let bad = bad + 1
end
if fq_pull > 0.5 * vh
  echo "Error: ctrl_cosim_test: fq at 95n reads $&fq_pull V, the RTL gives 0"
  let bad = bad + 1
end
if abs(code_climb - 30) > 0.01
  echo "Error: ctrl_cosim_test: fcnt at 191n reads $&code_climb, the RTL gives 30"
  let bad = bad + 1
end
if fh_climb < 1.5 * vh
  echo "Error: ctrl_cosim_test: fh at 191n reads $&fh_climb V, the RTL gives 1"
  let bad = bad + 1
end
if fq_climb > 0.5 * vh
  echo "Error: ctrl_cosim_test: fq at 191n reads $&fq_climb V, the RTL gives 0"
  let bad = bad + 1
end
if abs(code_late - 22) > 0.01
  echo "Error: ctrl_cosim_test: fcnt at 239n reads $&code_late, the RTL gives 22"
  let bad = bad + 1
end
if fh_late < 1.5 * vh
  echo "Error: ctrl_cosim_test: fh at 239n reads $&fh_late V, the RTL gives 1"
  let bad = bad + 1
end
if fq_late > 0.5 * vh
  echo "Error: ctrl_cosim_test: fq at 239n reads $&fq_late V, the RTL gives 0"
  let bad = bad + 1
end
if abs(code_early - 31) > 0.01
  echo "Error: ctrl_cosim_test: fcnt at 247n reads $&code_early, the RTL gives 31"
  let bad = bad + 1
end
if fh_early > 0.5 * vh
  echo "Error: ctrl_cosim_test: fh at 247n reads $&fh_early V, the RTL gives 0"
  let bad = bad + 1
end
if fq_early > 0.5 * vh
  echo "Error: ctrl_cosim_test: fq at 247n reads $&fq_early V, the RTL gives 0"
  let bad = bad + 1
end
if abs(band_end - 37) > 0.01
  echo "Error: ctrl_cosim_test: band at 295n reads $&band_end, the RTL gives 37"
  let bad = bad + 1
end
if gear_end > 0.5 * vh
  echo "Error: ctrl_cosim_test: gear at 295n reads $&gear_end V, the RTL gives 0"
  let bad = bad + 1
end
if lock_end > 0.5 * vh
  echo "Error: ctrl_cosim_test: lock at 295n reads $&lock_end V, the RTL gives 0"
  let bad = bad + 1
end
if fail_end > 0.5 * vh
  echo "Error: ctrl_cosim_test: fail at 295n reads $&fail_end V, the RTL gives 0"
  let bad = bad + 1
end
if chop_end > 0.5 * vh
  echo "Error: ctrl_cosim_test: chop at 295n reads $&chop_end V, the RTL gives 0"
  let bad = bad + 1
end
if tsgn_end > 0.5 * vh
  echo "Error: ctrl_cosim_test: tsgn at 295n reads $&tsgn_end V, the RTL gives 0"
  let bad = bad + 1
end

* edge 6 (7th rise, 52 ns): code 32 -> 20, f22 falls; edge 11 (12th rise, 92 ns):
* code 20 -> 24, f21 rises
let tclk_fall = -1
let tclk_rise = -1
meas tran tclk_fall trig v(clk_ref) val=$&vh rise=7 targ v(f22) val=$&vh fall=1 td=40n
meas tran tclk_rise trig v(clk_ref) val=$&vh rise=12 targ v(f21) val=$&vh rise=1 td=60n
let tclk_rise_ps = tclk_rise * 1e12
let tclk_fall_ps = tclk_fall * 1e12
echo "tclk_out_rise_ps = $&tclk_rise_ps"
echo "tclk_out_fall_ps = $&tclk_fall_ps"
echo "tclk_out_rise_expected_ps = $&exp_rise_ps"
echo "tclk_out_fall_expected_ps = $&exp_fall_ps"
if abs(tclk_rise_ps - exp_rise_ps) > 15
  echo "Error: ctrl_cosim_test: clk to output rise $&tclk_rise_ps ps, want $&exp_rise_ps"
  let bad = bad + 1
end
if abs(tclk_fall_ps - exp_fall_ps) > 15
  echo "Error: ctrl_cosim_test: clk to output fall $&tclk_fall_ps ps, want $&exp_fall_ps"
  let bad = bad + 1
end
if bad > 0
  echo "Error: ctrl_cosim_test: $&bad checks failed"
  quit 1
end
echo "ctrl_cosim_samples = 34"
echo "ctrl_cosim_bad_checks = 0"
quit 0
.endc
.end
