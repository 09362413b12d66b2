* dlf_cosim_test: the PI filter (benches/dlf_cosim.sp, d_cosim + Icarus) on a
* 125 MHz clock with real edges and a fixed decision pattern; checks every
* code and fractional bit against the hand-computed values below and the
* thermometer against the code, measures reference-edge to fine-bit and
* fractional-bit delays and the time per step.
* Fails (Error line, exit 1) when a check or a measure fails, or when the
* cosim did not load (its outputs then stay 0).
*   python3 benches/ngrun.py benches/dlf_cosim_test.sp --header /work/hdr/tt.spice \
*     --dir RUN --expect code_end [-p dlf_gate=1]
* dlf_gate=1 runs the synthesised netlist instead of the RTL and leaves
* dlf_act.vcd in the run folder for rtl/power.tcl (rtl/build.sh power RUN/dlf_act.vcd).
*
* Stimulus (clk rises at 4 ns + 8 ns k, edge k; inputs change at the falling
* edge before the edge that samples them):
* The DCO sees the integral rounded half up to a quarter LSB, q = floor(4 I + 1/2),
* code = floor(q / 4) + P D, {fh, fq} = q mod 4.
*   edges 0, 1    rst_n = 0: integral = preset 20 << 10, code 20, fh fq 00
*   edges 2..21   acquisition (kp_acq 3, ki_acq 3 = 1/8 LSB), early = 1:
*                 edge 2: 20.125 reads 20.25 (fq rises), edge 4: 20.375 reads
*                 20.5 (fh rises, fq falls); edge 21: integral 22.5, code 22 + 3 = 25, fh fq 10
*   edges 22..31  early = 0, 1, 0, ...: integral 22.375 / 22.5 (both read 22.5),
*                 code 19 / 25, fh fq 10
*   edges 32..63  tracking (kp_trk 0, ki_trk 6 = 1/64 LSB), early = 0:
*                 edge 32: 22.484, code 22, fh fq 10; edge 49: 22.219 reads 22.25,
*                 fh fq 01; edge 63: integral 22.5 - 32/64 = 22.0, code 22, fh fq 00
*                 (had the gear not switched: 22.5 - 4 = 18.5, code 18 - 3 = 15)
.include header.spice
.include cells.spice
.include root/benches/dlf_cosim.sp
.param tstep=5p
.include params.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference clock, 125 MHz, 50 ps edges
Vclk clk 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
* synchronous reset over edges 0 and 1
Vrst rst_n 0 pwl(0 0 16n 0 16.05n {vdd})
* decisions, set at falling edges (t = 8 ns k for edge k)
Vearly early 0 pwl(0 {vdd} 176n {vdd} 176.05n 0 184n 0 184.05n {vdd} 192n {vdd} 192.05n 0
+ 200n 0 200.05n {vdd} 208n {vdd} 208.05n 0 216n 0 216.05n {vdd} 224n {vdd} 224.05n 0
+ 232n 0 232.05n {vdd} 240n {vdd} 240.05n 0 248n 0 248.05n {vdd} 256n {vdd} 256.05n 0)
Vgear gear 0 pwl(0 0 256n 0 256.05n {vdd})
* preset 20 = 0010100
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 {vdd}
Vp3 p3 0 0
Vp4 p4 0 {vdd}
Vp5 p5 0 0
Vp6 p6 0 0
* kp_acq 3, kp_trk 0, ki_acq 3, ki_trk 6
Vkpa0 kpa0 0 {vdd}
Vkpa1 kpa1 0 {vdd}
Vkpa2 kpa2 0 0
Vkpt0 kpt0 0 0
Vkpt1 kpt1 0 0
Vkpt2 kpt2 0 0
Vkia0 kia0 0 {vdd}
Vkia1 kia1 0 {vdd}
Vkia2 kia2 0 0
Vkia3 kia3 0 0
Vkit0 kit0 0 0
Vkit1 kit1 0 {vdd}
Vkit2 kit2 0 {vdd}
Vkit3 kit3 0 0

