// The analog part of Roatix as the logic sees it: reference, DCO, divider, detector
`timescale 1ps/1fs

module rnm_analog (
    input  logic        start,
    input  logic        en_bias,
    input  logic        en_dco,
    input  logic        en_div,
    input  logic [5:0]  band,
    input  logic [63:0] fine,
    input  logic [1:0]  fine_frac,
    input  logic        div_rst_n,
    input  logic        band_change_ok,
    output logic        clk_ref,
    output logic        fb,
    output logic        cnt,
    output logic        early,
    output logic        prop,
    input  rnm_pkg::knobs_t knobs
);

    logic refin;
    /* verilator lint_off UNUSEDSIGNAL */
    logic fbb;                  // the StrongARM's other input, modelled through fb
    /* verilator lint_on UNUSEDSIGNAL */
    real  t_seg, phi_seg, f_seg;
    int   seg;
    real  fb_rise_last, fb_rise_prev, fb_fall_last, fb_fall_prev, fb_rise_next, fb_fall_next;

    rnm_refsrc u_refsrc (
        .start    (start),
        .f_ref_hz (knobs.f_ref_hz),
        .delay_ps (knobs.ref_delay_ps),
        .refin    (refin)
    );

    rnm_refbuf u_refbuf (
        .refin   (refin),
        .clk_ref (clk_ref)
    );

    rnm_dco u_dco (
        .en              (en_bias & en_dco),
        .band            (band),
        .fine            (fine),
        .fine_frac       (fine_frac),
        .prop            (prop),
        .clk             (clk_ref),
        .band_change_ok  (band_change_ok),
        .drift_hz_per_us (knobs.drift_hz_per_us),
        .gap_band        (knobs.gap_band),
        .gap_hz          (knobs.gap_hz),
        .t_seg           (t_seg),
        .phi_seg         (phi_seg),
        .f_seg           (f_seg),
        .seg             (seg)
    );

    rnm_div u_div (
        .t_seg        (t_seg),
        .phi_seg      (phi_seg),
        .f_seg        (f_seg),
        .seg          (seg),
        .en           (en_div),
        .rst_n        (div_rst_n),
        .clk          (clk_ref),
        .start_free   (knobs.div_start_free),
        .start_fb_ps  (knobs.div_start_fb_ps),
        .fb           (fb),
        .fbb          (fbb),
        .cnt          (cnt),
        .fb_rise_last (fb_rise_last),
        .fb_rise_prev (fb_rise_prev),
        .fb_fall_last (fb_fall_last),
        .fb_fall_prev (fb_fall_prev),
        .fb_rise_next (fb_rise_next),
        .fb_fall_next (fb_fall_next)
    );

    rnm_bbpd u_bbpd (
        .clk          (clk_ref),
        .fb_rise_last (fb_rise_last),
        .fb_rise_prev (fb_rise_prev),
        .fb_fall_last (fb_fall_last),
        .fb_fall_prev (fb_fall_prev),
        .fb_rise_next (fb_rise_next),
        .fb_fall_next (fb_fall_next),
        .fb_shift_ps  (knobs.fb_shift_ps),
        .mode         (knobs.det_mode),
        .pattern      (knobs.det_pattern),
        .pattern_len  (knobs.det_pattern_len),
        .run_len      (knobs.det_run_len),
        .run_period   (knobs.det_run_period),
        .seed         (knobs.seed),
        .prop         (prop),
        .early        (early)
    );

    always @(posedge en_dco)
        if (en_bias !== 1'b1)
            rnm_pkg::fail("dco", "en_dco rose while en_bias is low");

endmodule
