// Model around the whole logic (roatix_ctrl) on the transistor loop bench's start
//
// The register writes (+nwrites, +w<i>_addr, +w<i>_data) go in at one a
// reference edge, as the loop deck applies them, and the sequencer goes from
// its preset band and code through REALIGN into ACQ at loop edge 0, where fb
// is placed e0_ps later. From there the sequencer's own calm rule shifts the gear and
// loads the mean. Two knobs give the wrong models of the loop bench's
// comparison: +kp_scale scales the proportional step of the gear in use and
// +latency delays each decision into the logic by whole reference cycles
// (the design: 1.0 and 1).
`timescale 1ps/1fs

module rnm_loop_top;

    localparam real T_SOURCE0 = 1000.0;
    localparam int  RESET_EDGES = 4;
    localparam real RELEASE_AFTER = 2000.0;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] REALIGN = 4'd4;
    localparam logic [3:0] REG_GAIN = 4'd1;
    localparam int  MAX_WRITES = 16;
    localparam int  MAX_LATENCY = 2;

    real   e0_ps, kp_scale;
    int    cycles, latency, nwrites;
    int    kp_acq, kp_trk;
    rnm_pkg::reg_write_t writes [MAX_WRITES];

    rnm_pkg::knobs_t knobs = rnm_pkg::KNOBS;
    logic start = 1'b0;

    logic        clk_ref, fb, cnt, early, early_ctrl;
    logic        rst_n = 1'b0;
    logic [5:0]  band;
    logic [63:0] fine, fine_ctrl;
    logic [1:0]  fine_frac;
    logic        div_rst_n, gear, en_bias, en_dco, en_div, lock, fail;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    int          p_units;
    logic [2:0]  kp_now;

    /* verilator lint_off UNUSEDSIGNAL */
    logic [6:0]  dcc_trim;
    logic        dcc_chop, prop;
    logic [15:0] rdata;
    /* verilator lint_on UNUSEDSIGNAL */

    // the band may move in the search and while the divider is held
    logic band_change_ok;
    assign band_change_ok = (u_ctrl.state <= SEARCH) || !div_rst_n;

    roatix_ctrl u_ctrl (
        .*,
        .early   (early_ctrl),
        .fine    (fine_ctrl),
        .dcc_dec (1'b0),
        .re      (1'b0)
    );

    // The divider is held until the bench starts it, because the logic's own
    // release comes two edges before loop edge 0 and its fb edges would
    // reach the detector before the start.
    logic div_run_n;
    assign div_run_n = div_rst_n && knobs.div_start_free;

    rnm_analog u_analog (.*, .div_rst_n (div_run_n));

    // decisions into the logic, latency - 1 cycles late: the retiming flop's
    // output taken again at each falling edge
    logic [MAX_LATENCY-1:0] early_late;
    always @(negedge clk_ref) early_late <= {early_late[MAX_LATENCY-2:0], early};
    assign early_ctrl = (latency <= 1) ? early : early_late[latency - 2];

    // A scaled proportional term is added here, with the sign of the decision
    // the logic took at that edge, while the logic runs with kp 0 and its code
    // is the integral alone. The gain in use follows the gear a cycle late, as
    // in roatix_ctrl, and a filter load takes no step.
    always @(posedge clk_ref) begin
        p_units <= (!rst_n || u_ctrl.filter_load) ? 0 : (early_ctrl ? 1 : -1)
                   * $rtoi(kp_scale * real'(kp_now) + 0.5);
        kp_now  <= !rst_n ? 3'd0 : gear ? 3'(kp_trk) : 3'(kp_acq);
    end

    always_comb begin
        int total;
        total = int'(u_ctrl.code) + p_units;
        if (total < 0) total = 0;
        if (total > 64) total = 64;
        if (kp_scale == 1.0)
            fine = fine_ctrl;
        else
            for (int i = 0; i < 64; i++) fine[i] = (i < total);
    end

    // writes, one a reference edge; with kp_scale the logic's kp fields are 0
    initial begin
        knobs = rnm_pkg::knob_args();
        e0_ps    = rnm_pkg::real_arg("e0_ps", 0.0);
        cycles   = rnm_pkg::int_arg("cycles", 200);
        kp_scale = rnm_pkg::real_arg("kp_scale", 1.0);
        latency  = rnm_pkg::int_arg("latency", 1);
        nwrites  = rnm_pkg::int_arg("nwrites", 0);
        if (latency < 1 || latency > MAX_LATENCY)
            $fatal(1, "rnm: latency of %0d cycles outside 1..%0d", latency, MAX_LATENCY);
        if (nwrites < 1 || nwrites > MAX_WRITES)
            $fatal(1, "rnm: %0d register writes, 1..%0d allowed", nwrites, MAX_WRITES);
        kp_acq = 0;
        kp_trk = 0;
        for (int i = 0; i < nwrites; i++) begin
            int a, d;
            a = rnm_pkg::int_arg($sformatf("w%0d_addr", i), -1);
            d = rnm_pkg::int_arg($sformatf("w%0d_data", i), -1);
            if (a < 0 || a > 15 || d < 0 || d > 16'hFFFF)
                $fatal(1, "rnm: register write %0d missing or out of range", i);
            writes[i] = '{4'(a), 16'(d)};
            if (4'(a) == REG_GAIN) begin
                kp_acq = d & 7;
                kp_trk = (d >> 3) & 7;
                if (kp_scale != 1.0) writes[i].data[5:0] = '0;
            end
        end
        if (kp_scale < 0.0 || kp_scale * kp_acq != $floor(kp_scale * kp_acq)
                || kp_scale * kp_trk != $floor(kp_scale * kp_trk))
            $fatal(1, "rnm: kp_scale %g does not give whole LSB", kp_scale);
        rnm_pkg::open_run(knobs.f_ref_hz);

        #(T_SOURCE0);
        start = 1'b1;
        repeat (RESET_EDGES) @(posedge clk_ref);
        #(RELEASE_AFTER);
        rst_n = 1'b1;
        rnm_pkg::mark("rst_release");

        repeat (3) @(negedge clk_ref);
        for (int i = 0; i < nwrites; i++) begin
            addr = writes[i].addr;
            wdata = writes[i].data;
            we = 1'b1;
            @(negedge clk_ref);
        end
        we = 1'b0;
    end

    // Loop edge 0 is the edge at which the sequencer enters ACQ, so its first
    // step takes edge 0's decision, and with a longer latency it is taken
    // latency - 1 edges before that. The divider starts once edge -1's
    // decision and the preset code act, so fb rises e0_ps after edge 0.
    initial begin
        real period, loop0, settle;
        period = 1.0e12 / knobs.f_ref_hz;
        wait (rst_n === 1'b1);
        forever begin
            @(posedge clk_ref);
            #1;
            if (u_ctrl.state == REALIGN) break;
        end
        loop0 = $realtime - 1.0 + (3 - latency) * period;
        settle = rnm_pkg::bbpd_latch_ps;
        if (rnm_pkg::logic_rise_ps > settle) settle = rnm_pkg::logic_rise_ps;
        if (rnm_pkg::logic_fall_ps > settle) settle = rnm_pkg::logic_fall_ps;
        knobs.div_start_fb_ps = loop0 + e0_ps;
        #(loop0 - period + settle + 100.0 - $realtime);
        knobs.div_start_free = 1'b1;

        #(loop0 - $realtime);
        rnm_pkg::mark("loop0");
        #((cycles + 0.5) * period);
        rnm_pkg::end_run();
    end

    always @(lock or fail or gear or u_ctrl.state)
        if (rnm_pkg::log_fd != 0)
            $fdisplay(rnm_pkg::log_fd, "L %0.3f %0d %0d %0d %0d", $realtime, lock, fail, gear, u_ctrl.state);

endmodule