* expected reference-edge to fine-bit delays from the bridge parameters
Vexpr exp_rise 0 {(dlf_tclk_r + dlf_tcq + dlf_tr/2) * 1e12}
Vexpf exp_fall 0 {(dlf_tclk_r + dlf_tcq + dlf_tf/2) * 1e12}

Xdlf clk rst_n early gear p0 p1 p2 p3 p4 p5 p6 kpa0 kpa1 kpa2 kpt0 kpt1 kpt2
+ kia0 kia1 kia2 kia3 kit0 kit1 kit2 kit3
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21
+ f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41
+ f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61
+ f62 f63 c0 c1 c2 c3 c4 c5 c6 sat fh fq vdd vss dlf_a

* bench read-out (not IP): the binary code and the number of fine bits set
Bcode code 0 V = u(v(c0)-{vdd/2}) + 2*u(v(c1)-{vdd/2}) + 4*u(v(c2)-{vdd/2})
+ + 8*u(v(c3)-{vdd/2}) + 16*u(v(c4)-{vdd/2}) + 32*u(v(c5)-{vdd/2}) + 64*u(v(c6)-{vdd/2})
Bfcnt fcnt 0 V = u(v(f0)-{vdd/2}) + u(v(f1)-{vdd/2}) + u(v(f2)-{vdd/2}) + u(v(f3)-{vdd/2})
+ + u(v(f4)-{vdd/2}) + u(v(f5)-{vdd/2}) + u(v(f6)-{vdd/2}) + u(v(f7)-{vdd/2})
+ + u(v(f8)-{vdd/2}) + u(v(f9)-{vdd/2}) + u(v(f10)-{vdd/2}) + u(v(f11)-{vdd/2})
+ + u(v(f12)-{vdd/2}) + u(v(f13)-{vdd/2}) + u(v(f14)-{vdd/2}) + u(v(f15)-{vdd/2})
+ + u(v(f16)-{vdd/2}) + u(v(f17)-{vdd/2}) + u(v(f18)-{vdd/2}) + u(v(f19)-{vdd/2})
+ + u(v(f20)-{vdd/2}) + u(v(f21)-{vdd/2}) + u(v(f22)-{vdd/2}) + u(v(f23)-{vdd/2})
+ + u(v(f24)-{vdd/2}) + u(v(f25)-{vdd/2}) + u(v(f26)-{vdd/2}) + u(v(f27)-{vdd/2})
+ + u(v(f28)-{vdd/2}) + u(v(f29)-{vdd/2}) + u(v(f30)-{vdd/2}) + u(v(f31)-{vdd/2})
+ + u(v(f32)-{vdd/2}) + u(v(f33)-{vdd/2}) + u(v(f34)-{vdd/2}) + u(v(f35)-{vdd/2})
+ + u(v(f36)-{vdd/2}) + u(v(f37)-{vdd/2}) + u(v(f38)-{vdd/2}) + u(v(f39)-{vdd/2})
+ + u(v(f40)-{vdd/2}) + u(v(f41)-{vdd/2}) + u(v(f42)-{vdd/2}) + u(v(f43)-{vdd/2})
+ + u(v(f44)-{vdd/2}) + u(v(f45)-{vdd/2}) + u(v(f46)-{vdd/2}) + u(v(f47)-{vdd/2})
+ + u(v(f48)-{vdd/2}) + u(v(f49)-{vdd/2}) + u(v(f50)-{vdd/2}) + u(v(f51)-{vdd/2})
+ + u(v(f52)-{vdd/2}) + u(v(f53)-{vdd/2}) + u(v(f54)-{vdd/2}) + u(v(f55)-{vdd/2})
+ + u(v(f56)-{vdd/2}) + u(v(f57)-{vdd/2}) + u(v(f58)-{vdd/2}) + u(v(f59)-{vdd/2})
+ + u(v(f60)-{vdd/2}) + u(v(f61)-{vdd/2}) + u(v(f62)-{vdd/2}) + u(v(f63)-{vdd/2})

