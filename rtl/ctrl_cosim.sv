// Wrapper of roatix_ctrl for ngspice's d_cosim under Icarus (simulation="ivlng");
// not synthesised. The shim maps the node vectors onto the ports in declaration
// order, most significant bit first, at most 32 bits a port, so the bit order
// below is the deck's node order. The plusarg +vcd (or +vcd:FILE) dumps every
// cell pin of the gate-level build for OpenSTA.

`timescale 1ps/1ps

module ctrl_cosim (
    input  logic [27:0] din,
    output logic [31:0] fine_hi,
    output logic [31:0] fine_lo,
    output logic [22:0] ctl,
    output logic [15:0] rdata_o
);

    logic [63:0] fine;
    logic [5:0]  band;
    logic [1:0]  fine_frac;
    logic [6:0]  dcc_trim;
    logic        div_rst_n, gear, dcc_chop, en_bias, en_dco, en_div, lock, fail;

    roatix_ctrl u_ctrl (
        .clk_ref   (din[27]),
        .rst_n     (din[26]),
        .fb        (din[25]),
        .cnt       (din[24]),
        .early     (din[23]),
        .dcc_dec   (din[22]),
        .we        (din[21]),
        .re        (din[20]),
        .addr      (din[19:16]),
        .wdata     (din[15:0]),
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
        .rdata     (rdata_o)
    );

    assign fine_hi = fine[63:32];
    assign fine_lo = fine[31:0];
    assign ctl     = {band, fine_frac, div_rst_n, gear, dcc_trim, dcc_chop, en_bias, en_dco,
                      en_div, lock, fail};

    // depth 2 reaches the ports of every cell instance of the netlist, the pins
    // that OpenSTA's read_vcd annotates
    string vcd_file;
    initial begin
        if ($value$plusargs("vcd:%s", vcd_file) || $test$plusargs("vcd")) begin
            if (vcd_file == "")
                vcd_file = "ctrl_act.vcd";
            $dumpfile(vcd_file);
            $dumpvars(2, u_ctrl);
        end
    end

endmodule
