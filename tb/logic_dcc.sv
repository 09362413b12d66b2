// Duty-cycle corrector and chopped duty sensor, behavioural, for the logic testbench

`timescale 1ps/1fs

module logic_dcc #(
    parameter real STEP_PCT = 0.188,      // duty step of one trim LSB
    parameter real TAU1_NS  = 11.5,       // sensor low-pass poles, 14 and 66 MHz: the filter as
    parameter real TAU2_NS  = 2.4         // a limiter draft of dccsense drove it, tt (a joint run)
) (
    input  logic       clk_ref,
    input  logic [6:0] trim,              // {tsgn, t5..t0}, sign-magnitude
    input  logic       chop,
    output logic       dec
);

    real duty_in_pct = 50.0;              // set_input below
    real offset_pct  = 0.0;               // comparator offset, referred to duty

    real duty_out_pct;                    // the corrector's output duty
    real filt_in;                         // the filter's input: the limited copy, chopped
    real filt1, filt2;
    real t_last;
    logic resolved;

    // output duty of the corrector
    function automatic real duty_of(input logic [6:0] code);
        real magnitude;
        magnitude = real'(code[5:0]) * STEP_PCT;
        return code[6] ? duty_in_pct - magnitude : duty_in_pct + magnitude;
    endfunction

    // The chop swap sits ahead of the filter, as in the limiter draft of dccsense
    // (R17), so a chop change is a full-scale step for the filter: the harder case
    // for the search's waits than the committed sensor, which swaps after it. Both poles are
    // followed exactly for a piecewise-constant input, so the sensor settles as the
    // circuit does after each trim or chop change (R18). The input held since the
    // last event is used up to now, then the new one applies.
    task automatic advance(input real now);
        real dt, e1, e2, k;
        dt = (now - t_last) / 1000.0;
        e1 = $exp(-dt / TAU1_NS);
        e2 = $exp(-dt / TAU2_NS);
        k  = (filt1 - filt_in) * TAU1_NS / (TAU1_NS - TAU2_NS);
        filt2  = filt_in + (filt2 - filt_in - k) * e2 + k * e1;
        filt1  = filt_in + (filt1 - filt_in) * e1;
        t_last = now;
        duty_out_pct = duty_of(trim);
        filt_in = chop ? 100.0 - duty_out_pct : duty_out_pct;
    endtask

    // input duty and offset, the sensor settled on them
    task automatic set_input(input real duty, input real offset);
        duty_in_pct  = duty;
        offset_pct   = offset;
        duty_out_pct = duty_of(trim);
        filt_in      = chop ? 100.0 - duty_out_pct : duty_out_pct;
        filt1        = filt_in;
        filt2        = filt_in;
        t_last       = $realtime;
    endtask

    initial begin
        filt1  = 50.0;
        filt2  = 50.0;
        t_last = 0.0;
        duty_out_pct = 50.0;
        filt_in = 50.0;
        resolved = 1'b0;
        dec    = 1'b0;
    end

    always @(trim or chop) advance($realtime);

    // comparator on ref rising (its offset after the chop);
    // retimed on ref falling. dec = 1: chop 0, duty above 50 %; chop 1, below.
    always @(posedge clk_ref) begin
        advance($realtime);
        resolved <= (filt2 - 50.0 + offset_pct) > 0.0;
    end

    always @(negedge clk_ref) dec <= resolved;

endmodule
