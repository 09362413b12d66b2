// Counter frequency detector and band control. A Gray counter in the cnt domain
// (f_DCO/16) crosses through a two-flop synchroniser, and each window counts its
// edges over 512 reference cycles (1024 at 4.000 GHz, 3.9 MHz a count). The search
// sets the band MSB first, one window a bit; afterwards the windows run back to
// back, add up the phase slipped since acquisition began, and walk the band on two
// counts either way, as do the integral's rail and the centring request. A walk
// past either end band, or a second walk back, raises fail.

module fcal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cnt_rst_n,     // raw reset for the cnt-domain counter
    input  logic        cnt,

    input  logic        hold,          // band follows preset_band
    input  logic [5:0]  preset_band,
    input  logic        search_start,
    input  logic        watch,         // windows run and may walk
    input  logic        sat_watch,     // the integral's rail may walk
    input  logic        centre_req,
    input  logic        clear_walks,

    input  logic        sat,
    input  logic [8:0]  level,         // integral in quarter LSB, 0..256
    input  logic [9:0]  band_step,     // fine codes, 6.4 fixed point

    output logic [5:0]  band,
    output logic        search_done,
    output logic        walk,
    output logic [6:0]  walk_code,
    output logic        walked_back,
    output logic        walk_centre,
    output logic        centre_ok,
    output logic        fail,
    output logic [2:0]  fail_cause,
    output logic [11:0] count,
    output logic [2:0]  walks
);

    localparam int CW = 12;
    localparam int SETTLE = 8;
    localparam int WINDOW = 512;
    localparam logic [CW-1:0] TARGET = CW'(1024);
    localparam logic [9:0] LAST = 10'(SETTLE + WINDOW - 1);

    localparam logic [2:0] CAUSE_ABOVE = 3'd1;   // reference above the range
    localparam logic [2:0] CAUSE_BELOW = 3'd2;   // reference below the range
    localparam logic [2:0] CAUSE_BACK  = 3'd3;

    // cnt-domain counter and its synchroniser
    logic [CW-1:0] gray, gray_s1, gray_s2, bin_now;

    gray_counter #(.WIDTH(CW)) u_count (.clk(cnt), .rst_n(cnt_rst_n), .gray(gray));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_s1 <= '0;
            gray_s2 <= '0;
        end else begin
            gray_s1 <= gray;
            gray_s2 <= gray_s1;
        end
    end

    function automatic logic [CW-1:0] gray_to_binary(input logic [CW-1:0] g);
        logic [CW-1:0] b;
        b[CW-1] = g[CW-1];
        for (int i = CW - 2; i >= 0; i--)
            b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    // the conversion is a chain of XORs, so it gets a register of its own
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bin_now <= '0;
        else
            bin_now <= gray_to_binary(gray_s2);
    end

    // window: SETTLE cycles, then 512 between the two snapshots; while
    // watching, each window starts where the last one ended
    logic          wrun;
    logic [9:0]    wtime;
    logic [CW-1:0] start_bin, count_now;
    logic          win_done, fast, slow;

    assign count_now = bin_now - start_bin;
    assign win_done  = wrun && (wtime == LAST);
    assign fast      = count_now >= TARGET + CW'(2);
    assign slow      = count_now <= TARGET - CW'(2);

    // Phase slipped since the first window, in counts: the windows telescope,
    // so their sum carries one count of quantisation however many there are.
    // A loop that pulls in moves its phase by well under one count (4 ns), so
    // two counts either way say that the band does not reach. Each window is
    // judged from the COUNT register a cycle after its end, to keep the
    // subtraction out of the walk's path.
    logic       judge;
    logic [1:0] slip;                  // -1..1, two's complement
    logic [2:0] slip_sum;
    logic       slip_fast, slip_slow;

    assign slip_sum  = {slip[1], slip} + ((count == TARGET + CW'(1)) ? 3'b001
                                        : (count == TARGET - CW'(1)) ? 3'b111 : 3'b000);
    assign slip_fast = (count >= TARGET + CW'(2)) || slip_sum == 3'b010;
    assign slip_slow = (count <= TARGET - CW'(2)) || slip_sum == 3'b110;

    // search state
    logic          searching;
    logic [2:0]    bitpos;
    logic [5:0]    result, kept, pick;
    logic          keep;

    assign keep = count_now >= TARGET;
    assign kept = keep ? band : result;

    // last band measured, or its neighbour toward the target when the count
    // was two or more off
    always_comb begin
        pick = band;
        if (fast && band != 6'd63)
            pick = band + 6'd1;
        else if (slow && band != 6'd0)
            pick = band - 6'd1;
    end

    // Rail time before a lock: acquisition swings the integral onto a rail
    // for as long as it takes to pull in the realign's phase, a few hundred
    // cycles at most, so only 512 cycles on a rail in all walk there. In lock
    // a rail walks at once.
    logic [8:0] rail_time;
    logic       rail_held;

    assign rail_held = sat && (!watch || rail_time == 9'd511);

    // Centring toward mid-range is judged on the integral settled in tracking, in
    // quarter LSB.
    // The walk must raise min(c, 64 - c) by more than a quarter LSB, so that
    // the rounding of level cannot turn it into a loss.
    logic [8:0]  step_q;
    logic [10:0] twice_level;
    logic        centre_down, centre_up, centred;

    assign step_q      = 9'((11'(band_step) + 11'd2) >> 2);
    assign twice_level = {1'b0, level, 1'b0};
    assign centre_down = (level < 9'd64) && (band != 6'd0) && (step_q != 9'd0)
                         && (twice_level + 11'(step_q) + 11'd1 < 11'd256);
    assign centre_up   = (level > 9'd192) && (band != 6'd63) && (step_q != 9'd0)
                         && (twice_level > 11'd257 + 11'(step_q));
    assign centre_ok   = !centred && (centre_down || centre_up);

    // walk requests; up = band + 1 = more capacitance = lower frequency
    logic req, req_up, req_centre, req_count;

    always_comb begin
        req        = 1'b0;
        req_up     = 1'b0;
        req_centre = 1'b0;
        req_count  = 1'b0;
        if (!walk && !fail) begin
            if (watch && judge && (slip_fast || slip_slow)) begin
                req       = 1'b1;
                req_up    = slip_fast;
                req_count = 1'b1;
            end else if (sat_watch && rail_held) begin
                req    = 1'b1;
                req_up = level >= 9'd128;
            end else if (centre_req && centre_ok) begin
                req        = 1'b1;
                req_up     = centre_up;
                req_centre = 1'b1;
            end
        end
    end

    // Integral after the walk, rounded to a whole code. A rail or centring
    // walk shifts it by the band step, so the frequency stays put. A counter
    // walk comes from a loop that slips, whose integral means nothing: the
    // target lies past the old band's edge, so it restarts half a band step
    // inside the new band's matching edge.
    logic [9:0] level_up, level_dn, level_new, half_q;

    assign half_q    = 10'(step_q >> 1);
    assign level_up  = req_count ? 10'd256 - half_q
                     : (level > step_q) ? 10'(level) - 10'(step_q) : 10'd0;
    assign level_dn  = req_count ? half_q
                     : (10'(level) + 10'(step_q) > 10'd256) ? 10'd256
                                                           : 10'(level) + 10'(step_q);
    assign level_new = req_up ? level_up : level_dn;

    // the band moves one edge after the walk pulse, once seq holds the divider
    logic have_last, last_up, backed;
    logic [5:0] band_target;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= 6'd32;
            wrun        <= 1'b0;
            wtime       <= '0;
            start_bin   <= '0;
            count       <= '0;
            slip        <= '0;
            judge       <= 1'b0;
            rail_time   <= '0;
            searching   <= 1'b0;
            bitpos      <= '0;
            result      <= '0;
            search_done <= 1'b0;
            walk        <= 1'b0;
            walk_code   <= 7'd32;
            walked_back <= 1'b0;
            walk_centre <= 1'b0;
            centred     <= 1'b0;
            fail        <= 1'b0;
            fail_cause  <= '0;
            have_last   <= 1'b0;
            last_up     <= 1'b0;
            backed      <= 1'b0;
            walks       <= '0;
            band_target <= '0;
        end else begin
            if (walk)
                band <= band_target;
            search_done <= 1'b0;
            walk        <= 1'b0;
            walked_back <= 1'b0;
            walk_centre <= 1'b0;
            fail        <= 1'b0;
            judge       <= 1'b0;

            if (!watch || walk)
                rail_time <= '0;
            else if (sat && rail_time != 9'd511)
                rail_time <= rail_time + 9'd1;

            // window timing
            if (wrun) begin
                wtime <= win_done ? '0 : wtime + 10'd1;
                if (wtime == 10'(SETTLE - 1))
                    start_bin <= bin_now;
                if (win_done)
                    count <= count_now;
            end

            if (search_start) begin
                searching <= 1'b1;
                bitpos    <= 3'd5;
                result    <= '0;
                band      <= 6'b100000;
                wrun      <= 1'b1;
                wtime     <= '0;
            end else if (hold) begin
                band      <= preset_band;
                wrun      <= 1'b0;
                searching <= 1'b0;
            end else if (searching) begin
                if (win_done) begin
                    if (bitpos == 3'd0) begin
                        searching   <= 1'b0;
                        wrun        <= 1'b0;
                        search_done <= 1'b1;
                        band        <= pick;
                    end else begin
                        result <= kept;
                        bitpos <= bitpos - 3'd1;
                        band   <= kept | (6'd1 << (bitpos - 3'd1));
                    end
                end
            end else begin
                wrun <= watch && !walk;
                if (!wrun) begin
                    wtime <= '0;
                    slip  <= '0;
                end else begin
                    if (win_done) begin
                        wtime     <= 10'(SETTLE);
                        start_bin <= bin_now;
                        judge     <= 1'b1;
                    end
                    if (judge)
                        slip <= slip_sum[1:0];
                end
            end

            // walks
            if (req) begin
                if (req_up ? (band == 6'd63) : (band == 6'd0)) begin
                    fail       <= 1'b1;
                    fail_cause <= req_up ? CAUSE_BELOW : CAUSE_ABOVE;
                end else if (!req_centre && have_last && (req_up != last_up) && backed) begin
                    fail       <= 1'b1;
                    fail_cause <= CAUSE_BACK;
                end else begin
                    band_target <= req_up ? band + 6'd1 : band - 6'd1;
                    walk        <= 1'b1;
                    walk_code   <= 7'((level_new + 10'd2) >> 2);
                    wrun        <= 1'b0;
                    if (req_centre) begin
                        centred     <= 1'b1;
                        walk_centre <= 1'b1;
                    end else begin
                        have_last <= 1'b1;
                        last_up   <= req_up;
                        if (have_last && (req_up != last_up)) begin
                            backed      <= 1'b1;
                            walked_back <= 1'b1;
                        end
                        if (walks != 3'd7)
                            walks <= walks + 3'd1;
                    end
                end
            end

            if (clear_walks) begin
                have_last <= 1'b0;
                backed    <= 1'b0;
                centred   <= 1'b0;
                walks     <= '0;
            end
        end
    end

endmodule
