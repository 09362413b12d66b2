// dco_behav: behavioural LC DCO of Roatix for the behav bench (Verilog-A, OpenVAF)
`include "constants.vams"
`include "disciplines.vams"

module dco_behav(
    tp, tn, b0, b1, b2, b3, b4, b5, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9,
    f10, f11, f12, f13, f14, f15, f16, f17, f18, f19, f20, f21, f22, f23,
    f24, f25, f26, f27, f28, f29, f30, f31, f32, f33, f34, f35, f36, f37,
    f38, f39, f40, f41, f42, f43, f44, f45, f46, f47, f48, f49, f50, f51,
    f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63, fh, fq, p0, p1);
    inout tp, tn;
    input b0, b1, b2, b3, b4, b5, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9, f10;
    input f11, f12, f13, f14, f15, f16, f17, f18, f19, f20, f21, f22, f23, f24;
    input f25, f26, f27, f28, f29, f30, f31, f32, f33, f34, f35, f36, f37, f38;
    input f39, f40, f41, f42, f43, f44, f45, f46, f47, f48, f49, f50, f51, f52;
    input f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63, fh, fq, p0, p1;
    electrical tp, tn, b0, b1, b2, b3, b4, b5, f0, f1, f2, f3, f4, f5, f6, f7, f8, f9;
    electrical f10, f11, f12, f13, f14, f15, f16, f17, f18, f19, f20, f21, f22, f23;
    electrical f24, f25, f26, f27, f28, f29, f30, f31, f32, f33, f34, f35, f36, f37;
    electrical f38, f39, f40, f41, f42, f43, f44, f45, f46, f47, f48, f49, f50, f51;
    electrical f52, f53, f54, f55, f56, f57, f58, f59, f60, f61, f62, f63, fh, fq, p0, p1;

    // tank inductance and capacitances, fitted at the corner; the defaults give
    // 4.000 GHz at band 32, fine 32 with the prop units half on
    parameter real L    = 1.0e-9        from (0:inf);   // differential coil inductance [H]
    parameter real c0   = 1.289431e-12  from (0:inf);   // tank C with every bit off [F]
    parameter real cb0  = 8.94476e-15   from [0:inf);   // band bit 0 (LSB) [F]
    parameter real cb1  = 1.788952e-14  from [0:inf);   // band bit 1
    parameter real cb2  = 3.577904e-14  from [0:inf);   // band bit 2
    parameter real cb3  = 7.155809e-14  from [0:inf);   // band bit 3
    parameter real cb4  = 1.4311617e-13 from [0:inf);   // band bit 4
    parameter real cb5  = 2.8623234e-13 from [0:inf);   // band bit 5 (MSB)
    parameter real cf   = 2.3747e-16    from [0:inf);   // one fine unit [F]
    parameter real cfh  = 1.18735e-16   from [0:inf);   // half unit [F]
    parameter real cfq  = 5.93675e-17   from [0:inf);   // quarter unit [F]
    parameter real cp   = 2.3747e-16    from [0:inf);   // one prop step, p0 and p1 together [F]
    // output
    parameter real vcm  = 0.6           from (-inf:inf); // output common mode [V]
    parameter real amp  = 0.8           from [0:inf);   // differential peak of tp - tn [V]
    parameter real rout = 100           from (0:inf);   // output resistance of each side [ohm]
    parameter real phi0 = 0             from (-inf:inf); // phase at t = 0 [rad]
    // logic inputs
    parameter real vlog = 1.2           from (0:inf);   // logic high level (threshold vlog/2) [V]
    parameter real vsw  = 0.05          from (0:0.5);   // threshold width as a fraction of vlog

    real nband_c, nfine, nprop, vout;
    // operating-point outputs (ngspice: @n<name>[freq] etc.)
    (* desc = "tank capacitance", units = "F" *) real ctank;
    (* desc = "oscillation frequency", units = "Hz" *) real freq;
    (* desc = "accumulated phase", units = "rad" *) real phase;

    // smooth logic threshold, so the model stays continuous and a logic edge
    // moves the frequency along its own ramp
    analog function real lg;
        input v, vl, w;
        real v, vl, w;
        begin
            lg = 0.5 * (1.0 + tanh((v - 0.5 * vl) / (w * vl)));
        end
    endfunction

    // The capacitance picture of the transistor tank: 1/f^2 = (2 pi)^2 L C is linear
    // in every code bit, so a least-squares fit of measured 1/f^2 on the codes sets
    // c0, cb0..cb5, cf, cfh, cfq and cp directly with L fixed. The prop units each
    // remove cp/2.
    analog begin
        nband_c = cb0 * lg(V(b0), vlog, vsw) + cb1 * lg(V(b1), vlog, vsw)
                + cb2 * lg(V(b2), vlog, vsw) + cb3 * lg(V(b3), vlog, vsw)
                + cb4 * lg(V(b4), vlog, vsw) + cb5 * lg(V(b5), vlog, vsw);
        nfine = lg(V(f0), vlog, vsw) + lg(V(f1), vlog, vsw) +
              lg(V(f2), vlog, vsw) + lg(V(f3), vlog, vsw) +
              lg(V(f4), vlog, vsw) + lg(V(f5), vlog, vsw) +
              lg(V(f6), vlog, vsw) + lg(V(f7), vlog, vsw) +
              lg(V(f8), vlog, vsw) + lg(V(f9), vlog, vsw) +
              lg(V(f10), vlog, vsw) + lg(V(f11), vlog, vsw) +
              lg(V(f12), vlog, vsw) + lg(V(f13), vlog, vsw) +
              lg(V(f14), vlog, vsw) + lg(V(f15), vlog, vsw) +
              lg(V(f16), vlog, vsw) + lg(V(f17), vlog, vsw) +
              lg(V(f18), vlog, vsw) + lg(V(f19), vlog, vsw) +
              lg(V(f20), vlog, vsw) + lg(V(f21), vlog, vsw) +
              lg(V(f22), vlog, vsw) + lg(V(f23), vlog, vsw) +
              lg(V(f24), vlog, vsw) + lg(V(f25), vlog, vsw) +
              lg(V(f26), vlog, vsw) + lg(V(f27), vlog, vsw) +
              lg(V(f28), vlog, vsw) + lg(V(f29), vlog, vsw) +
              lg(V(f30), vlog, vsw) + lg(V(f31), vlog, vsw) +
              lg(V(f32), vlog, vsw) + lg(V(f33), vlog, vsw) +
              lg(V(f34), vlog, vsw) + lg(V(f35), vlog, vsw) +
              lg(V(f36), vlog, vsw) + lg(V(f37), vlog, vsw) +
              lg(V(f38), vlog, vsw) + lg(V(f39), vlog, vsw) +
              lg(V(f40), vlog, vsw) + lg(V(f41), vlog, vsw) +
              lg(V(f42), vlog, vsw) + lg(V(f43), vlog, vsw) +
              lg(V(f44), vlog, vsw) + lg(V(f45), vlog, vsw) +
              lg(V(f46), vlog, vsw) + lg(V(f47), vlog, vsw) +
              lg(V(f48), vlog, vsw) + lg(V(f49), vlog, vsw) +
              lg(V(f50), vlog, vsw) + lg(V(f51), vlog, vsw) +
              lg(V(f52), vlog, vsw) + lg(V(f53), vlog, vsw) +
              lg(V(f54), vlog, vsw) + lg(V(f55), vlog, vsw) +
              lg(V(f56), vlog, vsw) + lg(V(f57), vlog, vsw) +
              lg(V(f58), vlog, vsw) + lg(V(f59), vlog, vsw) +
              lg(V(f60), vlog, vsw) + lg(V(f61), vlog, vsw) +
              lg(V(f62), vlog, vsw) + lg(V(f63), vlog, vsw);
        nprop = 0.5 * (lg(V(p0), vlog, vsw) + lg(V(p1), vlog, vsw));
        ctank = c0 + nband_c + nfine * cf + lg(V(fh), vlog, vsw) * cfh
              + lg(V(fq), vlog, vsw) * cfq - nprop * cp;
        freq  = 1.0 / (`M_TWO_PI * sqrt(L * ctank));
        // Plain idt, no idtmod and no events: the integral of a piecewise-constant
        // frequency is exact under trap, and at ~4e4 rad after 1.6 us the phase's
        // relative precision leaves errors near 1e-11 rad.
        phase = idt(`M_TWO_PI * freq, phi0);
        vout  = 0.5 * amp * sin(phase);
        // tp and tn at vcm +- vout, each through rout
        I(tp) <+ (V(tp) - vcm - vout) / rout;
        I(tn) <+ (V(tn) - vcm + vout) / rout;
    end
endmodule
