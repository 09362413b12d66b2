// dcc_trim for ngspice's d_cosim (Icarus), for the joint duty run; not synthesised.
// enable and go are held high, as roatix_ctrl's free mode. The shim maps node
// vectors onto ports in declaration order, MSB first, at most 32 bits a port,
// so the bit order below is the deck's node order.

`timescale 1ps/1ps

module dcc_cosim (
    input  logic [2:0]  din,
    output logic [31:0] dout
);

    logic       clk, rst_n, dec;
    logic [6:0] trim;
    logic       chop, busy, done, miss;
    logic [7:0] flip0, flip1;
    logic [3:0] margin;
    logic       miss_held;
    logic [4:0] trials;

    assign clk   = din[2];
    assign rst_n = din[1];
    assign dec   = din[0];

    int m;
    initial begin
        margin = 4'd0;
        if ($value$plusargs("margin=%d", m)) margin = 4'(m);
    end

    dcc_trim u_dcc (
        .clk (clk), .rst_n (rst_n), .enable (1'b1), .go (1'b1), .manual (1'b0),
        .manual_trim (7'd0), .settle (margin), .dec (dec), .trim (trim), .chop (chop),
        .busy (busy), .done (done), .miss (miss), .flip0 (flip0), .flip1 (flip1)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            miss_held <= 1'b0;
            trials    <= '0;
        end else begin
            if (miss) miss_held <= 1'b1;
            if (u_dcc.read && trials != 5'd31) trials <= trials + 5'd1;
        end
    end

    assign dout = {trim[6], trim[5], trim[4], trim[3], trim[2], trim[1], trim[0], chop, done,
                   busy, miss_held, flip0, flip1, trials};

endmodule
