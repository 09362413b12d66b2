// Self-checking testbench of roatix_ctrl closed around the real-number model, one case a run
`timescale 1ps/1fs

module logic_tb;

    localparam real NEVER    = 1.0e30;
    localparam real E_MAX_PS = 10.0;         // phase error allowed after the lock flag
    localparam int  WINDOW   = 256;          // lockdet window, checked after the flag
    localparam int  LOCK_WINDOW = 4;         // lock_window at reset, quarter LSB

    // STATUS.state
    localparam int ST_SEARCH  = 3;
    localparam int ST_REALIGN = 4;

    // register addresses read back
    localparam logic [3:0] A_STATUS    = 4'd8;
    localparam logic [3:0] A_CODE      = 4'd9;
    localparam logic [3:0] A_STICKY    = 4'd10;
    localparam logic [3:0] A_COUNT     = 4'd11;
    localparam logic [3:0] A_TRIM      = 4'd13;
    localparam logic [3:0] A_FLIPS     = 4'd14;

    // ---------------------------------------------------------------- the case
    string id          = "unnamed";
    string params      = "";
    string mode        = "cold";      // cold, preset, warm
    string expect_end  = "lock";      // lock, fail, nolock
    string at_gear     = "none";      // none, phase, slip, runs
    string after_lock  = "none";      // none, sweep, slip, drift, dcc, count
    real   target_hz   = 4.0e9;
    real   band_step   = 36.8;        // codes, for BAND_STEP
    int    preset_band = 32;
    int    preset_code = 32;
    int    preset_frac = 0;           // quarter LSB, warm start
    int    gain        = -1;          // GAIN register, -1 keeps its reset value
    int    cause       = 0;           // expected fail_cause, 0 any
    int    fail_cycles = 0;           // FAIL within this many reference cycles, 0 no bound
    real   bound_us    = 60.0;
    real   lock_us     = 40.0;
    real   search_shift_ps = 0.0;
    real   gear_phase_ps   = 500.0;
    real   gear_df_hz      = 0.6e6;
    real   sweep_ps        = 1000.0;
    real   sweep_step_ps   = 0.25;
    real   drift_rate      = 0.25e6;  // Hz a us
    real   drift_span_hz   = 0.0;
    real   duty_pct        = 50.0;
    real   offset_pct      = 0.0;
    real   count_lo        = 0.0;
    real   count_hi        = 0.0;
    int    walk_dir        = 0;       // expected first walk in band numbers, 0 any
    int    max_walks       = -1;
    bit    judge_walks     = 1;
    bit    centred         = 0;
    bit    check_loaded    = 0;
    bit    pre_window      = 0;       // check the phase over the window before each flag
    bit    trace           = 0;
    string log_path        = "";

    // ------------------------------------------------------- model and logic
    logic        start = 1'b0;
    logic        rst_n = 1'b0;
    logic        clk_ref, fb, cnt, early, prop;
    logic [5:0]  band;
    logic [63:0] fine;
    logic [1:0]  fine_frac;
    logic        div_rst_n, gear, dcc_chop, en_bias, en_dco, en_div, lock, fail;
    logic [6:0]  dcc_trim;
    logic        dcc_dec;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic        re = 1'b0;
    logic [15:0] rdata;

    rnm_pkg::knobs_t knobs = rnm_pkg::KNOBS;

    // The band may move in the search and while the divider is held.
    logic band_change_ok;

    assign band_change_ok = (u_ctrl.state <= 4'(ST_SEARCH)) || !div_rst_n;

    rnm_analog u_model (.*);

    roatix_ctrl u_ctrl (.*);

    logic_dcc u_dcc (
        .clk_ref (clk_ref),
        .trim    (dcc_trim),
        .chop    (dcc_chop),
        .dec     (dcc_dec)
    );

    // ------------------------------------------------------------ reporting
    int    misses = 0;
    string summary = "";

    function automatic void miss(string what);
        misses++;
        $display("CHECK %s: %s", id, what);
    endfunction

    function automatic void value(string name, real v);
        $display("VALUE %s %s %0.6g", id, name, v);
    endfunction

    function automatic void note(string text);
        summary = (summary == "") ? text : {summary, ", ", text};
    endfunction

    // ------------------------------------------------------------- DCO table
    function automatic real x_fine0(int b);
        return 1.0 / (rnm_pkg::dco_f00_hz[b] * rnm_pkg::dco_f00_hz[b]);
    endfunction

    function automatic real x_fine64(int b);
        return 1.0 / (rnm_pkg::dco_f64_hz[b] * rnm_pkg::dco_f64_hz[b]);
    endfunction

    function automatic real gap_of(int b);
        return (knobs.gap_band >= 0 && b > knobs.gap_band) ? knobs.gap_hz : 0.0;
    endfunction

    // Code of band b whose mean frequency, prop on half the time, is f.
    function automatic real code_of(int b, real f);
        real wp, f_on, x_off;
        wp = x_fine0(0) - 1.0 / ((rnm_pkg::dco_f00_hz[0] + rnm_pkg::dco_prop_step_hz)
                             * (rnm_pkg::dco_f00_hz[0] + rnm_pkg::dco_prop_step_hz));
        f_on = 1.0 / $sqrt(1.0 / (f * f) - wp);
        x_off = 1.0 / ((f - (f_on - f) / 2.0 + gap_of(b)) * (f - (f_on - f) / 2.0 + gap_of(b)));
        return 64.0 * (x_off - x_fine0(b)) / (x_fine64(b) - x_fine0(b));
    endfunction

    // Code of band b at which the DCO, prop off, runs at f.
    function automatic real code_at(int b, real f);
        real x = 1.0 / ((f + gap_of(b)) * (f + gap_of(b)));
        return 64.0 * (x - x_fine0(b)) / (x_fine64(b) - x_fine0(b));
    endfunction

    function automatic real freq_at(int b, real c);
        return 1.0 / $sqrt(x_fine0(b) + c * (x_fine64(b) - x_fine0(b)) / 64.0) - gap_of(b);
    endfunction

    function automatic real headroom(int b, real f);
        real c = code_of(b, f);
        return (c < 64.0 - c) ? c : 64.0 - c;
    endfunction

    function automatic bit reaches(int b, real f);
        real c;
        if (b < 0 || b > 63) return 0;
        c = code_of(b, f);
        return c >= 1.0 && c <= 63.0;
    endfunction

    function automatic real abs_real(real v);
        return (v < 0.0) ? -v : v;
    endfunction

    function automatic real code_now();
        real c = $countones(fine);
        return c + (fine_frac[1] ? 0.5 : 0.0) + (fine_frac[0] ? 0.25 : 0.0);
    endfunction

    // --------------------------------------------------------- register port
    // One access a cycle, driven after the falling edge and read back at the
    // next one; STATUS is read whenever nothing else is asked for.
    typedef struct {
        int          tag;
        bit          write;
        logic [3:0]  a;
        logic [15:0] d;
    } access_t;

    access_t     bus_queue[$];
    logic [15:0] bus_reply[int];
    int          bus_tag = 0;
    int          bus_done = 0;
    bit          bus_on = 0;
    access_t     bus_last;
    bit          bus_last_valid = 0;
    logic [15:0] status = '0;
    bit          status_ok = 0;

    always @(negedge clk_ref) begin
        if (bus_last_valid) begin
            if (!bus_last.write) begin
                if (bus_last.a == A_STATUS) begin
                    status = rdata;
                    status_ok = 1;
                end
                if (bus_last.tag > 0) bus_reply[bus_last.tag] = rdata;
            end
            if (bus_last.tag > 0) bus_done = bus_last.tag;
        end
        bus_last_valid = 0;
        we <= 1'b0;
        re <= 1'b0;
        if (bus_on) begin
            if (bus_queue.size() > 0)
                bus_last = bus_queue.pop_front();
            else
                bus_last = '{tag: 0, write: 0, a: A_STATUS, d: 16'd0};
            bus_last_valid = 1;
            addr  <= bus_last.a;
            wdata <= bus_last.d;
            we    <= bus_last.write;
            re    <= !bus_last.write;
        end
    end

    task automatic reg_write(input logic [3:0] a, input logic [15:0] d);
        int tag;
        bus_tag++;
        tag = bus_tag;
        bus_queue.push_back('{tag: tag, write: 1, a: a, d: d});
        wait (bus_done >= tag);
    endtask

    task automatic reg_read(input logic [3:0] a, output logic [15:0] q);
        int tag;
        bus_tag++;
        tag = bus_tag;
        bus_queue.push_back('{tag: tag, write: 0, a: a, d: 16'd0});
        wait (bus_done >= tag);
        q = bus_reply[tag];
    endtask

    function automatic int state_now();
        return status_ok ? int'(status[3:0]) : 0;
    endfunction

    // -------------------------------------------------------------- monitors
    int state_seen = -1;

    always @(negedge clk_ref)
        if (trace && status_ok && int'(status[3:0]) != state_seen) begin
            state_seen = int'(status[3:0]);
            $display("TRACE %0.3f us: state %0d band %0d code %0.2f lock %b fail %b cause %0d",
                     ($realtime - t_release) * 1e-6, state_seen, band, code_now(), lock, fail,
                     status[12:10]);
        end

    real t_release = NEVER;
    int  cyc = 0;
    bit  released = 0;

    always @(posedge clk_ref) if (released) cyc++;

    // phase error at the detector: fb's rise against ref plus the balance point
    real  t_ref_last = -NEVER, t_fb_last = -NEVER;
    real  e_ps = NEVER;
    int   fb_rises = 0;
    int   cyc_big = 0;                  // last cycle with |e| above E_MAX_PS
    event e_tick;

    always @(posedge clk_ref) t_ref_last = $realtime;

    always @(posedge fb) begin
        t_fb_last = $realtime;
        fb_rises++;
    end

    always @(negedge clk_ref) begin
        automatic real half = 0.5e12 / knobs.f_ref_hz;
        if (t_fb_last > t_ref_last - half)
            e_ps = t_fb_last - t_ref_last - rnm_pkg::bbpd_offset_ps - knobs.fb_shift_ps;
        else
            e_ps = NEVER;
        if (!(e_ps <= E_MAX_PS && e_ps >= -E_MAX_PS)) cyc_big = cyc;
        -> e_tick;
    end

    // lock, fail and their order
    real t_lock_first = NEVER, t_fail = NEVER, t_gear = NEVER;
    int  lock_rises = 0, lock_falls = 0;

    always @(posedge lock) begin
        lock_rises++;
        if (t_lock_first == NEVER) t_lock_first = $realtime;
        if (pre_window && cyc - cyc_big < WINDOW)
            miss($sformatf("lock flagged at %0.2f us with the phase %0.0f ps off within its window",
                           ($realtime - t_release) * 1e-6, e_ps));
    end

    always @(negedge lock) if (released) lock_falls++;

    always @(posedge fail) if (t_fail == NEVER) t_fail = $realtime;

    always @(negedge fail) if (released) miss("fail fell before a reset");

    always @(posedge gear) if (t_gear == NEVER) t_gear = $realtime;

    always @(posedge clk_ref) if (lock === 1'b1 && fail === 1'b1) miss("lock and fail both high");

    // The integral and fcal's walk pulses before each edge, kept for two edges:
    // the band may move at the edge that registers the walk or at the next one.
    int level_before = 0, level_earlier = 0;
    bit walk_before = 0, centre_before = 0;

    always @(posedge clk_ref) begin
        level_earlier = level_before;
        level_before  = int'(u_ctrl.level);
        walk_before   = u_ctrl.walk;
        centre_before = u_ctrl.walk_centre;
    end

    // walks: band changes after the search, each judged against the target
    logic [5:0] band_prev = 6'd32;
    int  walks = 0, walks_bad = 0, walks_centring = 0, first_walk = 0;
    int  walk_pending = 0;              // cycles left for the realign to start
    real walk_to_code = -1.0;
    int  loaded_checks = 0;
    real t_first_walk = NEVER;

    // fcal's centring pulse names the kind of each walk in the messages
    always @(band) begin
        if (released && state_now() >= ST_REALIGN) begin
            automatic int  from = int'(band_prev);
            automatic int  to = int'(band);
            automatic real h_from = headroom(from, target_hz);
            automatic real h_to = headroom(to, target_hz);
            string kind;
            bit    centring;
            band_prev = band;
            walks++;
            if (first_walk == 0) begin
                first_walk = to - from;
                t_first_walk = $realtime;
            end
            if (to - from != 1 && to - from != -1)
                miss($sformatf("walk from band %0d to %0d is not one band", from, to));
            walk_pending = 3;
            walk_to_code = code_at(to, freq_at(from, (walk_before ? level_earlier : level_before) / 4.0));
            if (walk_to_code < 0.0) walk_to_code = 0.0;
            if (walk_to_code > 64.0) walk_to_code = 64.0;

            centring = centre_before;
            @(negedge clk_ref);
            centring = centring || (u_ctrl.walk_centre === 1'b1);
            kind = centring ? "centring walk" : "walk";
            if (centring) walks_centring++;
            if (judge_walks && reaches(from, target_hz) && h_to <= h_from) begin
                walks_bad++;
                miss($sformatf("%s at %0.2f us from band %0d (target at code %0.2f) to %0d (code %0.2f) lowers the headroom from %0.2f to %0.2f codes",
                               kind, ($realtime - t_release) * 1e-6, from, code_of(from, target_hz),
                               to, code_of(to, target_hz), h_from, h_to));
            end
        end else begin
            band_prev = band;
        end
    end

    // every walk is followed by a realign, and the filter restarts near the target
    always @(posedge clk_ref) begin
        if (walk_pending > 0) begin
            if (div_rst_n === 1'b0)
                walk_pending = 0;
            else if (--walk_pending == 0)
                miss("no realign after a walk");
        end
    end

    always @(posedge div_rst_n) begin
        if (check_loaded && walk_to_code >= 0.0) begin
            @(negedge clk_ref);
            loaded_checks++;
            if (abs_real(code_now() - walk_to_code) > 1.0)
                miss($sformatf("the walk restarted the filter at code %0.2f, %0.2f keeps the frequency",
                               code_now(), walk_to_code));
            walk_to_code = -1.0;
        end
    end

    // fb's first rise after each realign against the reference edge one period
    // after the release (the release itself comes from a reference edge); the
    // release into the search is left out, since no acquisition starts from it
    real realign_fb_min = NEVER, realign_fb_max = -NEVER;
    int  realigns = 0;

    always @(posedge div_rst_n) begin
        automatic real t_edge = $realtime + 1.0e12 / knobs.f_ref_hz;
        automatic bit  realign = (u_ctrl.state == 4'(ST_REALIGN));
        @(posedge fb or negedge div_rst_n);
        if (realign && div_rst_n === 1'b1) begin
            realigns++;
            if ($realtime - t_edge < realign_fb_min) realign_fb_min = $realtime - t_edge;
            if ($realtime - t_edge > realign_fb_max) realign_fb_max = $realtime - t_edge;
        end
    end

    // ---------------------------------------------------------------- checks
    // The lockdet window after a flag: phase within E_MAX_PS and fb counted exactly.
    task automatic check_after_lock();
        real e_max = 0.0;
        int  n0, n;
        @(e_tick);
        n0 = fb_rises;
        for (int i = 0; i < WINDOW; i++) begin
            @(e_tick);
            if (abs_real(e_ps) > e_max) e_max = abs_real(e_ps);
            if (lock !== 1'b1) begin
                miss($sformatf("lock fell %0d cycles after the flag", i));
                break;
            end
        end
        n = fb_rises - n0;
        value("e_max_ps", e_max);
        note($sformatf("|e| %0.2f ps and %0d fb edges in the %0d cycles after the flag",
                       e_max, n, WINDOW));
        if (e_max > E_MAX_PS)
            miss($sformatf("phase error %0.2f ps after the flag", e_max));
        if (n != WINDOW)
            miss($sformatf("%0d fb edges in the %0d cycles after the flag", n, WINDOW));
    endtask

    // Values that forked branches wait on live here, outside the tasks.
    real wait_limit_ps = 0.0;
    int  falls_before = 0, rises_before = 0;

    task automatic wait_lock_or_fail(input real limit_us);
        wait_limit_ps = limit_us * 1.0e6;
        fork
            wait (lock === 1'b1);
            wait (fail === 1'b1);
            #(wait_limit_ps);
        join_any
        disable fork;
    endtask

    function automatic real since_release_us(real t);
        return (t - t_release) * 1.0e-6;
    endfunction

    task automatic expect_lock();
        logic [15:0] code_reg;
        wait_lock_or_fail(lock_us - since_release_us($realtime));
        if (lock !== 1'b1) begin
            // a FAIL is reported with the case-wide checks
            repeat (2) @(negedge clk_ref);
            if (fail !== 1'b1)
                miss($sformatf("no lock within %0.1f us", lock_us));
            return;
        end
        value("lock_us", since_release_us($realtime));
        note($sformatf("lock at %0.2f us", since_release_us($realtime)));
        check_after_lock();
        reg_read(A_CODE, code_reg);
        note($sformatf("band %0d code %0.2f (target at %0.2f), %0d walks",
                       code_reg[5:0], code_reg[12:6] + code_reg[14] * 0.5 + code_reg[13] * 0.25,
                       code_of(int'(code_reg[5:0]), target_hz), walks));
        value("band", code_reg[5:0]);
        value("code", code_reg[12:6] + code_reg[14] * 0.5 + code_reg[13] * 0.25);
        if (centred) check_centred(int'(code_reg[5:0]));
    endtask

    // After the lock no reaching neighbour may offer more headroom when the
    // code lies outside the middle half of the range.
    task automatic check_centred(input int b);
        real h = headroom(b, target_hz);
        value("headroom", h);
        if (h < 16.0)
            for (int nb = b - 1; nb <= b + 1; nb += 2)
                if (reaches(nb, target_hz) && headroom(nb, target_hz) > h + 0.5)
                    miss($sformatf("locked at headroom %0.1f codes in band %0d; band %0d offers %0.1f",
                                   h, b, nb, headroom(nb, target_hz)));
    endtask

    int cyc_bound = 1 << 30;
    int cyc_fail = 0;
    int cause_read = -1;

    task automatic read_cause();
        logic [15:0] st;
        reg_read(A_STATUS, st);
        cause_read = int'(st[12:10]);
    endtask

    task automatic expect_fail();
        if (fail_cycles > 0) cyc_bound = fail_cycles;
        fork
            wait (fail === 1'b1);
            wait (cyc >= cyc_bound);
            #(bound_us * 1.0e6);
        join_any
        disable fork;
        if (fail !== 1'b1) begin
            miss((cyc >= cyc_bound) ? $sformatf("no FAIL within %0d reference cycles", cyc_bound)
                                    : $sformatf("no FAIL within %0.0f us", bound_us));
            return;
        end
        cyc_fail = cyc;
        read_cause();
        value("fail_cycles", cyc_fail);
        value("fail_us", since_release_us(t_fail));
        note($sformatf("FAIL cause %0d after %0d cycles (%0.2f us)", cause_read, cyc_fail,
                       since_release_us(t_fail)));
        if (cause != 0 && cause_read != cause)
            miss($sformatf("fail cause %0d, %0d expected", cause_read, cause));
        if (t_lock_first != NEVER)
            miss("lock flagged before the FAIL");
    endtask

    task automatic expect_no_lock();
        #(bound_us * 1.0e6 - ($realtime - t_release));
        if (t_lock_first != NEVER)
            miss($sformatf("lock flagged at %0.2f us", since_release_us(t_lock_first)));
        if (fail === 1'b1) read_cause();
        note($sformatf("no lock in %0.0f us%s", bound_us,
                       (fail === 1'b1) ? $sformatf(", FAIL cause %0d", cause_read) : ""));
    endtask

    // Forced runs from the gear shift on. Only the run-length rule may keep the
    // lock away, so every 256 cycles fb must count 256 and the integral must stay
    // within lock_window, and lockdet must reach the end of its windows.
    real t_runs = NEVER;
    bit  runs_on = 0;
    int  runs_cycles = 0, runs_fb0 = 0, runs_spans = 0, runs_spans_bad = 0, runs_count_bad = 0;
    int  runs_level_min = 1 << 30, runs_level_max = -1, runs_window_ends = 0;
    real runs_e_max = 0.0;

    always @(e_tick) if (runs_on) begin
        if (runs_cycles > 0 && runs_cycles % WINDOW == 0) begin
            runs_spans++;
            if (fb_rises - runs_fb0 != WINDOW) begin
                runs_spans_bad++;
                runs_count_bad = fb_rises - runs_fb0;
            end
        end
        if (runs_cycles % WINDOW == 0) runs_fb0 = fb_rises;
        runs_cycles++;
        if (int'(u_ctrl.level) < runs_level_min) runs_level_min = int'(u_ctrl.level);
        if (int'(u_ctrl.level) > runs_level_max) runs_level_max = int'(u_ctrl.level);
        if (abs_real(e_ps) > runs_e_max) runs_e_max = abs_real(e_ps);
    end

    always @(posedge clk_ref) if (runs_on && u_ctrl.win_end === 1'b1) runs_window_ends++;

    task automatic check_runs();
        if (!runs_on) begin
            miss("no gear shift, so the runs never started");
            return;
        end
        note($sformatf("runs of %0d every %0d decisions from %0.2f us: %0d lockdet windows ended, fb %0d in %0d of %0d spans of %0d cycles, level %0d to %0d quarter LSB, |e| up to %0.1f ps",
                       knobs.det_run_len, knobs.det_run_period, since_release_us(t_runs),
                       runs_window_ends, WINDOW, runs_spans - runs_spans_bad, runs_spans, WINDOW,
                       runs_level_min, runs_level_max, runs_e_max));
        value("window_ends", runs_window_ends);
        value("level_span", runs_level_max - runs_level_min);
        value("e_max_ps", runs_e_max);
        if (runs_spans < 2)
            miss($sformatf("%0d spans of %0d cycles after the switch", runs_spans, WINDOW));
        if (runs_spans_bad > 0)
            miss($sformatf("fb counted %0d in a span of %0d cycles (%0d of %0d spans off)",
                           runs_count_bad, WINDOW, runs_spans_bad, runs_spans));
        if (runs_level_max - runs_level_min > LOCK_WINDOW)
            miss($sformatf("the integral moved by %0d quarter LSB, more than lock_window",
                           runs_level_max - runs_level_min));
        if (runs_window_ends < 2)
            miss($sformatf("lockdet ended %0d windows, so the runs did not reach a window's last cycle",
                           runs_window_ends));
    endtask

    // --------------------------------------------------------- after the lock
    task automatic sweep_fb();
        logic [15:0] sticky;
        int falls0 = lock_falls;
        reg_read(A_STICKY, sticky);
        for (real s = 0.0; s < sweep_ps; s += sweep_step_ps) begin
            @(posedge clk_ref);
            knobs.fb_shift_ps = s;
        end
        for (real s = sweep_ps; s > -sweep_ps; s -= sweep_step_ps) begin
            @(posedge clk_ref);
            knobs.fb_shift_ps = s;
        end
        for (real s = -sweep_ps; s < 0.0; s += sweep_step_ps) begin
            @(posedge clk_ref);
            knobs.fb_shift_ps = s;
        end
        knobs.fb_shift_ps = 0.0;
        repeat (2 * WINDOW) @(posedge clk_ref);
        reg_read(A_STICKY, sticky);
        note($sformatf("fb swept +-%0.0f ps: %0d losses of lock, sticky %03b (count, walk, lost)",
                       sweep_ps, lock_falls - falls0, {sticky[5], sticky[1], sticky[0]}));
        if (lock_falls != falls0 || sticky[0]) miss("lock lost during the fb sweep");
        if (sticky[5]) miss("a wrong fb count during the fb sweep");
        if (lock !== 1'b1) miss("not locked after the fb sweep");
    endtask

    task automatic slip_one_cycle();
        logic [15:0] sticky;
        real t_slip;
        falls_before = lock_falls;
        rises_before = lock_rises;
        reg_read(A_STICKY, sticky);
        @(posedge clk_ref);
        knobs.ref_delay_ps += 1.0e12 / knobs.f_ref_hz;
        t_slip = $realtime;
        fork
            wait (lock_falls > falls_before);
            repeat (2 * WINDOW + 8) @(posedge clk_ref);
        join_any
        disable fork;
        if (lock_falls == falls_before) begin
            miss("one cycle slip not caught within two lockdet windows");
            return;
        end
        note($sformatf("slip caught after %0.2f us", ($realtime - t_slip) * 1e-6));
        reg_read(A_STICKY, sticky);
        if (!sticky[5]) miss("the slip did not set the wrong-count flag");
        fork
            wait (lock_rises > rises_before);
            wait (fail === 1'b1);
            #(lock_us * 1.0e6);
        join_any
        disable fork;
        if (lock_rises == rises_before)
            miss("no relock after the slip");
        else
            note($sformatf("relocked %0.2f us after the slip", ($realtime - t_slip) * 1e-6));
    endtask

    task automatic drift_up_and_back();
        real ramp_us = drift_span_hz / drift_rate;
        int  falls0 = lock_falls;
        #(10.0e6);
        knobs.drift_hz_per_us = drift_rate;
        #(ramp_us * 1.0e6);
        knobs.drift_hz_per_us = 0.0;
        #(20.0e6);
        knobs.drift_hz_per_us = -drift_rate;
        #(ramp_us * 1.0e6);
        knobs.drift_hz_per_us = 0.0;
        fork
            wait (lock === 1'b1);
            #(lock_us * 1.0e6);
        join_any
        disable fork;
        #(10.0e6);
        note($sformatf("drift of %0.1f MHz up and back: %0d losses of lock, %0d walks, %0d locks",
                       drift_span_hz * 1e-6, lock_falls - falls0, walks, lock_rises));
        if (lock !== 1'b1) miss("not locked after the drift");
        if (lock_rises < lock_falls + 1) miss("a loss of lock without a relock");
    endtask

    function automatic bit reads_below(int s, bit chop_state);
        real d = u_dcc.duty_in_pct + s * u_dcc.STEP_PCT;
        return chop_state ? (d - 50.0 - offset_pct < 0.0) : (d - 50.0 + offset_pct <= 0.0);
    endfunction

    function automatic logic [7:0] flip_field(int v);
        return {v < 0 ? 1'b1 : 1'b0, 7'((v < 0) ? -v : v)};
    endfunction

    task automatic trim_duty();
        logic [15:0] trim_reg, flips, sticky;
        int  l0 = -64, l1, s_exp;
        real duty;
        fork
            wait (status[9] === 1'b1);
            #(20.0e6);
        join_any
        disable fork;
        if (status[9] !== 1'b1) begin
            miss("duty trim not done within 20 us of the lock");
            return;
        end
        reg_read(A_TRIM, trim_reg);
        reg_read(A_FLIPS, flips);
        reg_read(A_STICKY, sticky);

        // flip codes the sensor model gives, and the trim they make
        for (int s = -63; s <= 63; s++) if (reads_below(s, 0)) l0 = s;
        l1 = (l0 < -63) ? -64 : l0;
        for (int s = (l0 < -63 ? -63 : l0) - 16; s <= (l0 < -63 ? -63 : l0) + 16; s++)
            if (s >= -63 && s <= 63 && reads_below(s, 1)) l1 = s;
        s_exp = (l0 + l1 + 1) >>> 1;
        if (s_exp > 63) s_exp = 63;
        if (s_exp < -63) s_exp = -63;
        duty = u_dcc.duty_out_pct;

        note($sformatf("input %0.2f %%, offset %0.2f %%: flips %0d and %0d, trim %0d sent as %07b, duty %0.3f %%",
                       duty_pct, offset_pct,
                       flips[7] ? -int'(flips[6:0]) : int'(flips[6:0]),
                       flips[15] ? -int'(flips[14:8]) : int'(flips[14:8]),
                       dcc_trim[6] ? -int'(dcc_trim[5:0]) : int'(dcc_trim[5:0]), dcc_trim, duty));
        value("duty_error_pct", duty - 50.0);
        if (flips[7:0] != flip_field(l0) || flips[15:8] != flip_field(l1))
            miss($sformatf("flip codes %h, expected %h", flips, {flip_field(l1), flip_field(l0)}));
        if (dcc_trim != {s_exp < 0 ? 1'b1 : 1'b0, 6'((s_exp < 0) ? -s_exp : s_exp)})
            miss($sformatf("trim %07b, expected %0d in sign-magnitude", dcc_trim, s_exp));
        if (trim_reg[6:0] != dcc_trim || trim_reg[7] || dcc_chop)
            miss("TRIM register or chop disagrees with the port after the search");
        if (sticky[4]) miss("the chop 1 search ran out of range");
        if (duty - 50.0 > u_dcc.STEP_PCT || 50.0 - duty > u_dcc.STEP_PCT)
            miss($sformatf("duty %0.3f %% after trim", duty));
    endtask

    task automatic first_count();
        logic [15:0] q = '0;
        while (q == 16'd0) reg_read(A_COUNT, q);
        value("count", q[11:0]);
        note($sformatf("first window counted %0d cnt edges (%0.1f to %0.1f from the model)",
                       q[11:0], count_lo, count_hi));
        if (real'(q[11:0]) < count_lo - 1.0 || real'(q[11:0]) > count_hi + 1.0)
            miss($sformatf("count %0d outside %0.1f to %0.1f", q[11:0], count_lo, count_hi));
    endtask

    // ------------------------------------------------------------- stimulus
    task automatic setup();
        rnm_pkg::reg_writes_t writes;
        writes = rnm_pkg::start_writes($rtoi(band_step * 16.0 + 0.5), gain,
                                       mode == "preset" || mode == "warm", preset_band, preset_code);
        if (mode == "warm")
            foreach (writes[i]) begin
                if (writes[i].addr == rnm_pkg::REG_CTRL) writes[i].data[4] = 1'b1;
                if (writes[i].addr == rnm_pkg::REG_PRESET) writes[i].data[14:13] = 2'(preset_frac);
            end
        bus_on = 1;
        foreach (writes[i]) reg_write(writes[i].addr, writes[i].data);
    endtask

    // a phase step of the reference during the search
    initial begin
        wait (released);
        wait (state_now() == ST_SEARCH);
        @(posedge clk_ref);
        knobs.ref_delay_ps += search_shift_ps;
    end

    // tracking entered with a phase error, with a frequency error and the
    // integral frozen so that the detector slips, or with forced runs
    initial begin
        wait (t_gear != NEVER);
        @(posedge clk_ref);
        if (at_gear == "phase") begin
            knobs.ref_delay_ps += gear_phase_ps;
        end else if (at_gear == "slip") begin
            knobs.f_ref_hz = knobs.f_ref_hz + gear_df_hz / 32.0;
        end else if (at_gear == "runs") begin
            knobs.det_mode = 4;
            t_runs = $realtime;
            runs_on = 1;
        end
    end

    // a warm start goes from the realign straight to tracking
    localparam int ST_ACQ = 5;
    bit saw_acq = 0;
    always @(posedge clk_ref) if (state_now() == ST_ACQ) saw_acq = 1;

    task automatic check_warm();
        logic [15:0] code_reg;
        if (saw_acq) miss("the warm start went through ACQ");
        reg_read(A_CODE, code_reg);
        if (code_reg[5:0] != 6'(preset_band))
            miss($sformatf("band %0d after the warm start, preset %0d", code_reg[5:0], preset_band));
    endtask

    task automatic run_case();
        if (after_lock == "count") first_count();
        if (expect_end == "fail") begin
            expect_fail();
        end else if (expect_end == "nolock") begin
            expect_no_lock();
            if (at_gear == "runs") check_runs();
        end else begin
            expect_lock();
            if (mode == "warm") check_warm();
            if (lock === 1'b1) begin
                case (after_lock)
                    "sweep": sweep_fb();
                    "slip":  slip_one_cycle();
                    "drift": drift_up_and_back();
                    "dcc":   trim_duty();
                    default: ;
                endcase
            end
        end
    endtask

    bit ended = 0;

    initial begin
        int errors;

        void'($value$plusargs("id=%s", id));
        void'($value$plusargs("params=%s", params));
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("expect=%s", expect_end));
        void'($value$plusargs("at_gear=%s", at_gear));
        void'($value$plusargs("after=%s", after_lock));
        void'($value$plusargs("target_hz=%f", target_hz));
        void'($value$plusargs("band_step=%f", band_step));
        void'($value$plusargs("preset_band=%d", preset_band));
        void'($value$plusargs("preset_code=%d", preset_code));
        void'($value$plusargs("preset_frac=%d", preset_frac));
        void'($value$plusargs("gain=%d", gain));
        void'($value$plusargs("cause=%d", cause));
        void'($value$plusargs("fail_cycles=%d", fail_cycles));
        void'($value$plusargs("bound_us=%f", bound_us));
        void'($value$plusargs("lock_us=%f", lock_us));
        void'($value$plusargs("search_shift_ps=%f", search_shift_ps));
        void'($value$plusargs("gear_phase_ps=%f", gear_phase_ps));
        void'($value$plusargs("gear_df_hz=%f", gear_df_hz));
        void'($value$plusargs("sweep_ps=%f", sweep_ps));
        void'($value$plusargs("drift_rate=%f", drift_rate));
        void'($value$plusargs("drift_span_hz=%f", drift_span_hz));
        void'($value$plusargs("duty=%f", duty_pct));
        void'($value$plusargs("offset=%f", offset_pct));
        void'($value$plusargs("count_lo=%f", count_lo));
        void'($value$plusargs("count_hi=%f", count_hi));
        void'($value$plusargs("walk_dir=%d", walk_dir));
        void'($value$plusargs("max_walks=%d", max_walks));
        void'($value$plusargs("judge_walks=%d", judge_walks));
        void'($value$plusargs("centred=%d", centred));
        void'($value$plusargs("check_loaded=%d", check_loaded));
        void'($value$plusargs("pre_window=%d", pre_window));
        void'($value$plusargs("trace=%d", trace));
        void'($value$plusargs("log=%s", log_path));
        void'($value$plusargs("gap_band=%d", knobs.gap_band));
        void'($value$plusargs("gap_hz=%f", knobs.gap_hz));
        void'($value$plusargs("det_run=%d", knobs.det_run_len));
        void'($value$plusargs("det_period=%d", knobs.det_run_period));

        errors = rnm_pkg::load_params(params);
        if (errors != 0) begin
            $display("RESULT %s MISS 1 the parameter file %s has %0d errors", id, params, errors);
            $finish;
        end
        if (log_path != "" && rnm_pkg::open_log(log_path) == 0)
            miss($sformatf("cannot open the model's log %s", log_path));
        knobs.f_ref_hz = target_hz / 32.0;
        u_dcc.set_input(duty_pct, offset_pct);

        // reference running, then the reset released between edges
        #1;
        start = 1'b1;
        repeat (4) @(posedge clk_ref);
        @(negedge clk_ref);
        rst_n = 1'b1;
        t_release = $realtime;
        released = 1;
        repeat (3) @(negedge clk_ref);

        fork
            begin
                setup();
                run_case();
                ended = 1;
            end
            #((bound_us + 1.0) * 1.0e6 - ($realtime - t_release));
        join_any
        disable fork;
        if (!ended)
            miss($sformatf("the case did not end within its bound of %0.0f us", bound_us));

        // case-wide checks
        if (fail === 1'b1 && expect_end == "lock") begin
            read_cause();
            miss($sformatf("FAIL (cause %0d) at %0.2f us", cause_read, since_release_us(t_fail)));
        end
        if (walk_dir != 0 && first_walk != walk_dir)
            miss($sformatf("first walk %0d bands, %0d expected", first_walk, walk_dir));
        if (max_walks >= 0 && walks > max_walks)
            miss($sformatf("%0d walks, at most %0d expected", walks, max_walks));
        if (check_loaded && walks > 0 && loaded_checks == 0)
            miss("no realign seen after a walk");
        if (walk_dir != 0 && t_first_walk != NEVER)
            note($sformatf("first walk %0d at %0.2f us", first_walk, since_release_us(t_first_walk)));
        value("walks", walks);
        value("walks_bad", walks_bad);
        value("walks_centring", walks_centring);
        if (realigns > 0) begin
            value("realign_fb_min_ps", realign_fb_min);
            value("realign_fb_max_ps", realign_fb_max);
        end
        if (rnm_pkg::failures != 0) begin
            miss($sformatf("%0d model assertions", rnm_pkg::failures));
            misses += rnm_pkg::failures - 1;
        end

        $display("RESULT %s %s %0d %s", id, (misses == 0) ? "pass" : "MISS", misses, summary);
        $finish;
    end

endmodule
