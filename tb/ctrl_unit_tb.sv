// Directed unit bench of fcal, lockdet and dcc_trim (Icarus, -g2012). Prints one
// line a failed check and "ctrl_unit: N passed, M failed"; exits non-zero on a
// failure.

`timescale 1ps/1fs

module ctrl_unit_tb;

    logic clk = 1'b0;
    logic rst_n;

    always #4000 clk = ~clk;

    int n_pass = 0;
    int n_fail = 0;

    task automatic check(input string what, input longint got, input longint want);
        if (got === want) begin
            n_pass++;
        end else begin
            n_fail++;
            $display("FAIL at %0t ps: %s: got %0d, want %0d", $time, what, got, want);
        end
    endtask

    task automatic check_range(input string what, input longint got, input longint lo,
                               input longint hi);
        if (got >= lo && got <= hi) begin
            n_pass++;
        end else begin
            n_fail++;
            $display("FAIL at %0t ps: %s: got %0d, want %0d..%0d", $time, what, got, lo, hi);
        end
    endtask

    // ---------------------------------------------------------------- fcal
    logic        cnt = 1'b0;
    logic        f_hold = 1'b1, f_start = 1'b0, f_watch = 1'b0, f_sat_watch = 1'b0;
    logic        f_centre_req = 1'b0, f_clear = 1'b0, f_sat = 1'b0;
    logic [5:0]  f_preset_band = 6'd32;
    logic [8:0]  f_level = 9'd128;
    logic [9:0]  f_band_step = 10'd581;
    logic [5:0]  band;
    logic        search_done, walk, walked_back, walk_centre, centre_ok, f_fail;
    logic [6:0]  walk_code;
    logic [2:0]  f_cause, walks;
    logic [11:0] count;

    fcal u_fcal (
        .clk (clk), .rst_n (rst_n), .cnt_rst_n (rst_n), .cnt (cnt),
        .hold (f_hold), .preset_band (f_preset_band), .search_start (f_start),
        .watch (f_watch), .sat_watch (f_sat_watch), .centre_req (f_centre_req),
        .clear_walks (f_clear), .sat (f_sat), .level (f_level), .band_step (f_band_step),
        .band (band), .search_done (search_done), .walk (walk), .walk_code (walk_code),
        .walked_back (walked_back), .walk_centre (walk_centre), .centre_ok (centre_ok),
        .fail (f_fail), .fail_cause (f_cause), .count (count), .walks (walks)
    );

    // the DCO seen through cnt: f = f_top - band * band_hz, cnt = f / 16;
    // cnt_fixed_ps, when set, overrides it
    real f_top = 4.35e9, band_hz = 11.0e6, cnt_fixed_ps = 0.0, cnt_phase_ps = 0.0;
    initial begin
        #(cnt_phase_ps);
        forever begin
            real half;
            half = (cnt_fixed_ps > 0.0) ? cnt_fixed_ps / 2.0
                                        : 8.0e12 / (f_top - band * band_hz);
            #(half) cnt = ~cnt;
        end
    end

    function automatic int bits_set(input logic [11:0] v);
        int n = 0;
        for (int i = 0; i < 12; i++) n += v[i];
        return n;
    endfunction

    // Gray property in the cnt domain, and the synchronised count moving by
    // 0..3 a reference cycle (never a torn sample)
    logic [11:0] gray_prev = '0, bin_prev = '0;
    int gray_bad = 0, sync_bad = 0, sync_checked = 0;
    always @(posedge cnt) begin
        #1;
        if (bits_set(u_fcal.gray ^ gray_prev) > 1) gray_bad++;
        gray_prev = u_fcal.gray;
    end
    always @(posedge clk) begin
        #1;
        if (rst_n) begin
            if (12'(u_fcal.bin_now - bin_prev) > 12'd3) sync_bad++;
            sync_checked++;
        end
        bin_prev = u_fcal.bin_now;
    end

    task automatic wait_window_count(output int c);
        do @(negedge clk); while (!(u_fcal.win_done));
        c = u_fcal.count_now;
    endtask

    // ---------------------------------------------------------------- lockdet
    logic       fb = 1'b0, l_early = 1'b0, l_run = 1'b0, l_seek = 1'b0;
    logic [8:0] l_level = 9'd100;
    logic [2:0] l_window = 3'd4;
    logic       win_end, win_good, count_bad;
    logic [8:0] fb_count;

    lockdet u_lockdet (
        .clk (clk), .rst_n (rst_n), .fb_rst_n (rst_n), .fb (fb), .early (l_early),
        .run (l_run), .seek (l_seek), .level (l_level), .window (l_window), .win_end (win_end),
        .win_good (win_good), .count_bad (count_bad), .fb_count (fb_count)
    );

    // fb: period fb_period_ps, its rising edges fb_offset_ps after the
    // reference's; a change of offset moves the next edge
    real fb_period_ps = 8000.0, fb_offset_ps = 0.0, fb_applied_ps = 0.0;
    initial begin
        @(posedge rst_n);
        @(posedge clk);
        #8000.0;
        forever begin
            real next;
            fb = 1'b1;
            next = fb_period_ps + fb_offset_ps - fb_applied_ps;
            fb_applied_ps = fb_offset_ps;
            #(fb_period_ps / 2.0) fb = 1'b0;
            #(next - fb_period_ps / 2.0);
        end
    end

    // decisions: pattern of runs, applied at the falling edge like the detector's
    int run_pattern[$];
    int run_pos = 0, run_left = 0;
    always @(negedge clk) begin
        if (run_pattern.size() > 0) begin
            if (run_left == 0) begin
                run_pos  = (run_pos + 1) % run_pattern.size();
                run_left = run_pattern[run_pos];
                l_early  = ~l_early;
            end
            run_left--;
        end
    end

    task automatic lock_window(input string what, output bit good, output bit bad,
                               output int fbc);
        do @(negedge clk); while (!(win_end));
        good = win_good;
        bad  = count_bad;
        fbc  = fb_count;
    endtask

    // ---------------------------------------------------------------- dcc_trim
    logic       d_enable = 1'b0, d_go = 1'b0, d_manual = 1'b0, dec = 1'b0;
    logic [6:0] d_manual_trim = 7'd0;
    logic [3:0] d_settle = 4'd0;
    logic [6:0] trim;
    logic       chop, d_busy, d_done, d_miss;
    logic [7:0] flip0, flip1;

    dcc_trim u_dcc (
        .clk (clk), .rst_n (rst_n), .enable (d_enable), .go (d_go), .manual (d_manual),
        .manual_trim (d_manual_trim), .settle (d_settle), .dec (dec), .trim (trim),
        .chop (chop), .busy (d_busy), .done (d_done), .miss (d_miss), .flip0 (flip0),
        .flip1 (flip1)
    );

    // Sensor as dccsense (R17, R18): the chop swap ahead of the limiter and a two-pole
    // low-pass, followed exactly, then the comparator (offset referred to duty) on the
    // rising edge and the retime on the falling edge. The poles are the sensor's as it
    // drives its filter (11.5 and 2.4 ns at tt, the joint run) made 20 % slower, and
    // each change of trim or chop reaches the filter 1 ns after its edge, so the bench
    // holds the wait table to its corner margin. At every decision read, the filter's
    // residual (its distance from the settled input) must be under half a code.
    localparam real D_STEP = 0.19;               // % a code
    localparam real D_TAU1 = 11.5 * 1.2;         // ns
    localparam real D_TAU2 = 2.4 * 1.2;
    localparam real D_LAG  = 1000.0;             // ps from the edge to the filter's input
    real  duty0 = 50.0, offset = 0.0;
    real  f_in = 50.0, f1 = 50.0, f2 = 50.0, f_t = 0.0;
    real  res_at_edge = 0.0, worst_res = 0.0;
    real  cal_duty[3] = '{42.0, 50.0, 58.0};
    int   early_reads = 0, trials = 0, misses = 0;

    function automatic int signed_trim(input logic [6:0] t);
        return t[6] ? -int'(t[5:0]) : int'(t[5:0]);
    endfunction

    // the filter's input: the limited copy's duty, swapped by chop
    function automatic real sensed(input logic [6:0] t, input logic c);
        real d;
        d = duty0 + D_STEP * signed_trim(t);
        return c ? 100.0 - d : d;
    endfunction

    task automatic filt_to(input real now);
        real dt, e1, e2, k;
        dt = (now - f_t) / 1000.0;
        e1 = $exp(-dt / D_TAU1);
        e2 = $exp(-dt / D_TAU2);
        k  = (f1 - f_in) * D_TAU1 / (D_TAU1 - D_TAU2);
        f2 = f_in + (f2 - f_in - k) * e2 + k * e1;
        f1 = f_in + (f1 - f_in) * e1;
        f_t = now;
    endtask

    // settled on the present trim and chop (between cases)
    task automatic filt_settle();
        f_in = sensed(trim, chop);
        f1 = f_in;
        f2 = f_in;
        f_t = $realtime;
    endtask

    always @(trim or chop) begin
        logic [6:0] t_new;
        logic       c_new;
        t_new = trim;
        c_new = chop;
        #(D_LAG);
        filt_to($realtime);
        f_in = sensed(t_new, c_new);
    end

    always @(posedge clk) begin
        logic d;
        filt_to($realtime);
        // chop 0: above 50 %; chop 1: below (the swap inverts the filtered duty)
        d = (f2 - 50.0 + offset) > 0.0;
        res_at_edge = (f2 > f_in) ? (f2 - f_in) / D_STEP : (f_in - f2) / D_STEP;
        @(negedge clk) dec <= d;
    end

    // the wait each read must have had: bit length of the trim's step + 2, 9 after a
    // chop change or the start, plus the margin
    int   want_wait = 0, bad_waits = 0;
    logic [6:0] w_trim = '0;
    logic       w_chop = 1'b0, w_busy = 1'b0;
    always @(posedge clk) begin
        int d, b;
        #2;
        d = signed_trim(trim) - signed_trim(w_trim);
        if (d < 0) d = -d;
        b = 0;
        while ((d >> b) != 0) b++;
        if ((d_busy && !w_busy) || chop !== w_chop)
            want_wait = 9 + int'(d_settle);
        else if (d != 0)
            want_wait = b + 2 + int'(d_settle);
        w_trim = trim;
        w_chop = chop;
        w_busy = d_busy;
    end

    // a read at this edge takes the decision of the edge before
    real res_prev = 0.0;
    always @(posedge clk) begin
        if (d_miss) misses++;
        if (u_dcc.read) begin
            trials++;
            if (int'(u_dcc.timer) != want_wait) begin
                bad_waits++;
                $display("dcc: read after %0d edges, the table gives %0d", u_dcc.timer, want_wait);
            end
            if (res_prev > worst_res) worst_res = res_prev;
            if (res_prev >= 0.5) early_reads++;
        end
        #1 res_prev = res_at_edge;
    end

    // the flip code in each chop state: the last code read below 50 %, settled,
    // with the sensor's point moved by shift codes
    function automatic int flip_of(input real d0, input real off, input bit c, input real shift);
        int l;
        real x;
        l = -64;
        for (int s = -63; s <= 63; s++) begin
            x = d0 + D_STEP * (s - shift) - 50.0;
            if (c ? (-x + off > 0.0) : (x + off <= 0.0)) l = s;
        end
        return l;
    endfunction

    // the step search's reach: L1 from L0 - 33 to L0 + 32
    function automatic int reach(input int l0, input int l1);
        if (l1 < l0 - 33) return l0 - 33;
        if (l1 > l0 + 32) return l0 + 32;
        return l1;
    endfunction

    task automatic dcc_case(input real d0, input real off, input int margin = 0,
                            output int cycles);
        int l0, l1, l0_lo, l0_hi, l1_lo, l1_hi, got0, got1, want;
        string tag;
        tag = $sformatf("dcc duty %0.1f offset %0.2f margin %0d", d0, off, margin);
        d_enable = 1'b0;
        repeat (2) @(negedge clk);
        duty0  = d0;
        offset = off;
        d_settle = 4'(margin);
        filt_settle();
        // exact flips, and the flips a decision within half a code of its point may give
        l0    = flip_of(d0, off, 0, 0.0);
        l0_lo = flip_of(d0, off, 0, 0.5);
        l0_hi = flip_of(d0, off, 0, -0.5);
        trials = 0;
        bad_waits = 0;
        early_reads = 0;
        misses = 0;
        worst_res = 0.0;
        d_enable = 1'b1;
        d_go     = 1'b1;
        cycles = 0;
        do begin
            @(negedge clk);
            cycles++;
        end while (!(d_done));
        got0 = flip0[7] ? -int'(flip0[6:0]) : int'(flip0[6:0]);
        got1 = flip1[7] ? -int'(flip1[6:0]) : int'(flip1[6:0]);
        l1    = reach(got0, flip_of(d0, off, 1, 0.0));
        l1_lo = reach(got0, flip_of(d0, off, 1, -0.5));
        l1_hi = reach(got0, flip_of(d0, off, 1, 0.5));
        want = (got0 + got1 + 1 + 256) / 2 - 128;
        if (want > 63) want = 63;
        if (want < -63) want = -63;
        check_range({tag, " flip0"}, got0, l0_lo < l0_hi ? l0_lo : l0_hi,
                    l0_lo < l0_hi ? l0_hi : l0_lo);
        check_range({tag, " flip1"}, got1, l1_lo < l1_hi ? l1_lo : l1_hi,
                    l1_lo < l1_hi ? l1_hi : l1_lo);
        check({tag, " trim"}, signed_trim(trim), want);
        check({tag, " tsgn"}, trim[6], want < 0);
        check({tag, " magnitude"}, trim[5:0], want < 0 ? -want : want);
        check({tag, " chop after"}, chop, 0);
        check({tag, " decisions read with a residual of half a code or more"}, early_reads, 0);
        check({tag, " reads after a wait off the table"}, bad_waits, 0);
        check_range({tag, " trials"}, trials, 8, 40);
        $display("%s: trim %b (%0d), flips %0d %0d (settled %0d %0d), %0d trials, %0d cycles, worst residual %0.3f code",
                 tag, trim, signed_trim(trim), got0, got1, l0, l1, trials, cycles, worst_res);
    endtask

    // ---------------------------------------------------------------- cases
    // f(31) = 4.009 GHz reads 1026 and is passed for band 32 (3.998 GHz);
    // f(31) = 4.0025 GHz reads 1024 and stays; the ends of the range
    real search_top[4]  = '{4.350e9, 4.3435e9, 4.9e9, 3.9e9};
    int  search_band[4] = '{32, 31, 63, 0};

    // tt band step 36.3 codes (145 quarters): level 32 walks (lands at 177,
    // headroom 79), 60 does not (205, headroom 51); slow 48.5 codes (194
    // quarters): 32 lands at 226, headroom 30, so no walk; 224 at tt walks;
    // 54 gains 3 quarters of headroom and walks, 55 gains 1 and stays
    int centre_step[7]  = '{581, 581, 776, 581, 581, 581, 581};
    int centre_level[7] = '{32, 60, 32, 224, 180, 54, 55};
    int centre_want[7]  = '{1, 0, 0, 1, 0, 1, 0};

    // offsets in an order whose steps the fb source can make (at most -4 ns)
    real fb_case[4] = '{1000.0, 3000.0, -1000.0, -3000.0};

    initial begin : main
        int c, fbc, n;
        bit good, bad;

        // a real reset edge: the fb counter sees no clock edge during reset
        rst_n = 1'b1;
        #1000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // fcal: windows at a fixed cnt period, edges on the reference's
        f_hold = 1'b0;
        f_watch = 1'b1;
        cnt_fixed_ps = 4000.0;
        repeat (3) begin
            wait_window_count(c);
            check_range("fcal 250.0 MHz, edges on ref", c, 1023, 1025);
        end
        cnt_fixed_ps = 3470.0;                       // 288 MHz: 1180.4 a window
        wait_window_count(c);
        repeat (3) begin
            wait_window_count(c);
            check_range("fcal 288.2 MHz", c, 1180, 1181);
        end
        cnt_fixed_ps = 3999.0;                       // 1024.26: edges sweep past ref's
        wait_window_count(c);
        repeat (3) begin
            wait_window_count(c);
            check_range("fcal 250.06 MHz", c, 1023, 1025);
        end
        f_watch = 1'b0;
        check("fcal Gray steps of more than one bit", gray_bad, 0);
        check("fcal synchronised count jumps", sync_bad, 0);
        check_range("fcal synchronised samples", sync_checked, 5000, 100000);

        // fcal search: f = f_top - 11 MHz a band, the fine code out of it
        cnt_fixed_ps = 0.0;
        foreach (search_top[i]) begin
            f_top = search_top[i];
            f_start = 1'b1;
            @(negedge clk);
            f_start = 1'b0;
            do @(negedge clk); while (!(search_done));
            check($sformatf("fcal search f_top %0.4f GHz band", f_top / 1e9), band,
                  search_band[i]);
        end

        // fcal walks on the count: 3 counts fast walks up and restarts the
        // integral half a band step inside the new band's edge
        f_top = 4.35e9;
        f_hold = 1'b1; f_preset_band = 6'd31;
        @(negedge clk);
        f_hold = 1'b0;
        f_level = 9'd200;
        cnt_fixed_ps = 16.0e12 / 4.0117e9;           // 1027 a window
        f_watch = 1'b1;
        do @(negedge clk); while (!((walk || f_fail)));
        check("fcal fast window walks", walk, 1);
        check("fcal band held in the walk's cycle", band, 31);
        check("fcal fast window code, 256 - 72 quarters", walk_code, 46);
        @(negedge clk);
        check("fcal fast window band", band, 32);
        cnt_fixed_ps = 16.0e12 / 3.9883e9;           // 1021
        do @(negedge clk); while (!((walk || f_fail)));
        @(negedge clk);
        check("fcal slow window walks back", band, 31);
        check("fcal slow window code, 72 quarters", walk_code, 18);
        check("fcal walked back", u_fcal.backed, 1);
        cnt_fixed_ps = 16.0e12 / 4.0117e9;
        do @(negedge clk); while (!((walk || f_fail)));
        check("fcal second walk back fails", f_fail, 1);
        check("fcal second walk back cause", f_cause, 3);
        check("fcal band held on fail", band, 31);
        f_clear = 1'b1;
        @(negedge clk);
        f_clear = 1'b0;
        check("fcal walk history cleared", walks, 0);

        // the top band cannot walk up
        f_watch = 1'b0;
        f_hold = 1'b1; f_preset_band = 6'd63;
        @(negedge clk);
        f_hold = 1'b0;
        f_watch = 1'b1;
        do @(negedge clk); while (!((walk || f_fail)));
        check("fcal fast at band 63 fails", f_fail, 1);
        check("fcal fast at band 63 cause", f_cause, 2);
        f_watch = 1'b0;

        // saturation walks by the rail, and the centring rule
        f_hold = 1'b1; f_preset_band = 6'd20;
        @(negedge clk);
        f_hold = 1'b0;
        f_sat_watch = 1'b1;
        f_level = 9'd0;
        f_sat = 1'b1;
        @(negedge clk);
        f_sat = 1'b0;
        @(negedge clk);
        check("fcal bottom rail walks down", band, 19);
        check("fcal bottom rail code", walk_code, 36);
        f_sat_watch = 1'b0;
        f_clear = 1'b1;
        @(negedge clk);
        f_clear = 1'b0;
        foreach (centre_step[i]) begin
            f_band_step = 10'(centre_step[i]);
            f_level = 9'(centre_level[i]);
            #1;
            check($sformatf("fcal centring step %0d level %0d", centre_step[i],
                            centre_level[i]), centre_ok, centre_want[i]);
        end
        f_band_step = 10'd581;
        f_level = 9'd32;
        f_centre_req = 1'b1;
        @(negedge clk);
        f_centre_req = 1'b0;
        check("fcal centring walk", walk_centre, 1);
        @(negedge clk);
        check("fcal centring band", band, 18);
        check("fcal centring code, 32 + 145 quarters", walk_code, 44);
        check("fcal centring not a walk", walks, 0);
        check("fcal centring once", centre_ok, 0);

        // windows that each read one count fast add up: a DCO 0.6 count a
        // window fast walks once the sum reaches two, not at the first window
        f_clear = 1'b1;
        @(negedge clk);
        f_clear = 1'b0;
        f_hold = 1'b1; f_preset_band = 6'd20;
        @(negedge clk);
        f_hold = 1'b0;
        cnt_fixed_ps = 16.0e12 / 4.00234e9;          // 1024.6 a window
        f_watch = 1'b1;
        n = 0;
        do begin
            @(negedge clk);
            n += u_fcal.win_done;
        end while (!((walk || f_fail)) && n < 10);
        check_range("fcal creeping count: windows before the walk", n, 2, 5);
        check("fcal creeping count walks", walk, 1);
        check("fcal creeping count walks up", u_fcal.band_target, 21);
        f_watch = 1'b0;

        // windows alternating about 1024 never walk
        cnt_fixed_ps = 4000.0;
        f_hold = 1'b1; f_preset_band = 6'd20;
        @(negedge clk);
        f_hold = 1'b0;
        f_watch = 1'b1;
        n = 0;
        do begin
            @(negedge clk);
            n += u_fcal.win_done;
        end while (!((walk || f_fail)) && n < 6);
        check("fcal 250.0 MHz: no walk in six windows", walk || f_fail, 0);

        // before the lock the rail walks only after 512 cycles on it
        f_level = 9'd0;
        f_sat = 1'b1;
        f_sat_watch = 1'b1;
        n = 0;
        do begin
            @(negedge clk);
            n++;
        end while (!((walk || f_fail)) && n < 2000);
        check_range("fcal rail before lock: cycles to the walk", n, 511, 514);
        check("fcal rail before lock walks down", u_fcal.band_target, 19);
        f_sat = 1'b0;
        f_sat_watch = 1'b0;
        f_watch = 1'b0;
        f_level = 9'd128;

        // lockdet: fb on the reference edge, decisions alternating, code steady
        l_run = 1'b1;
        run_pattern = '{1};
        lock_window("first", good, bad, fbc);
        foreach (fb_case[i]) begin
            fb_offset_ps = fb_case[i];
            lock_window("offset", good, bad, fbc);
            lock_window("offset", good, bad, fbc);
            check($sformatf("lockdet fb %0.0f ps from ref: count", fb_offset_ps), fbc, 256);
            check($sformatf("lockdet fb %0.0f ps from ref: good", fb_offset_ps), good, 1);
        end
        fb_offset_ps = 0.0;

        // runs of 16 pass, 17 fail
        run_pattern = '{16, 3};
        lock_window("runs", good, bad, fbc);
        lock_window("runs 16", good, bad, fbc);
        check("lockdet runs of 16: good", good, 1);
        run_pattern = '{17, 2};
        lock_window("runs", good, bad, fbc);
        lock_window("runs 17", good, bad, fbc);
        check("lockdet runs of 17: good", good, 0);
        check("lockdet runs of 17: count", bad, 0);
        run_pattern = '{1};

        // the code within the window, and one step more
        fork
            begin
                lock_window("code", good, bad, fbc);
                lock_window("code 4", good, bad, fbc);
            end
            repeat (600) begin
                @(negedge clk) l_level = ($urandom % 2) ? 9'd100 : 9'd104;
            end
        join_any
        disable fork;
        check("lockdet code moving by 4 quarters: good", good, 1);
        fork
            begin
                lock_window("code", good, bad, fbc);
                lock_window("code 5", good, bad, fbc);
            end
            repeat (600) begin
                @(negedge clk) l_level = ($urandom % 2) ? 9'd100 : 9'd105;
            end
        join_any
        disable fork;
        check("lockdet code moving by 5 quarters: good", good, 0);
        l_level = 9'd100;

        // one cycle slip a window
        fb_period_ps = 8000.0 * 256.0 / 257.0;
        lock_window("slip", good, bad, fbc);
        lock_window("slip", good, bad, fbc);
        check("lockdet slip: count", fbc, 257);
        check("lockdet slip: count_bad", bad, 1);
        check("lockdet slip: good", good, 0);
        fb_period_ps = 8000.0;

        // seeking a lock: a window spoilt by a code step starts afresh a cycle
        // later, so the next good window ends 257 cycles after the step
        l_seek = 1'b1;
        lock_window("seek", good, bad, fbc);
        lock_window("seek", good, bad, fbc);
        check("lockdet seek: steady window good", good, 1);
        repeat (100) @(negedge clk);
        l_level = 9'd108;
        n = 0;
        do begin
            @(negedge clk);
            n++;
        end while (!win_end);
        check_range("lockdet seek: cycles from the step to the window's end", n, 256, 258);
        check("lockdet seek: window after the step good", win_good, 1);
        l_seek = 1'b0;
        l_level = 9'd100;
        l_run = 1'b0;

        // dcc_trim: both signs, offsets of both signs, a trim of -1
        dcc_case(42.0, 0.7, 0, n);
        dcc_case(58.0, -1.3, 0, n);
        dcc_case(50.1, 0.0, 0, n);
        dcc_case(50.0, 1.5, 0, n);
        dcc_case(45.5, -1.2, 0, n);
        // a flip point 0.05 code from a code, in the step search's path
        dcc_case(58.0 - 0.19 * 0.05, -1.3, 0, n);
        // calibration time at 42, 50 and 58 % with no offset, and the margin knob
        // (every read's wait is checked against the table plus the margin)
        foreach (cal_duty[i]) begin
            dcc_case(cal_duty[i], 0.0, 0, n);
            dcc_case(cal_duty[i], 0.0, 3, n);
        end

        // an offset past the step search's reach: the flip code is taken just
        // beyond the 32 codes searched, and the miss is flagged
        dcc_case(45.5, -3.5, 0, n);
        @(negedge clk);
        check("dcc offset past the search: miss flagged", misses, 1);
        d_enable = 1'b0;
        d_manual = 1'b1;
        d_manual_trim = 7'b1000101;
        @(negedge clk);
        @(negedge clk);
        check("dcc manual trim", trim, 7'b1000101);

        $display("ctrl_unit: %0d passed, %0d failed", n_pass, n_fail);
        if (n_fail != 0)
            $fatal(1, "ctrl_unit: %0d checks failed", n_fail);
        $finish;
    end

endmodule
