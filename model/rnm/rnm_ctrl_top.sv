// Model around the whole logic (roatix_ctrl): a cold start or a preset start
//
// +mode=0 starts cold with only BAND_STEP written; +mode=1 writes the preset
// start (CTRL, PRESET, BAND_STEP, WAIT = 0 last) and the sequencer goes
// straight to acquisition from that band and code. The run ends after_lock
// cycles after the lock flag, a few cycles after FAIL, or at max_cycles.
`timescale 1ps/1fs

module rnm_ctrl_top;

    localparam real T_SOURCE0 = 1000.0;
    localparam int  RESET_EDGES = 4;       // reference edges in reset
    localparam real RELEASE_AFTER = 2000.0;

    localparam logic [3:0] CTRL = 4'd0, GAIN = 4'd1, PRESET = 4'd2, BAND_STEP = 4'd3, WAIT = 4'd6;
    localparam logic [3:0] SEARCH = 4'd3;

    string params_path, log_path;
    real   f_ref_hz;
    int    mode, band_preset, code_preset, gain, max_cycles, after_lock;
    /* verilator lint_off UNUSEDSIGNAL */
    int    band_step;
    /* verilator lint_on UNUSEDSIGNAL */

    // knobs
    real  ref_delay_ps = 0.0;
    real  drift_hz_per_us = 0.0;
    real  gap_hz = 0.0;
    real  fb_shift_ps = 0.0;
    int   gap_band = -1;
    int   det_mode = 0;
    int   seed = 1;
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

    roatix_ctrl u_ctrl (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .fb        (fb),
        .cnt       (cnt),
        .early     (early),
        .dcc_dec   (1'b0),
        .band      (band),
        .fine      (fine),
        .fine_frac (fine_frac),
        .div_rst_n (div_rst_n),
        .gear      (gear),
        .dcc_trim  (dcc_trim),
        .dcc_chop  (dcc_chop),
        .en_bias   (en_bias),
        .en_dco    (en_dco),
        .en_div    (en_div),
        .lock      (lock),
        .fail      (fail),
        .addr      (addr),
        .wdata     (wdata),
        .we        (we),
        .re        (1'b0),
        .rdata     (rdata)
    );

    // the band may move in the search and while the divider is held
    logic band_change_ok;
    assign band_change_ok = (u_ctrl.state <= SEARCH) || !div_rst_n;

    rnm_analog u_analog (
        .start           (start),
        .en_bias         (en_bias),
        .en_dco          (en_dco),
        .en_div          (en_div),
        .band            (band),
        .fine            (fine),
        .fine_frac       (fine_frac),
        .div_rst_n       (div_rst_n),
        .band_change_ok  (band_change_ok),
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
        .det_pattern     (16'd0),
        .det_pattern_len (1),
        .seed            (seed),
        .div_start_free  (1'b0),
        .div_start_fb_ps (0.0)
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

    task automatic write_reg(logic [3:0] a, logic [15:0] d);
        @(negedge clk_ref);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge clk_ref);
        we = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "rnm: +params=FILE missing");
        if (!$value$plusargs("log=%s", log_path)) $fatal(1, "rnm: +log=FILE missing");
        if (rnm_pkg::load_params(params_path) != 0) $fatal(1, "rnm: bad parameter file %s", params_path);
        if (rnm_pkg::open_log(log_path) == 0) $fatal(1, "rnm: cannot write %s", log_path);

        f_ref_hz    = real_arg("fref", 125.0e6);
        mode        = int_arg("mode", 0);
        band_preset = int_arg("band", 32);
        code_preset = int_arg("code", 32);
        band_step   = int_arg("band_step", 581);
        gain        = int_arg("gain", -1);
        max_cycles  = int_arg("max_cycles", 7500);
        after_lock  = int_arg("after_lock", 300);
        seed        = int_arg("seed", 1);
        det_mode    = int_arg("det_mode", 0);
        drift_hz_per_us = real_arg("drift_hz_per_us", 0.0);
        fb_shift_ps = real_arg("fb_shift_ps", 0.0);
        gap_band    = int_arg("gap_band", -1);
        gap_hz      = real_arg("gap_hz", 0.0);

        $fdisplay(rnm_pkg::log_fd, "P f_ref_hz %0.6f", f_ref_hz);
        $fdisplay(rnm_pkg::log_fd, "P offset_ps %0.6f", rnm_pkg::bbpd_offset_ps);

        #(T_SOURCE0);
        start = 1'b1;
        repeat (RESET_EDGES) @(posedge clk_ref);
        #(RELEASE_AFTER);
        rst_n = 1'b1;
        rnm_pkg::mark("rst_release");

        // registers, once the logic's own reset has let go
        repeat (3) @(negedge clk_ref);
        if (mode == 1) begin
            write_reg(CTRL, 16'h0001);
            write_reg(PRESET, 16'((code_preset << 6) | band_preset));
        end
        write_reg(BAND_STEP, 16'(band_step));
        if (gain >= 0) write_reg(GAIN, 16'(gain));
        if (mode == 1) write_reg(WAIT, 16'h0000);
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
        #(0.5e12 / f_ref_hz);
        $fdisplay(rnm_pkg::log_fd, "E %0.3f failures %0d", $realtime, rnm_pkg::failures);
        $fclose(rnm_pkg::log_fd);
        $display("rnm: failures = %0d", rnm_pkg::failures);
        $finish;
    end

endmodule