* 5 ps steps, the density of a loop deck at 4 GHz (50 a cycle), so that the
* time per step below is the cosim's cost inside such a deck
.options method=trap
.tran {tstep} 514n 0 {tstep}

.control
set noaskquit
let vh = 0.6
let code_rst = -1
let code_a = -1
let fcnt_a = -1
let code_b1 = -1
let code_b2 = -1
let code_c = -1
let code_end = -1
let fcnt_end = -1
let sat_end = -1
let tclk_fine_rise = -1
let tclk_fine_fall = -1
let fh_rst = -1
let fq_rst = -1
let fh_a = -1
let fq_a = -1
let fh_c = -1
let fq_c = -1
let fh_d = -1
let fq_d = -1
let fh_end = -1
let fq_end = -1
let tclk_fh_rise = -1
let tclk_fq_fall = -1
run
rusage all
let vh = v(vdd)[0] / 2
let exp_rise_ps = v(exp_rise)[0]
let exp_fall_ps = v(exp_fall)[0]
meas tran code_rst find v(code) at=15n
meas tran code_a find v(code) at=175n
meas tran fcnt_a find v(fcnt) at=175n
meas tran code_b1 find v(code) at=247n
meas tran code_b2 find v(code) at=255n
meas tran code_c find v(code) at=263n
meas tran code_end find v(code) at=513n
meas tran fcnt_end find v(fcnt) at=513n
meas tran sat_end find v(sat) at=513n
meas tran fh_rst find v(fh) at=15n
meas tran fq_rst find v(fq) at=15n
meas tran fh_a find v(fh) at=175n
meas tran fq_a find v(fq) at=175n
meas tran fh_c find v(fh) at=263n
meas tran fq_c find v(fq) at=263n
meas tran fh_d find v(fh) at=399n
meas tran fq_d find v(fq) at=399n
meas tran fh_end find v(fh) at=513n
meas tran fq_end find v(fq) at=513n
* edge 2 (3rd clk rise, 20 ns): code 20 -> 23, f22 rises;
* edge 22 (23rd rise, 180 ns): code 25 -> 19, f24 falls;
* edge 4 (5th rise, 36 ns): fh rises, fq falls
meas tran tclk_fine_rise trig v(clk) val=$&vh rise=3 targ v(f22) val=$&vh rise=1
meas tran tclk_fine_fall trig v(clk) val=$&vh rise=23 targ v(f24) val=$&vh fall=1
meas tran tclk_fh_rise trig v(clk) val=$&vh rise=5 targ v(fh) val=$&vh rise=1
meas tran tclk_fq_fall trig v(clk) val=$&vh rise=5 targ v(fq) val=$&vh fall=1

let tclk_fine_rise_ps = tclk_fine_rise * 1e12
let tclk_fine_fall_ps = tclk_fine_fall * 1e12
let tclk_fh_rise_ps = tclk_fh_rise * 1e12
let tclk_fq_fall_ps = tclk_fq_fall * 1e12
echo "code_rst = $&code_rst"
echo "code_a = $&code_a"
echo "fcnt_a = $&fcnt_a"
echo "code_b1 = $&code_b1"
echo "code_b2 = $&code_b2"
echo "code_c = $&code_c"
echo "code_end = $&code_end"
echo "fcnt_end = $&fcnt_end"
echo "sat_end_v = $&sat_end"
echo "tclk_fine_rise_ps = $&tclk_fine_rise_ps"
echo "tclk_fine_fall_ps = $&tclk_fine_fall_ps"
echo "tclk_fh_rise_ps = $&tclk_fh_rise_ps"
echo "tclk_fq_fall_ps = $&tclk_fq_fall_ps"
echo "tclk_fine_rise_expected_ps = $&exp_rise_ps"
echo "tclk_fine_fall_expected_ps = $&exp_fall_ps"

* the checks: expected values from the header; the delays from the bridge
* parameters of benches/dlf_cosim.sp (496.6 / 483.5 ps at typical) within
* one step plus 10 ps
let bad = 0
if abs(code_rst - 20) > 0.01
  echo "Error: dlf_cosim_test: code in reset $&code_rst, want 20"
  let bad = bad + 1
