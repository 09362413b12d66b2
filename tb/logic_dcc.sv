// Duty-cycle corrector and chopped duty sensor, behavioural, for the logic testbench

`timescale 1ps/1fs

module logic_dcc #(
    parameter real STEP_PCT = 0.188,      // duty step of one trim LSB
    parameter real TAU1_NS  = 6.1,        // sensor low-pass poles near 26 and 55 MHz
    parameter real TAU2_NS  = 2.9
) (
    input  logic       clk_ref,
    input  logic [6:0] trim,              // {tsgn, t5..t0}, sign-magnitude
    input  logic       chop,
    output logic       dec
);

    real duty_in_pct = 50.0;              // set_input below
    real offset_pct  = 0.0;               // comparator offset, referred to duty

    real duty_out_pct;
    real filt1, filt2;
    real t_last;
    logic resolved;

    // output duty of the corrector
    function automatic real duty_of(input logic [6:0] code);
        real magnitude;
        magnitude = real'(code[5:0]) * STEP_PCT;
        return code[6] ? duty_in_pct - magnitude : duty_in_pct + magnitude;
    endfunction

    // Both low-pass legs are followed exactly for a piecewise-constant duty,
    // so the sensor settles as the cell does after each trim change. The duty
    // held since the last event is used up to now, then the new one applies.
    task automatic advance(input real now);
        real dt, e1, e2, k;
        dt = (now - t_last) / 1000.0;
        e1 = $exp(-dt / TAU1_NS);
        e2 = $exp(-dt / TAU2_NS);
        k  = (filt1 - duty_out_pct) * TAU1_NS / (TAU1_NS - TAU2_NS);
        filt2  = duty_out_pct + (filt2 - duty_out_pct - k) * e2 + k * e1;
        filt1  = duty_out_pct + (filt1 - duty_out_pct) * e1;
        t_last = now;
        duty_out_pct = duty_of(trim);
    endtask

    // input duty and offset, the sensor settled on them
    task automatic set_input(input real duty, input real offset);
        duty_in_pct  = duty;
        offset_pct   = offset;
        duty_out_pct = duty_of(trim);
        filt1        = duty_out_pct;
        filt2        = duty_out_pct;
        t_last       = $realtime;
    endtask

    initial begin
        filt1  = 50.0;
        filt2  = 50.0;
        t_last = 0.0;
        duty_out_pct = 50.0;
        resolved = 1'b0;
        dec    = 1'b0;
    end

    always @(trim) advance($realtime);

    // comparator on ref rising, chop swaps its inputs; retimed on ref falling
    always @(posedge clk_ref) begin
        advance($realtime);
        if (chop)
            resolved <= (50.0 - filt2 + offset_pct) > 0.0;
        else
            resolved <= (filt2 - 50.0 + offset_pct) > 0.0;
    end

    always @(negedge clk_ref) dec <= resolved;

endmodule
