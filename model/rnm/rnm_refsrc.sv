// Reference source: square wave at f_ref_hz from the rise of start
`timescale 1ps/1fs

module rnm_refsrc (
    input  logic start,
    input  real  f_ref_hz,
    input  real  delay_ps,      // extra delay of every later edge (a phase step)
    output logic refin
);

    real t_nominal;

    initial refin = 1'b0;

    // Each edge is placed from the nominal grid plus the delay knob's value at
    // that moment, so a change of the knob moves every later edge by the same step.
    always @(posedge start) begin
        t_nominal = $realtime;
        forever begin
            real period;
            real t_edge;
            period = 1.0e12 / f_ref_hz;
            t_edge = t_nominal + delay_ps;
            if (t_edge > $realtime) #(t_edge - $realtime);
            refin = 1'b1;
            #(period / 2.0);
            refin = 1'b0;
            t_nominal = t_nominal + period;
        end
    end

endmodule
