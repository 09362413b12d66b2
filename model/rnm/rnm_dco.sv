// DCO: frequency from band, fine code and prop; exact piecewise-linear phase
//
// The tank follows 1/f^2 = 4 pi^2 L C, so 1/f^2 is linear in the switched
// capacitance. Each band's 1/f^2 runs straight from fine 0 to fine 64, the
// half and quarter units weigh their share of that band's LSB, and the prop
// units remove a fixed 1/f^2 weight (measured at band 0, fine 0). Every change
// of the inputs starts a new straight phase segment, which is logged.
`timescale 1ps/1fs

module rnm_dco (
    input  logic        en,
    input  logic [5:0]  band,
    input  logic [63:0] fine,
    input  logic [1:0]  fine_frac,
    input  logic        prop,
    input  logic        clk,
    input  logic        band_change_ok,
    input  real         drift_hz_per_us,
    input  int          gap_band,
    input  real         gap_hz,
    output real         t_seg,
    output real         phi_seg,
    output real         f_seg,
    output int          seg
);

    localparam real DRIFT_TICK_PS = 1000.0;

    initial begin
        t_seg = 0.0;
        phi_seg = 0.0;
        f_seg = 0.0;
        seg = 0;
    end

    // logic outputs at the tank: each bit after its own edge's clock-to-output
    logic [63:0] fine_r, fine_f, fine_eff;
    logic [1:0]  frac_r, frac_f, frac_eff;
    logic [5:0]  band_r, band_f, band_eff;

    always @(fine)      fine_r <= #(rnm_pkg::logic_rise_ps) fine;
    always @(fine)      fine_f <= #(rnm_pkg::logic_fall_ps) fine;
    always @(fine_frac) frac_r <= #(rnm_pkg::logic_rise_ps) fine_frac;
    always @(fine_frac) frac_f <= #(rnm_pkg::logic_fall_ps) fine_frac;
    always @(band)      band_r <= #(rnm_pkg::logic_rise_ps) band;
    always @(band)      band_f <= #(rnm_pkg::logic_fall_ps) band;

    // inputs set at time 0 may come before the blocks above wait on them
    initial begin
        #0.001;
        fine_r = fine;
        fine_f = fine;
        frac_r = fine_frac;
        frac_f = fine_frac;
        band_r = band;
        band_f = band;
    end

    // A rising bit is on once its rise-delayed copy is; a falling bit is off
    // once its fall-delayed copy is. With rise slower than fall that is the AND.
    always_comb begin
        if (rnm_pkg::logic_rise_ps >= rnm_pkg::logic_fall_ps) begin
            fine_eff = fine_r & fine_f;
            frac_eff = frac_r & frac_f;
            band_eff = band_r & band_f;
        end else begin
            fine_eff = fine_r | fine_f;
            frac_eff = frac_r | frac_f;
            band_eff = band_r | band_f;
        end
    end

    // frequency of the present inputs
    real drift_hz;

    function automatic real units();
        real u = 0.0;
        for (int i = 0; i < 64; i++)
            if (fine_eff[i] === 1'b1) u += 1.0;
        if (frac_eff[1] === 1'b1) u += rnm_pkg::dco_half_unit_lsb;
        if (frac_eff[0] === 1'b1) u += rnm_pkg::dco_quarter_unit_lsb;
        return u;
    endfunction

    function automatic real frequency();
        real x0, x64, wp, x, f;
        int b;
        if (en !== 1'b1) return 0.0;
        b = int'(band_eff);
        x0  = 1.0 / (rnm_pkg::dco_f00_hz[b] * rnm_pkg::dco_f00_hz[b]);
        x64 = 1.0 / (rnm_pkg::dco_f64_hz[b] * rnm_pkg::dco_f64_hz[b]);
        wp  = 1.0 / (rnm_pkg::dco_f00_hz[0] * rnm_pkg::dco_f00_hz[0])
            - 1.0 / ((rnm_pkg::dco_f00_hz[0] + rnm_pkg::dco_prop_step_hz)
                     * (rnm_pkg::dco_f00_hz[0] + rnm_pkg::dco_prop_step_hz));
        x = x0 + units() * (x64 - x0) / 64.0 - ((prop === 1'b1) ? wp : 0.0);
        f = 1.0 / $sqrt(x) + drift_hz;
        if (gap_band >= 0 && b > gap_band) f -= gap_hz;
        return f;
    endfunction

    task automatic breakpoint();
        real now = $realtime;
        phi_seg = phi_seg + f_seg * (now - t_seg) * 1.0e-12;
        t_seg = now;
        f_seg = frequency();
        if (rnm_pkg::log_fd != 0)
            $fdisplay(rnm_pkg::log_fd, "F %0.3f %0.6f %0d %0.4f %0d",
                      now, f_seg, band_eff, units(), prop === 1'b1);
        seg = seg + 1;
    endtask

    initial drift_hz = 0.0;

    real t_clk = -1.0;
    always @(posedge clk) t_clk = $realtime;

    always @(fine_eff or frac_eff or band_eff or prop or en) breakpoint();

    // drift as steps, each a breakpoint
    always begin
        wait (drift_hz_per_us != 0.0);
        #(DRIFT_TICK_PS);
        drift_hz += drift_hz_per_us * DRIFT_TICK_PS * 1.0e-6;
        breakpoint();
    end

    always @(gap_band or gap_hz) if ($realtime > 0.0) breakpoint();

    // handshakes
    always @(fine or fine_frac) begin
        if ($realtime > 0.0 && $realtime != t_clk)
            rnm_pkg::fail("dco", "fine code changed away from a clk_ref rising edge");
        if ((fine & (fine + 64'd1)) != 64'd0)
            rnm_pkg::fail("dco", $sformatf("fine code %h is not a thermometer code", fine));
    end

    always @(band) begin
        if ($realtime > 0.0) begin
            if ($realtime != t_clk)
                rnm_pkg::fail("dco", "band changed away from a clk_ref rising edge");
            if (band_change_ok !== 1'b1)
                rnm_pkg::fail("dco", $sformatf("band changed to %0d outside the search with the divider running", band));
        end
    end

endmodule
