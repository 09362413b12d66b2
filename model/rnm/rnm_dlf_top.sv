// Model around the loop filter alone, as the transistor loop bench drives it
//
// The bench's start: band and code preset, the filter held until just after
// the first loop edge (edge 0) and in acquisition until edge acq, fb placed
// e0_ps after edge 0. Reference edges -2 and -1 come first, so the preset code
// and the latch are in place before the divider starts. +hold=1 keeps the
// filter in reset (no loop), for forced detector patterns. Two knobs give the
// wrong models of the loop bench's comparison: +kp_scale scales the filter's
// proportional term and +latency delays each decision into the filter by whole
// reference cycles (the design: 1.0 and 1).
`timescale 1ps/1fs

module rnm_dlf_top;

    /* verilator lint_off UNUSEDSIGNAL */
    localparam real T_SOURCE0 = 1000.0;   // first reference source edge (edge -2)
    localparam real AFTER_EDGE = 1000.0;  // filter reset and gear change after their edge

    // bench settings
    real   e0_ps, step_ps;
    int    band_preset, code_preset, cycles, acq_cycles, step_cycle, hold;
    int    kp_acq, kp_trk, ki_acq, ki_trk;
    real   kp_scale;
    int    latency;

    rnm_pkg::knobs_t knobs = rnm_pkg::KNOBS;
    logic start = 1'b0;

    logic        clk_ref, fb, cnt, early, prop;
    logic        rst_n = 1'b0;
    logic        gear = 1'b0;
    logic [5:0]  band;
    logic [63:0] fine, fine_dlf;
    logic [6:0]  code;
    logic        early_dlf;
    int          p_units;
    logic [1:0]  frac;
    logic        sat;
    /* verilator lint_on UNUSEDSIGNAL */

    dlf u_dlf (
        .clk         (clk_ref),
        .rst_n       (rst_n),
        .early       (early_dlf),
        .gear        (gear),
        .preset      (7'(code_preset)),
        .preset_frac (2'b00),
        .kp_acq      (kp_scale == 1.0 ? 3'(kp_acq) : 3'd0),
        .kp_trk      (kp_scale == 1.0 ? 3'(kp_trk) : 3'd0),
        .ki_acq      (4'(ki_acq)),
        .ki_trk      (4'(ki_trk)),
        .fine        (fine_dlf),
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

    // decisions into the filter, latency - 1 cycles late: the retiming flop's
    // output taken again at each falling edge
    localparam int MAX_LATENCY = 8;
    logic [MAX_LATENCY-2:0] early_late;
    always @(negedge clk_ref) early_late <= {early_late[MAX_LATENCY-3:0], early};
    assign early_dlf = (latency <= 1) ? early : early_late[latency - 2];

    // A scaled proportional term is added here, with the sign of the decision
    // the filter took at that edge, and the filter runs without its own. The
    // filter's code is then its integral rounded to an LSB.
    always @(posedge clk_ref)
        p_units <= !rst_n ? 0 : (early_dlf ? 1 : -1)
                   * $rtoi(kp_scale * real'(gear ? kp_trk : kp_acq) + 0.5);

    always_comb begin
        int total;
        total = int'(code) + p_units;
        if (total < 0) total = 0;
        if (total > 64) total = 64;
        if (kp_scale == 1.0)
            fine = fine_dlf;
        else
            for (int i = 0; i < 64; i++) fine[i] = (i < total);
    end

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
        kp_scale    = rnm_pkg::real_arg("kp_scale", 1.0);
        latency     = rnm_pkg::int_arg("latency", 1);
        if (latency < 1 || latency > MAX_LATENCY)
            $fatal(1, "rnm: latency of %0d cycles outside 1..%0d", latency, MAX_LATENCY);
        if (kp_scale < 0.0 || kp_scale * kp_acq != $floor(kp_scale * kp_acq)
                || kp_scale * kp_trk != $floor(kp_scale * kp_trk))
            $fatal(1, "rnm: kp_scale %g does not give whole LSB", kp_scale);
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
        // with a longer latency the filter leaves reset later, so that its
        // first step still takes edge 0's decision
        #(loop_edge_ps(latency - 1) + AFTER_EDGE - $realtime);
        if (hold == 0) rst_n = 1'b1;

        #(loop_edge_ps(cycles) + 0.5 * period_ps() - $realtime);
        rnm_pkg::end_run();
    end

endmodule
