// Reference buffer: a delay of both edges
`timescale 1ps/1fs

module rnm_refbuf (
    input  logic refin,
    output logic clk_ref
);

    initial clk_ref = 1'b0;

    always @(refin) clk_ref <= #(rnm_pkg::refbuf_delay_ps) refin;

endmodule
