// Model around the whole logic (roatix_ctrl): a cold start or a preset start
//
// +mode=0 starts cold with only BAND_STEP written; +mode=1 writes the preset
// start (BAND_STEP, CTRL, PRESET, WAIT = 0 last) and the sequencer goes
// straight to acquisition from that band and code. The run ends after_lock
// cycles after the lock flag, a few cycles after FAIL, or at max_cycles.
`timescale 1ps/1fs

module rnm_ctrl_top;

    localparam real T_SOURCE0 = 1000.0;
    localparam int  RESET_EDGES = 4;       // reference edges in reset
    localparam real RELEASE_AFTER = 2000.0;
    localparam logic [3:0] SEARCH = 4'd3;

    int    mode, band_preset, code_preset, band_step, gain, max_cycles, after_lock;

    rnm_pkg::knobs_t knobs = rnm_pkg::KNOBS;
    logic start = 1'b0;

    logic        clk_ref, fb, cnt, early;
    logic        rst_n = 1'b0;
    logic [5:0]  band;
    logic [63:0] fine;
    logic [1:0]  fine_frac;
    logic        div_rst_n, gear, en_bias, en_dco, en_div, lock, fail;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;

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
        .dcc_dec (1'b0),
        .re      (1'b0)
    );

    rnm_analog u_analog (.*);

    task automatic write_reg(logic [3:0] a, logic [15:0] d);
        @(negedge clk_ref);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    initial begin
        rnm_pkg::reg_writes_t writes;

        knobs = rnm_pkg::knob_args();
        mode        = rnm_pkg::int_arg("mode", 0);
        band_preset = rnm_pkg::int_arg("band", 32);
        code_preset = rnm_pkg::int_arg("code", 32);
        band_step   = rnm_pkg::int_arg("band_step", 581);
        gain        = rnm_pkg::int_arg("gain", -1);
        max_cycles  = rnm_pkg::int_arg("max_cycles", 7500);
        after_lock  = rnm_pkg::int_arg("after_lock", 300);
        rnm_pkg::open_run(knobs.f_ref_hz);

        #(T_SOURCE0);
        start = 1'b1;
        repeat (RESET_EDGES) @(posedge clk_ref);
        #(RELEASE_AFTER);
        rst_n = 1'b1;
        rnm_pkg::mark("rst_release");

        // registers, once the logic's own reset has let go
        repeat (3) @(negedge clk_ref);
        writes = rnm_pkg::start_writes(band_step, gain, mode == 1, band_preset, code_preset);
        foreach (writes[i]) write_reg(writes[i].addr, writes[i].data);
    end

    // flags and state to the log
    always @(lock or fail or gear or u_ctrl.state)
        if (rnm_pkg::log_fd != 0)
            $fdisplay(rnm_pkg::log_fd, "L %0.3f %0d %0d %0d %0d", $realtime, lock, fail, gear, u_ctrl.state);

    // end of the run
    initial begin
        int cycles;
        int left;
        cycles = 0;
        left = -1;
        wait (rst_n === 1'b1);
        forever begin
            @(posedge clk_ref);
            cycles++;
            if (left < 0 && lock === 1'b1) left = after_lock;
            if (left < 0 && fail === 1'b1) left = 4;
            if (left == 0 || cycles >= max_cycles) break;
            if (left > 0) left--;
        end
        #(0.5e12 / knobs.f_ref_hz);
        rnm_pkg::end_run();
    end

endmodule
