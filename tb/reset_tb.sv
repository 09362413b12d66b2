// Reset test of roatix_ctrl (Icarus, -g2012): no register write, every output
// bit sampled at each falling reference edge from the second rising edge in
// reset to 400 cycles after release, by which the search has started on a
// running cnt and fb. Prints reset_samples, unknown_outputs (output bits found
// x or z at least once, 0 expected) and reset_value_errors (outputs away from
// their reset value while rst_n is low).

`timescale 1ps/1fs

module reset_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        fb = 1'b0, cnt = 1'b0, early = 1'b0, dcc_dec = 1'b0;
    logic [5:0]  band;
    logic [63:0] fine;
    logic [1:0]  fine_frac;
    logic        div_rst_n, gear, dcc_chop, en_bias, en_dco, en_div, lock, fail;
    logic [6:0]  dcc_trim;
    logic [3:0]  addr = 4'd0;
    logic [15:0] wdata = 16'd0;
    logic        we = 1'b0, re = 1'b0;
    logic [15:0] rdata;

    roatix_ctrl dut (.*);

    always #4000 clk_ref = ~clk_ref;

    // the DCO and divider: cnt and fb run once enabled and released, about 4 GHz
    always #2000.2 if (en_dco && en_div && div_rst_n) cnt = ~cnt; else cnt = 1'b0;
    always @(posedge cnt) fb = ~fb;
    always @(posedge clk_ref) early <= ~early;

    localparam int NBITS = 103;
    logic [NBITS-1:0] outs, ever_unknown = '0;
    assign outs = {band, fine, fine_frac, div_rst_n, gear, dcc_trim, dcc_chop, en_bias,
                   en_dco, en_div, lock, fail, rdata};

    int samples = 0, value_errors = 0;

    task automatic sample(input bit in_reset);
        samples++;
        for (int i = 0; i < NBITS; i++)
            if (outs[i] === 1'bx || outs[i] === 1'bz) ever_unknown[i] = 1'b1;
        if (in_reset) begin
            if ({en_bias, en_dco, en_div, div_rst_n, gear, lock, fail, dcc_chop} !== 8'd0)
                value_errors++;
            if (dcc_trim !== 7'd0 || rdata !== 16'd0 || band !== 6'd32 || fine_frac !== 2'd0)
                value_errors++;
            if (fine !== {32'd0, {32{1'b1}}})
                value_errors++;
        end
    endtask

    initial begin : main
        int n;
        // power-up: rst_n high, every flop unknown, then reset asserted
        rst_n = 1'b1;
        #1000 rst_n = 1'b0;

        @(posedge clk_ref);
        repeat (6) begin
            @(negedge clk_ref);
            sample(1'b1);
        end

        @(negedge clk_ref) rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk_ref);
            sample(1'b0);
        end

        n = 0;
        for (int i = 0; i < NBITS; i++) n += ever_unknown[i];
        if (n != 0)
            $display("unknown output bits (band fine fine_frac div_rst_n gear dcc_trim dcc_chop en_bias en_dco en_div lock fail rdata): %b",
                     ever_unknown);
        $display("reset_samples = %0d", samples);
        $display("reset_value_errors = %0d", value_errors);
        $display("unknown_outputs = %0d", n);
        $finish;
    end

endmodule
