// Detector: StrongARM sampling fb at the ref edge, SR latch to prop, falling-edge retime flop
//
// The StrongARM balances when fb rises bbpd_offset_ps after ref. fb high at the
// balance point means early (prop 0), low means late (prop 1). The latch moves
// prop bbpd_latch_ps after the ref edge, longer by tau ln(window/|d|) when fb's
// nearest edge lies |d| < window from the balance point; a decision not resolved
// by the ref falling edge takes a seeded random value there. early is the
// complement of the cycle's decision, retimed on the ref falling edge.
`timescale 1ps/1fs

module rnm_bbpd (
    input  logic        clk,
    input  real         fb_rise_last,   // fb's edges from the divider: the two
    input  real         fb_rise_prev,   // latest of each kind and the next
    input  real         fb_fall_last,   // ones on the present DCO segment
    input  real         fb_fall_prev,
    input  real         fb_rise_next,
    input  real         fb_fall_next,
    input  real         fb_shift_ps,
    input  int          mode,         // 0 normal, 1 alternating, 2 pattern, 3 inverted, 4 runs
    input  logic [15:0] pattern,
    input  int          pattern_len,
    input  int          run_len,
    input  int          run_period,
    input  int          seed,
    output logic        prop,
    output logic        early
);

    localparam real NEVER = 1.0e30;
    localparam real SAME_PS = 0.0005;  // half the time resolution

    real t_ref_prev;
    longint unsigned rng;
    bit  late;
    int  k;
    int  mode_was;
    int  k_runs;
    bit  runs_ok;

    initial begin
        prop = 1'b0;
        early = 1'b0;
        t_ref_prev = -NEVER;
        late = 0;
        k = 0;
        mode_was = 0;
        k_runs = 0;
        runs_ok = 0;
        rng = 64'd0;
    end

    function automatic real mag(real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic bit random_bit();
        if (rng == 64'd0) rng = 64'h9E37_79B9_7F4A_7C15 ^ 64'(seed);
        rng = rng * 64'd6364136223846793005 + 64'd1442695040888963407;
        return rng[63];
    endfunction

    // Mode 4 starts a run of run_len equal decisions every run_period decisions,
    // the runs alternately late and early. The decisions between two runs toggle
    // and end opposite to the next run, so that every run is exactly run_len long,
    // which needs an even gap.
    function automatic bit runs_late(int n);
        int  j = n % run_period;
        bit  s = (n / run_period) % 2 == 0;
        if (j < run_len) return s;
        return s ^ ((run_period - 1 - j) % 2 == 1);
    endfunction

    // latest of the candidate edge times at or before t
    function automatic real latest(real a, real b, real c, real t);
        real x = -NEVER;
        if (a <= t + SAME_PS && a > x) x = a;
        if (b <= t + SAME_PS && b > x) x = b;
        if (c <= t + SAME_PS && c > x) x = c;
        return x;
    endfunction

    function automatic real nearest(real t);
        real best = NEVER;
        real edges [6] = '{fb_rise_last, fb_rise_prev, fb_fall_last, fb_fall_prev, fb_rise_next, fb_fall_next};
        foreach (edges[i])
            if (edges[i] > -NEVER && edges[i] < NEVER && mag(edges[i] - t) < mag(best))
                best = edges[i] - t;
        return best;
    endfunction

    always @(posedge clk) begin
        real t_ref, t_bal, half, delta, t_res;
        bit high, resolved;

        t_ref = $realtime;
        half = (t_ref_prev > -NEVER) ? (t_ref - t_ref_prev) / 2.0 : 4000.0;
        t_ref_prev = t_ref;
        t_bal = t_ref + rnm_pkg::bbpd_offset_ps + fb_shift_ps;
        if (mag(t_bal - t_ref) >= half)
            rnm_pkg::fail("bbpd", "balance point more than half a period from ref");
        if (t_bal > t_ref) #(t_bal - t_ref);

        // fb level and distance from the balance point
        high = latest(fb_rise_last, fb_rise_prev, fb_rise_next, t_bal)
             > latest(fb_fall_last, fb_fall_prev, fb_fall_next, t_bal);
        delta = nearest(t_bal);

        // runs counted from the switch into mode 4
        if (mode != mode_was) begin
            k_runs = 0;
            runs_ok = run_len >= 1 && run_period >= run_len && (run_period - run_len) % 2 == 0;
            if (mode == 4 && !runs_ok)
                rnm_pkg::fail("bbpd", $sformatf("runs of %0d every %0d decisions: the period must hold the run and leave an even gap",
                                                run_len, run_period));
        end
        mode_was = mode;

        case (mode)
            1: late = (k % 2 == 0);
            2: late = pattern[k % ((pattern_len > 0) ? pattern_len : 1)];
            3: late = high;
            4: late = runs_ok ? runs_late(k_runs) : !high;
            default: late = !high;
        endcase

        t_res = rnm_pkg::bbpd_latch_ps;
        if (mode == 0 && mag(delta) < rnm_pkg::bbpd_window_ps)
            t_res += rnm_pkg::bbpd_tau_ps
                   * $ln(rnm_pkg::bbpd_window_ps / ((mag(delta) > 1.0e-6) ? mag(delta) : 1.0e-6));
        resolved = (t_res < half);
        if (!resolved) begin
            late = random_bit();
            t_res = half;
        end
        k++;
        k_runs++;

        if (rnm_pkg::log_fd != 0)
            $fdisplay(rnm_pkg::log_fd, "D %0.3f %0d %0.4f %0.3f %0d",
                      t_ref, late, (delta < NEVER) ? delta : 0.0, t_res, resolved);

        fork
            begin
                automatic bit d = late;
                automatic real wait_ps = t_ref + t_res - $realtime;
                if (wait_ps > 0.0) #(wait_ps);
                prop = d;
            end
        join_none
    end

    always @(negedge clk) early <= !late;

endmodule
