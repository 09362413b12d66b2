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
    real   e0_ps, step_ps;
    int    band_preset, code_preset, cycles, acq_cycles, step_cycle, hold;
    int    kp_acq, kp_trk, ki_acq, ki_trk;

    rnm_pkg::knobs_t knobs = rnm_pkg::KNOBS;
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
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .early       (early),
        .gear        (gear),
        .preset      (7'(code_preset)),
        .preset_frac (2'b00),
        .kp_acq      (3'(kp_acq)),
        .kp_trk      (3'(kp_trk)),
        .ki_acq      (4'(ki_acq)),
        .ki_trk      (4'(ki_trk)),
        .fine        (fine),
        .code        (code),
        .frac        (frac),
        /* verilator lint_off PINCONNECTEMPTY */
        .level       (),
        /* verilator lint_on PINCONNECTEMPTY */
        .sat         (sat)
    );

    rnm_analog u_analog (
        .*,
        .en_bias        (1'b1),
        .en_dco         (1'b1),
        .en_div         (1'b1),
        .fine_frac      (frac),
        .div_rst_n      (1'b1),
        .band_change_ok (1'b0)
    );

    function automatic real period_ps();
        return 1.0e12 / knobs.f_ref_hz;
    endfunction

    // loop edge k of clk_ref, edges -2 and -1 first
    function automatic real loop_edge_ps(int k);
        return T_SOURCE0 + rnm_pkg::refbuf_delay_ps + (k + 2) * period_ps();
    endfunction

    initial begin
        real settle_ps;

        knobs = rnm_pkg::knob_args();
        e0_ps       = rnm_pkg::real_arg("e0_ps", 0.0);
        step_ps     = rnm_pkg::real_arg("step_ps", 0.0);
        band_preset = rnm_pkg::int_arg("band", 0);
        code_preset = rnm_pkg::int_arg("code", 32);
        cycles      = rnm_pkg::int_arg("cycles", 200);
        acq_cycles  = rnm_pkg::int_arg("acq", 60);
        step_cycle  = rnm_pkg::int_arg("step_cycle", -1);
        hold        = rnm_pkg::int_arg("hold", 0);
        kp_acq      = rnm_pkg::int_arg("kp_acq", 4);
        kp_trk      = rnm_pkg::int_arg("kp_trk", 0);
        ki_acq      = rnm_pkg::int_arg("ki_acq", 1);
        ki_trk      = rnm_pkg::int_arg("ki_trk", 5);
        rnm_pkg::open_run(knobs.f_ref_hz);
        band = 6'(band_preset);
        gear = (acq_cycles <= 0);

        // gear shift and reference step at their loop edges
        fork
            if (acq_cycles > 0) begin
                #(loop_edge_ps(acq_cycles) + AFTER_EDGE - $realtime);
                gear = 1'b1;
                rnm_pkg::mark("gear");
            end
            if (step_cycle >= 0) begin
                #(loop_edge_ps(step_cycle) - rnm_pkg::refbuf_delay_ps - 0.75 * period_ps() - $realtime);
                knobs.ref_delay_ps = step_ps;
                rnm_pkg::mark("ref_step");
            end
        join_none

        #(T_SOURCE0);
        start = 1'b1;

        // divider: once the preset code and edge -1's decision act
        settle_ps = rnm_pkg::bbpd_latch_ps;
        if (rnm_pkg::logic_rise_ps > settle_ps) settle_ps = rnm_pkg::logic_rise_ps;
        if (rnm_pkg::logic_fall_ps > settle_ps) settle_ps = rnm_pkg::logic_fall_ps;
        knobs.div_start_fb_ps = loop_edge_ps(0) + e0_ps;
        #(loop_edge_ps(-1) + settle_ps + 100.0 - $realtime);
        knobs.div_start_free = 1'b1;

        #(loop_edge_ps(0) - $realtime);
        rnm_pkg::mark("loop0");
        #(loop_edge_ps(0) + AFTER_EDGE - $realtime);
        if (hold == 0) rst_n = 1'b1;

        #(loop_edge_ps(cycles) + 0.5 * period_ps() - $realtime);
        rnm_pkg::end_run();
    end

endmodule
