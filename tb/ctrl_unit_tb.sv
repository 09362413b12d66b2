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
    logic [3:0] d_settle = 4'd7;
    logic [6:0] trim;
    logic       chop, d_busy, d_done, d_miss;
    logic [7:0] flip0, flip1;

    dcc_trim u_dcc (
        .clk (clk), .rst_n (rst_n), .enable (d_enable), .go (d_go), .manual (d_manual),
        .manual_trim (d_manual_trim), .settle (d_settle), .dec (dec), .trim (trim),
        .chop (chop), .busy (d_busy), .done (d_done), .miss (d_miss), .flip0 (flip0),
        .flip1 (flip1)
    );

    // Sensor: duty = duty0 + 0.19 % a signed step; the comparator sees the duty
    // of the trim applied at least 50 ns before its edge, and, when the last
    // change is more recent, the wrong sign, so an early read fails the case.
    real  duty0 = 50.0, offset = 0.0, t_change = 0.0;
    int   early_reads = 0, trials = 0, misses = 0;
    logic [6:0] trim_prev = '0;
    logic       chop_prev = 1'b0;

    function automatic int signed_trim(input logic [6:0] t);
        return t[6] ? -int'(t[5:0]) : int'(t[5:0]);
    endfunction

    always @(posedge clk) begin
        real duty;
        logic d;
        #1;
        if (trim !== trim_prev || chop !== chop_prev) t_change = $realtime;
        trim_prev = trim;
        chop_prev = chop;
        #1;
        duty = duty0 + 0.19 * signed_trim(trim);
        d = chop ? (-(duty - 50.0) + offset > 0.0) : ((duty - 50.0) + offset > 0.0);
        if ($realtime - t_change < 50000.0) d = ~d;
        @(negedge clk) dec <= d;
    end

    always @(posedge clk) begin
        if (d_miss) misses++;
        if (u_dcc.read) begin
            trials++;
            if ($realtime - t_change < 58000.0) early_reads++;
        end
    end

    // the bench's own answer: the last code read below 50 % in each chop state
    task automatic want_trim(input real d0, input real off, output int want, output int l0,
                             output int l1);
        int s;
        l0 = -64;
        for (s = -63; s <= 63; s++)
            if ((d0 + 0.19 * s - 50.0) + off <= 0.0) l0 = s;
        l1 = -64;
        for (s = -63; s <= 63; s++)
            if (-(d0 + 0.19 * s - 50.0) + off > 0.0) l1 = s;
        s = (l0 + l1 + 1 + 256) / 2 - 128;
        if (s > 63) s = 63;
        if (s < -63) s = -63;
        want = s;
    endtask

    task automatic dcc_case(input real d0, input real off);
        int want, l0, l1, t0;
        d_enable = 1'b0;
        repeat (2) @(negedge clk);
        duty0  = d0;
        offset = off;
        want_trim(d0, off, want, l0, l1);
        trials = 0;
        early_reads = 0;
        misses = 0;
        d_enable = 1'b1;
        d_go     = 1'b1;
        t0 = $time;
        do @(negedge clk); while (!(d_done));
        if (l1 < l0 - 17) begin
            l1   = l0 - 17;
            want = (l0 + l1 + 1 + 256) / 2 - 128;
        end else if (l1 > l0 + 16) begin
            l1   = l0 + 16;
            want = (l0 + l1 + 1 + 256) / 2 - 128;
        end
        check($sformatf("dcc duty %0.1f offset %0.2f trim", d0, off), signed_trim(trim), want);
        check($sformatf("dcc duty %0.1f offset %0.2f tsgn", d0, off), trim[6], want < 0);
        check($sformatf("dcc duty %0.1f offset %0.2f magnitude", d0, off), trim[5:0],
              want < 0 ? -want : want);
        check($sformatf("dcc duty %0.1f offset %0.2f flip0", d0, off),
              flip0[7] ? -int'(flip0[6:0]) : int'(flip0[6:0]), l0);
        check($sformatf("dcc duty %0.1f offset %0.2f flip1", d0, off),
              flip1[7] ? -int'(flip1[6:0]) : int'(flip1[6:0]), l1);
        check($sformatf("dcc duty %0.1f offset %0.2f chop after", d0, off), chop, 0);
        check($sformatf("dcc duty %0.1f offset %0.2f reads before 50 ns", d0, off),
              early_reads, 0);
        check_range($sformatf("dcc duty %0.1f offset %0.2f trials", d0, off), trials, 8, 24);
        $display("dcc duty %0.1f offset %0.2f: trim %b (%0d), flips %0d %0d, %0d trials, %0.2f us",
                 d0, off, trim, signed_trim(trim), l0, l1, trials, ($time - t0) / 1.0e6);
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
        dcc_case(42.0, 0.7);
        dcc_case(58.0, -1.3);
        dcc_case(50.1, 0.0);
        dcc_case(50.0, 1.5);
        dcc_case(45.5, -1.2);

        // an offset past the step search's reach: the flip code is taken just
        // beyond the 16 codes searched, and the miss is flagged
        dcc_case(45.5, -2.2);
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
