// Divider: fb (f/32) and cnt (f/16) edges from the DCO's phase, div_delay_ps late
//
// The CML stages run freely, so the TSPC stage sees 1 GHz edges (i) at DCO
// phases that are multiples of 4. In reset fb is high and cnt low. The release
// is retimed by two flops on i. The count starts from the last i edge before
// the release (the origin, i edge 0), so fb falls and cnt rises at i edge 3,
// the third after the release, fb first rises at i edge 7 (24 DCO cycles after
// the first i edge after the release), and every 16 DCO cycles after that one
// of them moves. Each event is scheduled from the current phase segment and
// rescheduled whenever the DCO starts a new one.
`timescale 1ps/1fs

module rnm_div (
    input  real  t_seg,
    input  real  phi_seg,
    input  real  f_seg,
    input  int   seg,
    input  logic en,
    input  logic rst_n,
    input  logic clk,
    input  logic start_free,      // bench start: run at once, first fb rise at start_fb_ps
    input  real  start_fb_ps,
    output logic fb,
    output logic fbb,
    output logic cnt,
    output real  fb_rise_last,
    output real  fb_rise_prev,
    output real  fb_fall_last,
    output real  fb_fall_prev,
    output real  fb_rise_next,
    output real  fb_fall_next
);

    localparam real NEVER = 1.0e30;
    localparam real FB_MAX_HZ = 145.0e6;

    logic running;
    real  origin;          // DCO phase of i edge 0
    int   tick;            // next event: i edge tick (odd), phase origin + 4 tick
    int   gen;             // bumps on every reschedule; a stale timer does nothing
    bit   rise_pending;
    bit   fall_pending;
    real  t_fb_last;

    initial begin
        fb = 1'b1;
        cnt = 1'b0;
        running = 1'b0;
        origin = 0.0;
        tick = 0;
        gen = 0;
        rise_pending = 0;
        fall_pending = 0;
        fb_rise_next = NEVER;
        fb_fall_next = NEVER;
        fb_rise_last = -NEVER;
        fb_rise_prev = -NEVER;
        fb_fall_last = -NEVER;
        fb_fall_prev = -NEVER;
        t_fb_last = -NEVER;
    end

    assign fbb = ~fb;

    function automatic real phase_now();
        return phi_seg + f_seg * ($realtime - t_seg) * 1.0e-12;
    endfunction

    // time at which the tank reaches phase phi on the present segment
    function automatic real tank_time(real phi);
        if (f_seg <= 0.0) return NEVER;
        return t_seg + (phi - phi_seg) / f_seg * 1.0e12;
    endfunction

    // first i edge at or after m with edge % modulus == residue
    function automatic int next_tick_of(int m, int modulus, int residue);
        int k = m;
        while (k % modulus != residue) k++;
        return k;
    endfunction

    task automatic predict();
        if (!running || f_seg <= 0.0) begin
            if (!rise_pending) fb_rise_next = NEVER;
            if (!fall_pending) fb_fall_next = NEVER;
            return;
        end
        if (!rise_pending)
            fb_rise_next = tank_time(origin + 4.0 * next_tick_of(tick, 8, 7)) + rnm_pkg::div_delay_ps;
        if (!fall_pending)
            fb_fall_next = tank_time(origin + 4.0 * next_tick_of(tick, 8, 3)) + rnm_pkg::div_delay_ps;
    endtask

    task automatic emit(real t_tank, int m);
        bit cnt_value = (m % 4 == 3);
        bit fb_edge = (m % 4 == 3);
        bit fb_value = (m % 8 == 7);
        if (fb_edge) begin
            if (fb_value) begin
                rise_pending = 1;
                fb_rise_next = t_tank + rnm_pkg::div_delay_ps;
            end else begin
                fall_pending = 1;
                fb_fall_next = t_tank + rnm_pkg::div_delay_ps;
            end
        end
        fork
            begin
                automatic bit c = cnt_value;
                automatic bit e = fb_edge;
                automatic bit v = fb_value;
                #(rnm_pkg::div_delay_ps);
                if (running) begin
                    cnt = c;
                    if (e) begin
                        if (v) begin
                            fb_rise_prev = fb_rise_last;
                            fb_rise_last = $realtime;
                        end else begin
                            fb_fall_prev = fb_fall_last;
                            fb_fall_last = $realtime;
                        end
                        fb = v;
                        if (v) begin
                            rise_pending = 0;
                            if (rnm_pkg::log_fd != 0)
                                $fdisplay(rnm_pkg::log_fd, "B %0.3f", $realtime);
                            if (t_fb_last > -NEVER && $realtime - t_fb_last < 1.0e12 / FB_MAX_HZ)
                                rnm_pkg::fail("div", $sformatf("fb period %0.1f ps, above 145 MHz", $realtime - t_fb_last));
                            t_fb_last = $realtime;
                        end else begin
                            fall_pending = 0;
                        end
                        predict();
                    end
                end
            end
        join_none
    endtask

    task automatic arm();
        gen++;
        predict();
        if (running && f_seg > 0.0) begin
            fork
                begin
                    automatic int g = gen;
                    automatic int m = tick;
                    automatic real t_tank = tank_time(origin + 4.0 * m);
                    if (t_tank > $realtime) #(t_tank - $realtime);
                    if (g == gen) begin
                        tick = m + 2;
                        emit(t_tank, m);
                        arm();
                    end
                end
            join_none
        end
    endtask

    always @(seg) arm();

    real t_clk = -1.0;
    always @(posedge clk) t_clk = $realtime;

    // div_rst_n at the divider, after the logic's clock-to-output
    logic rst_n_d = 1'b0;
    always @(rst_n) rst_n_d <= #((rst_n === 1'b1) ? rnm_pkg::logic_rise_ps : rnm_pkg::logic_fall_ps) rst_n;

    always @(posedge rst_n)
        if (start_free !== 1'b1 && $realtime != t_clk)
            rnm_pkg::fail("div", "div_rst_n rose away from a clk_ref rising edge");

    // release from reset: the first 1 GHz edge after it is i edge 1
    always @(posedge rst_n_d) begin
        if (start_free !== 1'b1) begin
            if (en !== 1'b1 || f_seg <= 0.0)
                rnm_pkg::fail("div", "divider released while it or the DCO is off");
            origin = 4.0 * $ceil(phase_now() / 4.0) - 4.0;
            tick = 3;
            running = 1'b1;
            rise_pending = 0;
            fall_pending = 0;
            rnm_pkg::mark("div_release");
            arm();
        end
    end

    always @(negedge rst_n_d or negedge en) begin
        if (start_free !== 1'b1) begin
            running = 1'b0;
            rise_pending = 0;
            fall_pending = 0;
            gen++;
            fork
                begin
                    #(rnm_pkg::div_delay_ps);
                    if (!running) begin
                        if (fb !== 1'b1) begin
                            fb_rise_prev = fb_rise_last;
                            fb_rise_last = $realtime;
                        end
                        fb = 1'b1;
                        cnt = 1'b0;
                    end
                end
            join_none
            predict();
        end
    end

    // bench start: count so that the fb rise at start_fb_ps is the first one,
    // on the present segment (a later change of frequency moves it slightly)
    always @(posedge start_free) begin
        origin = phi_seg + f_seg * (start_fb_ps - rnm_pkg::div_delay_ps - t_seg) * 1.0e-12 - 28.0;
        tick = 1;
        while (tick < 7 && origin + 4.0 * tick <= phase_now()) tick += 2;
        if (tick >= 7 || f_seg <= 0.0)
            rnm_pkg::fail("div", "bench start: the first fb rise lies in the past");
        fb = (tick <= 3);
        cnt = (tick == 5);
        running = 1'b1;
        rnm_pkg::mark("div_start");
        arm();
    end

    always @(posedge en)
        if ($realtime > 0.0 && f_seg <= 0.0 && rst_n_d === 1'b1)
            rnm_pkg::fail("div", "divider enabled and running while the DCO is off");

endmodule