end
if abs(code_a - 25) > 0.01
  echo "Error: dlf_cosim_test: code after 20 early cycles $&code_a, want 25"
  let bad = bad + 1
end
if abs(fcnt_a - code_a) > 0.01
  echo "Error: dlf_cosim_test: fine bits set $&fcnt_a, code $&code_a"
  let bad = bad + 1
end
if abs(code_b1 - 19) > 0.01
  echo "Error: dlf_cosim_test: code after a late decision $&code_b1, want 19"
  let bad = bad + 1
end
if abs(code_b2 - 25) > 0.01
  echo "Error: dlf_cosim_test: code after an early decision $&code_b2, want 25"
  let bad = bad + 1
end
if abs(code_c - 22) > 0.01
  echo "Error: dlf_cosim_test: code in tracking $&code_c, want 22"
  let bad = bad + 1
end
if abs(code_end - 22) > 0.01
  echo "Error: dlf_cosim_test: final code $&code_end, want 22"
  let bad = bad + 1
end
if abs(fcnt_end - code_end) > 0.01
  echo "Error: dlf_cosim_test: fine bits set $&fcnt_end, code $&code_end"
  let bad = bad + 1
end
if sat_end > vh
  echo "Error: dlf_cosim_test: sat set at the end"
  let bad = bad + 1
end
if sat_end < 0
  echo "Error: dlf_cosim_test: sat not measured"
  let bad = bad + 1
end
* fractional bits, each a logic level: 0 below vh / 2, 1 above 1.5 vh
let fbits = vector(10)
let fwant = vector(10)
let fbits[0] = fh_rst
let fwant[0] = 0
let fbits[1] = fq_rst
let fwant[1] = 0
let fbits[2] = fh_a
let fwant[2] = 1
let fbits[3] = fq_a
let fwant[3] = 0
let fbits[4] = fh_c
let fwant[4] = 1
let fbits[5] = fq_c
let fwant[5] = 0
let fbits[6] = fh_d
let fwant[6] = 0
let fbits[7] = fq_d
let fwant[7] = 1
let fbits[8] = fh_end
let fwant[8] = 0
let fbits[9] = fq_end
let fwant[9] = 0
let k = 0
while k < 10
  let lvl = fbits[k]
  let want = fwant[k]
  if lvl < 0
    echo "Error: dlf_cosim_test: fractional bit $&k not measured"
    let bad = bad + 1
  else
    if want > 0.5
      if lvl < 1.5 * vh
        echo "Error: dlf_cosim_test: fractional bit check $&k reads $&lvl V, want 1"
        let bad = bad + 1
      end
    else
      if lvl > 0.5 * vh
        echo "Error: dlf_cosim_test: fractional bit check $&k reads $&lvl V, want 0"
        let bad = bad + 1
      end
    end
  end
  let k = k + 1
end
if abs(tclk_fh_rise_ps - exp_rise_ps) > 15
  echo "Error: dlf_cosim_test: clk to fh rise $&tclk_fh_rise_ps ps, want $&exp_rise_ps"
  let bad = bad + 1
end
if abs(tclk_fq_fall_ps - exp_fall_ps) > 15
  echo "Error: dlf_cosim_test: clk to fq fall $&tclk_fq_fall_ps ps, want $&exp_fall_ps"
  let bad = bad + 1
end
if abs(tclk_fine_rise_ps - exp_rise_ps) > 15
  echo "Error: dlf_cosim_test: clk to fine rise $&tclk_fine_rise_ps ps, want $&exp_rise_ps"
  let bad = bad + 1
end
if abs(tclk_fine_fall_ps - exp_fall_ps) > 15
  echo "Error: dlf_cosim_test: clk to fine fall $&tclk_fine_fall_ps ps, want $&exp_fall_ps"
  let bad = bad + 1
end
if bad > 0
  echo "Error: dlf_cosim_test: $&bad checks failed"
  quit 1
end
echo "dlf_cosim_bad_checks = 0"
quit 0
.endc
.end
