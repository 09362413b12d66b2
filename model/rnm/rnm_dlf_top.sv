// Model around the loop filter alone, as the transistor loop bench drives it
//
// The bench's start: band and code preset, the filter held until just after
// the first loop edge (edge 0) and in acquisition until edge acq, fb placed
// e0_ps after edge 0. Reference edges -2 and -1 come first, so the preset code
// and the latch are in place before the divider starts. +hold=1 keeps the
// filter in reset (no loop), for forced detector patterns.
`timescale 1ps/1fs

module rnm_dlf_top;

    /* verilator lint_off UNUSEDSIGNAL */
    localparam real T_SOURCE0 = 1000.0;   // first reference source edge (edge -2)
    localparam real AFTER_EDGE = 1000.0;  // filter reset and gear change after their edge

    // bench settings
    string params_path, log_path;
    real   f_ref_hz, e0_ps, step_ps;
    int    band_preset, code_preset, cycles, acq_cycles, step_cycle, hold;
    int    kp_acq, kp_trk, ki_acq, ki_trk;
    int    seed, det_mode, det_pattern, det_len;

    // knobs
    real ref_delay_ps = 0.0;
    real drift_hz_per_us = 0.0;
    real gap_hz = 0.0;
    real fb_shift_ps = 0.0;
    real div_start_fb_ps = 0.0;
    int  gap_band = -1;
    logic div_start_free = 1'b0;
    logic start = 1'b0;

    logic        clk_ref, fb, cnt, early, prop;
    logic        rst_n = 1'b0;
    logic        gear = 1'b0;
    logic [5:0]  band;
    logic [63:0] fine;
    logic [6:0]  code;
    logic [1:0]  frac;
    logic        sat;
    /* verilator lint_on UNUSEDSIGNAL */

    dlf u_dlf (
        .clk     (clk_ref),
        .rst_n   (rst_n),
        .early   (early),
        .gear    (gear),
        .preset  (7'(code_preset)),
        .kp_acq  (3'(kp_acq)),
        .kp_trk  (3'(kp_trk)),
        .ki_acq  (4'(ki_acq)),
        .ki_trk  (4'(ki_trk)),
        .fine    (fine),
        .code    (code),
        .frac    (frac),
        /* verilator lint_off PINCONNECTEMPTY */
        .level   (),
        /* verilator lint_on PINCONNECTEMPTY */
        .sat     (sat)
    );

    rnm_analog u_analog (
        .start           (start),
        .en_bias         (1'b1),
        .en_dco          (1'b1),
        .en_div          (1'b1),
        .band            (band),
        .fine            (fine),
        .fine_frac       (frac),
        .div_rst_n       (1'b1),
        .band_change_ok  (1'b0),
        .clk_ref         (clk_ref),
        .fb              (fb),
        .cnt             (cnt),
        .early           (early),
        .prop            (prop),
        .f_ref_hz        (f_ref_hz),
        .ref_delay_ps    (ref_delay_ps),
        .drift_hz_per_us (drift_hz_per_us),
        .gap_band        (gap_band),
        .gap_hz          (gap_hz),
        .fb_shift_ps     (fb_shift_ps),
        .det_mode        (det_mode),
        .det_pattern     (16'(det_pattern)),
        .det_pattern_len (det_len),
        .seed            (seed),
        .div_start_free  (div_start_free),
        .div_start_fb_ps (div_start_fb_ps)
    );

    function automatic int int_arg(string name, int fallback);
        int v;
        if ($value$plusargs({name, "=%d"}, v)) return v;
        return fallback;
    endfunction

    function automatic real real_arg(string name, real fallback);
        real v;
        if ($value$plusargs({name, "=%f"}, v)) return v;
        return fallback;
    endfunction

    initial begin
        real period, t0, t_start;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "rnm: +params=FILE missing");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "rnm: +log=FILE missing");
        if (rnm_pkg::load_params(params_path) != 0) $fatal(1, "rnm: bad parameter file %s", params_path);
        if (rnm_pkg::open_log(log_path) == 0) $fatal(1, "rnm: cannot write %s", log_path);

        f_ref_hz    = real_arg("fref", 125.0e6);
        e0_ps       = real_arg("e0_ps", 0.0);
        step_ps     = real_arg("step_ps", 0.0);
        band_preset = int_arg("band", 0);
        code_preset = int_arg("code", 32);
        cycles      = int_arg("cycles", 200);
        acq_cycles  = int_arg("acq", 60);
        step_cycle  = int_arg("step_cycle", -1);
        hold        = int_arg("hold", 0);
        kp_acq      = int_arg("kp_acq", 4);
        kp_trk      = int_arg("kp_trk", 0);
        ki_acq      = int_arg("ki_acq", 1);
        ki_trk      = int_arg("ki_trk", 5);
        seed        = int_arg("seed", 1);
        det_mode    = int_arg("det_mode", 0);
        det_pattern = int_arg("det_pattern", 0);
        det_len     = int_arg("det_len", 1);
        drift_hz_per_us = real_arg("drift_hz_per_us", 0.0);
        fb_shift_ps = real_arg("fb_shift_ps", 0.0);
        band = 6'(band_preset);
        gear = (acq_cycles <= 0);

        $fdisplay(rnm_pkg::log_fd, "P f_ref_hz %0.6f", f_ref_hz);
        $fdisplay(rnm_pkg::log_fd, "P offset_ps %0.6f", rnm_pkg::bbpd_offset_ps);

        // edge k of clk_ref lies at t0 + (k + 2) period
        period = 1.0e12 / f_ref_hz;
        t0 = T_SOURCE0 + rnm_pkg::refbuf_delay_ps;
        #(T_SOURCE0);
        start = 1'b1;

        // divider: once the preset code and edge -1's decision act
        t_start = t0 + period + ((rnm_pkg::bbpd_latch_ps > rnm_pkg::logic_rise_ps)
                                 ? rnm_pkg::bbpd_latch_ps : rnm_pkg::logic_rise_ps) + 100.0;
        if (rnm_pkg::logic_fall_ps + t0 + period + 100.0 > t_start)
            t_start = rnm_pkg::logic_fall_ps + t0 + period + 100.0;
        div_start_fb_ps = t0 + 2.0 * period + e0_ps;
        #(t_start - $realtime);
        div_start_free = 1'b1;

        #(t0 + 2.0 * period - $realtime);
        rnm_pkg::mark("loop0");
        #(AFTER_EDGE);
        if (hold == 0) rst_n = 1'b1;
    end

    // gear shift, reference step, end
    initial begin
        real period, t0;
        #1;
        period = 1.0e12 / f_ref_hz;
        t0 = T_SOURCE0 + rnm_pkg::refbuf_delay_ps;
        if (acq_cycles > 0) begin
            #(t0 + (acq_cycles + 2) * period + AFTER_EDGE - $realtime);
            gear = 1'b1;
            rnm_pkg::mark("gear");
        end
    end

    initial begin
        real period, t0;
        #1;
        period = 1.0e12 / f_ref_hz;
        t0 = T_SOURCE0 + rnm_pkg::refbuf_delay_ps;
        if (step_cycle >= 0) begin
            #(t0 + (step_cycle + 2) * period - rnm_pkg::refbuf_delay_ps - 0.75 * period - $realtime);
            ref_delay_ps = step_ps;
            rnm_pkg::mark("ref_step");
        end
    end

    initial begin
        real period, t0;
        #1;
        period = 1.0e12 / f_ref_hz;
        t0 = T_SOURCE0 + rnm_pkg::refbuf_delay_ps;
        #(t0 + (cycles + 2) * period + 0.5 * period - $realtime);
        $fdisplay(rnm_pkg::log_fd, "E %0.3f failures %0d", $realtime, rnm_pkg::failures);
        $fclose(rnm_pkg::log_fd);
        $display("rnm: failures = %0d", rnm_pkg::failures);
        $finish;
    end

endmodule
