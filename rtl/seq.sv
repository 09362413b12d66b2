// Start-up and lock sequencer. After reset it enables the bias, then the DCO
// and divider, runs the band search (or takes the preset band), realigns the
// divider to the reference, and acquires with the filter's acquisition gains
// until the decisions toggle, then shifts to tracking and loads the filter with
// the integral's mean over that calm window. A warm start (preset mode with
// preset_warm) goes from the realign straight to tracking with the preset code
// and fraction loaded. At lockdet's first good
// window it either makes the centring walk or flags lock. A walk or a wrong fb
// count sends the loop back through realign and acquisition, and a watchdog
// ends in fail when no lock comes in time.

module seq (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        preset_mode,
    input  logic [6:0]  preset_code,
    input  logic [1:0]  preset_frac,
    input  logic        preset_warm,
    input  logic [7:0]  bias_wait,
    input  logic [5:0]  dco_wait,
    input  logic [9:0]  acq_min,
    input  logic [12:0] watchdog,

    input  logic        early,
    input  logic [8:0]  level,
    input  logic        sat,

    input  logic        search_done,
    input  logic        walk,
    input  logic [6:0]  walk_code,
    input  logic        walk_fail,
    input  logic [2:0]  walk_cause,
    input  logic        centre_ok,

    input  logic        win_end,
    input  logic        win_good,
    input  logic        count_bad,

    output logic [3:0]  state,
    output logic        en_bias,
    output logic        en_dco,
    output logic        en_div,
    output logic        div_rst_n,
    output logic        gear,
    output logic        lock,
    output logic        fail,
    output logic [2:0]  fail_cause,

    output logic        hold,
    output logic        search_start,
    output logic        watch,
    output logic        sat_watch,
    output logic        centre_req,
    output logic        clear_walks,
    output logic        lock_run,
    output logic        lock_seek,
    output logic        lock_lost,
    output logic        filter_load,
    output logic [6:0]  filter_preset,
    output logic [1:0]  filter_frac
);

    localparam logic [3:0] RESET   = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] DCO     = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] REALIGN = 4'd4;
    localparam logic [3:0] ACQ     = 4'd5;
    localparam logic [3:0] TRACK   = 4'd6;
    localparam logic [3:0] LOCK    = 4'd7;
    localparam logic [3:0] FAIL    = 4'd8;

    localparam logic [2:0] CAUSE_WATCHDOG = 3'd4;
    localparam int CALM_BITS = 5;
    localparam int TOGGLE_CYCLES = 1 << CALM_BITS;
    localparam int TOGGLE_RUN = 4;
    localparam logic [6:0] MID = 7'd32;

    logic [9:0]  timer, timer_next;
    logic [12:0] wd;
    logic        wd_fire;
    logic [3:0]  state_next;
    logic [6:0]  realign_code, realign_next;
    logic        gear_point;
    logic        warm;                  // the realign of a warm start

    // decisions toggling: runs of at most 4 for the last 32 cycles
    logic                 early_prev;
    logic [2:0]           run_len, run_next;
    logic                 calm_cycle;
    logic [CALM_BITS-1:0] calm;
    logic                 calm_full;

    // The integral's mean over a calm window is what tracking starts from,
    // because ACQ's limit cycle leaves the integral up to about an LSB away
    // from it at any one edge. Each window of TOGGLE_CYCLES calm cycles sums level
    // and keeps the rounded mean. While acq_min holds the shift back, later
    // windows replace it.
    logic [CALM_BITS+8:0] level_sum, level_sum_next;
    logic [8:0]           level_mean;
    logic                 mean_load;

    // In ACQ's limit cycle the phase crosses zero between the last decision
    // of a run and the first of the next. The shift waits for the cycle from
    // which, with the shorter of the last two runs each way, the load two
    // edges later comes right after such a crossing, so tracking starts with
    // the phase in as well as the code. The shorter run is taken because a
    // load one edge early leaves less phase than one a whole edge late, at
    // the top of the next run. A ring too irregular to predict shifts at most
    // 7 cycles late.
    logic [2:0]           early_last, early_before, late_last, late_before;
    logic [2:0]           len_early, len_late, len_this, len_other;
    logic                 run_over, zero_ahead, calm_point;
    logic [2:0]           zero_wait;

    assign run_next = (early != early_prev) ? 3'd1
                    : (run_len == 3'd7)    ? run_len
                    : run_len + 3'd1;

    // Within a few codes of a rail the clamp cuts the P term on one side and
    // the runs stay long although the phase is in, so acquisition also ends
    // after 512 cycles, once the integral has been off its rails for 64
    // (right after a rail it is still codes away from where it settles).
    // lockdet still has to see a clean window.
    logic [5:0] off_rail;

    assign calm_cycle     = (state == ACQ) && (run_next <= 3'(TOGGLE_RUN));
    assign level_sum_next = level_sum + (CALM_BITS + 9)'(level);
    assign calm_point     = (timer >= acq_min) && calm_full;
    assign gear_point     = (calm_point && (zero_ahead || zero_wait == 3'd7))
                            || ((timer >= acq_min) && timer[9] && off_rail == 6'd63);

    // a run end two decisions ahead, the run in progress first
    assign len_early      = (early_last < early_before) ? early_last : early_before;
    assign len_late       = (late_last < late_before) ? late_last : late_before;
    assign len_this       = early_prev ? len_early : len_late;
    assign len_other      = early_prev ? len_late : len_early;
    assign run_over       = run_len >= len_this;
    assign zero_ahead     = run_over ? (len_other == 3'd2 || (len_other == 3'd1 && len_this == 3'd1))
                                     : (4'(run_len) + 4'd2 == 4'(len_this)
                                        || (4'(run_len) + 4'd1 == 4'(len_this) && len_other == 3'd1));
    assign wd_fire    = (watchdog != '0) && (wd >= watchdog)
                        && (state != LOCK) && (state != FAIL);

    always_comb begin
        state_next   = state;
        realign_next = realign_code;
        centre_req   = 1'b0;
        case (state)
            RESET:
                state_next = BIAS;
            BIAS:
                if (timer >= 10'(bias_wait))
                    state_next = DCO;
            DCO:
                if (timer >= 10'(dco_wait)) begin
                    if (preset_mode) begin
                        state_next   = REALIGN;
                        realign_next = preset_code;
                    end else begin
                        state_next = SEARCH;
                    end
                end
            SEARCH:
                if (search_done) begin
                    state_next   = REALIGN;
                    realign_next = MID;
                end
            REALIGN:
                if (timer == 10'd3)
                    state_next = warm ? TRACK : ACQ;
            ACQ, TRACK, LOCK:
                if (walk_fail) begin
                    state_next = FAIL;
                end else if (walk) begin
                    state_next   = REALIGN;
                    realign_next = walk_code;
                end else if (state == ACQ) begin
                    if (gear_point)
                        state_next = TRACK;
                end else if (state == TRACK) begin
                    if (win_end && win_good) begin
                        if (centre_ok)
                            centre_req = 1'b1;
                        else
                            state_next = LOCK;
                    end
                end else if (win_end && count_bad) begin
                    state_next   = REALIGN;
                    realign_next = 7'((10'(level) + 10'd2) >> 2);
                end
            default:
                state_next = FAIL;
        endcase
        if (wd_fire) begin
            state_next = FAIL;
            centre_req = 1'b0;
        end
        if (state == FAIL)
            state_next = FAIL;
    end

    // the preset start skips the divider's hold: the release is its realign
    always_comb begin
        if (state_next != state)
            timer_next = (state_next == REALIGN && state == DCO) ? 10'd2 : 10'd0;
        else
            timer_next = (timer == 10'h3FF) ? timer : timer + 10'd1;
    end

    assign hold         = (state == RESET) || (state == BIAS) || (state == DCO);
    assign search_start = (state == DCO) && (state_next == SEARCH);
    assign watch        = (state == ACQ) || (state == TRACK);
    assign sat_watch    = watch || (state == LOCK);
    assign clear_walks  = (state == TRACK) && (state_next == LOCK);
    assign lock_run     = (state == TRACK) || (state == LOCK);
    assign lock_seek    = state == TRACK;
    assign lock_lost    = (state == LOCK) && (state_next != LOCK);
    assign filter_load  = hold || (state == SEARCH) || (state == REALIGN) || mean_load;

    logic [6:0] mean_code;
    logic [1:0] mean_frac;

    assign {mean_code, mean_frac} = level_mean;
    assign filter_frac = (state == TRACK || warm) ? mean_frac : 2'b00;

    always_comb begin
        case (state)
            SEARCH:  filter_preset = MID;
            REALIGN: filter_preset = realign_code;
            TRACK:   filter_preset = mean_code;
            default: filter_preset = preset_code;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            wd           <= '0;
            realign_code <= MID;
            early_prev   <= 1'b0;
            run_len      <= '0;
            calm         <= '0;
            calm_full    <= 1'b0;
            level_sum    <= '0;
            level_mean   <= '0;
            mean_load    <= 1'b0;
            warm         <= 1'b0;
            early_last   <= '0;
            early_before <= '0;
            late_last    <= '0;
            late_before  <= '0;
            zero_wait    <= '0;
            off_rail     <= '0;
            en_bias      <= 1'b0;
            en_dco       <= 1'b0;
            en_div       <= 1'b0;
            div_rst_n    <= 1'b0;
            gear         <= 1'b0;
            lock         <= 1'b0;
            fail         <= 1'b0;
            fail_cause   <= '0;
        end else begin
            state        <= state_next;
            timer        <= timer_next;
            realign_code <= realign_next;
            early_prev   <= early;
            run_len      <= run_next;

            warm <= (state_next == REALIGN) && ((state == DCO && preset_warm) || warm);

            // calm windows and the integral's mean over each
            if (!calm_cycle) begin
                calm      <= '0;
                calm_full <= 1'b0;
                level_sum <= '0;
            end else if (calm == '1) begin
                calm       <= '0;
                calm_full  <= 1'b1;
                level_sum  <= '0;
                level_mean <= 9'((level_sum_next + (CALM_BITS + 9)'(TOGGLE_CYCLES / 2)) >> CALM_BITS);
            end else begin
                calm      <= calm + 1'b1;
                level_sum <= level_sum_next;
            end
            // a warm start tracks from the preset
            if (state == DCO && state_next == REALIGN && preset_warm)
                level_mean <= {preset_code, preset_frac};

            if (state == ACQ && calm_point && zero_wait != 3'd7)
                zero_wait <= zero_wait + 3'd1;
            else if (!(state == ACQ && calm_point))
                zero_wait <= '0;

            if (run_next == 3'd1) begin
                if (early_prev) begin
                    early_last   <= run_len;
                    early_before <= early_last;
                end else begin
                    late_last   <= run_len;
                    late_before <= late_last;
                end
            end

            // The mean is loaded in TRACK's first cycle: the gains in use follow
            // gear a cycle late, so that cycle would still take an ACQ step.
            mean_load <= (state_next == TRACK) && ((state == ACQ && calm_full) || warm);

            if (sat)
                off_rail <= '0;
            else if (off_rail != 6'd63)
                off_rail <= off_rail + 6'd1;

            if (state_next == LOCK || state_next == FAIL)
                wd <= '0;
            else if (wd != 13'h1FFF)
                wd <= wd + 13'd1;

            en_bias   <= state_next != RESET;
            en_dco    <= (state_next != RESET) && (state_next != BIAS);
            en_div    <= (state_next != RESET) && (state_next != BIAS);
            div_rst_n <= !((state_next == RESET) || (state_next == BIAS) || (state_next == DCO)
                           || (state_next == REALIGN && timer_next < 10'd2));
            if (state_next == TRACK || state_next == LOCK)
                gear <= 1'b1;
            else if (state_next != FAIL)
                gear <= 1'b0;
            lock <= state_next == LOCK;

            if (state != FAIL && state_next == FAIL) begin
                fail       <= 1'b1;
                fail_cause <= wd_fire ? CAUSE_WATCHDOG : walk_cause;
            end
        end
    end

endmodule
