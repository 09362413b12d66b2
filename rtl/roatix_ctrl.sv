// Logic of the Roatix PLL: loop filter, band search and walks, sequencer,
// lock detector, duty-cycle trim and register block, all on the reference
// clock except the cnt and fb counters inside fcal and lockdet. rst_n resets
// everything at once and is released two reference edges after it rises.

module roatix_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        cnt,
    input  logic        early,
    input  logic        dcc_dec,
    output logic [5:0]  band,
    output logic [63:0] fine,
    output logic [1:0]  fine_frac,
    output logic        div_rst_n,
    output logic        gear,
    output logic [6:0]  dcc_trim,
    output logic        dcc_chop,
    output logic        en_bias,
    output logic        en_dco,
    output logic        en_div,
    output logic        lock,
    output logic        fail,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata
);

    // reset release, synchronised to the reference
    logic [1:0] rst_sync;
    logic       rst_ref_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end
    assign rst_ref_n = rst_sync[1];

    // register fields
    logic        preset_mode, preset_warm, dcc_en, dcc_manual, dcc_free;
    logic [2:0]  kp_acq, kp_trk;
    logic [3:0]  ki_acq, ki_trk;
    logic [5:0]  preset_band;
    logic [6:0]  preset_code;
    logic [1:0]  preset_frac;
    logic [9:0]  band_step, acq_min;
    logic [6:0]  manual_trim;
    logic [3:0]  dcc_settle;
    logic [7:0]  bias_wait;
    logic [5:0]  dco_wait;
    logic [12:0] watchdog;
    logic [2:0]  lock_window;

    // loop filter
    logic [6:0] code;
    logic [8:0] level;
    logic       sat, filter_load;
    logic [6:0] filter_preset;
    logic [1:0] filter_frac;

    // The gains in use are registered here, a cycle after the gear changes,
    // so the filter's own gear mux drops out of its longest path.
    logic [2:0] kp_now;
    logic [3:0] ki_now;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            kp_now <= 3'd0;
            ki_now <= 4'd15;
        end else begin
            kp_now <= gear ? kp_trk : kp_acq;
            ki_now <= gear ? ki_trk : ki_acq;
        end
    end

    dlf u_dlf (
        .clk         (clk_ref),
        .rst_n       (!filter_load),
        .early       (early),
        .gear        (1'b0),
        .preset      (filter_preset),
        .preset_frac (filter_frac),
        .kp_acq      (kp_now),
        .kp_trk      (3'd0),
        .ki_acq      (ki_now),
        .ki_trk      (4'd15),
        .fine        (fine),
        .code        (code),
        .frac        (fine_frac),
        .level       (level),
        .sat         (sat)
    );

    // band search and walks
    logic        hold, search_start, watch, sat_watch, centre_req, clear_walks;
    logic        search_done, walk, walked_back, walk_centre, centre_ok, walk_fail;
    logic [6:0]  walk_code;
    logic [2:0]  walk_cause, walks;
    logic [11:0] count;

    fcal u_fcal (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .cnt_rst_n    (rst_n),
        .cnt          (cnt),
        .hold         (hold),
        .preset_band  (preset_band),
        .search_start (search_start),
        .watch        (watch),
        .sat_watch    (sat_watch),
        .centre_req   (centre_req),
        .clear_walks  (clear_walks),
        .sat          (sat),
        .level        (level),
        .band_step    (band_step),
        .band         (band),
        .search_done  (search_done),
        .walk         (walk),
        .walk_code    (walk_code),
        .walked_back  (walked_back),
        .walk_centre  (walk_centre),
        .centre_ok    (centre_ok),
        .fail         (walk_fail),
        .fail_cause   (walk_cause),
        .count        (count),
        .walks        (walks)
    );

    // lock detector
    logic       lock_run, lock_seek, win_end, win_good, count_bad;
    logic [8:0] fb_count;

    lockdet u_lockdet (
        .clk       (clk_ref),
        .rst_n     (rst_ref_n),
        .fb_rst_n  (rst_n),
        .fb        (fb),
        .early     (early),
        .run       (lock_run),
        .seek      (lock_seek),
        .level     (level),
        .window    (lock_window),
        .win_end   (win_end),
        .win_good  (win_good),
        .count_bad (count_bad),
        .fb_count  (fb_count)
    );

    // sequencer
    logic [3:0] state;
    logic [2:0] fail_cause;
    logic       lock_lost;

    seq u_seq (
        .clk           (clk_ref),
        .rst_n         (rst_ref_n),
        .preset_mode   (preset_mode),
        .preset_code   (preset_code),
        .preset_frac   (preset_frac),
        .preset_warm   (preset_warm),
        .bias_wait     (bias_wait),
        .dco_wait      (dco_wait),
        .acq_min       (acq_min),
        .watchdog      (watchdog),
        .early         (early),
        .level         (level),
        .sat           (sat),
        .search_done   (search_done),
        .walk          (walk),
        .walk_code     (walk_code),
        .walk_fail     (walk_fail),
        .walk_cause    (walk_cause),
        .centre_ok     (centre_ok),
        .win_end       (win_end),
        .win_good      (win_good),
        .count_bad     (count_bad),
        .state         (state),
        .en_bias       (en_bias),
        .en_dco        (en_dco),
        .en_div        (en_div),
        .div_rst_n     (div_rst_n),
        .gear          (gear),
        .lock          (lock),
        .fail          (fail),
        .fail_cause    (fail_cause),
        .hold          (hold),
        .search_start  (search_start),
        .watch         (watch),
        .sat_watch     (sat_watch),
        .centre_req    (centre_req),
        .clear_walks   (clear_walks),
        .lock_run      (lock_run),
        .lock_seek     (lock_seek),
        .lock_lost     (lock_lost),
        .filter_load   (filter_load),
        .filter_preset (filter_preset),
        .filter_frac   (filter_frac)
    );

    // duty-cycle trim
    logic       dcc_busy, dcc_done, dcc_miss;
    logic [7:0] flip0, flip1;

    dcc_trim u_dcc_trim (
        .clk         (clk_ref),
        .rst_n       (rst_ref_n),
        .enable      (dcc_en && !dcc_manual),
        .go          (lock || dcc_free),
        .manual      (dcc_manual),
        .manual_trim (manual_trim),
        .settle      (dcc_settle),
        .dec         (dcc_dec),
        .trim        (dcc_trim),
        .chop        (dcc_chop),
        .busy        (dcc_busy),
        .done        (dcc_done),
        .miss        (dcc_miss),
        .flip0       (flip0),
        .flip1       (flip1)
    );

    regs u_regs (
        .clk          (clk_ref),
        .rst_n        (rst_ref_n),
        .addr         (addr),
        .wdata        (wdata),
        .we           (we),
        .re           (re),
        .rdata        (rdata),
        .preset_mode  (preset_mode),
        .preset_warm  (preset_warm),
        .dcc_en       (dcc_en),
        .dcc_manual   (dcc_manual),
        .dcc_free     (dcc_free),
        .kp_acq       (kp_acq),
        .kp_trk       (kp_trk),
        .ki_acq       (ki_acq),
        .ki_trk       (ki_trk),
        .preset_band  (preset_band),
        .preset_code  (preset_code),
        .preset_frac  (preset_frac),
        .band_step    (band_step),
        .acq_min      (acq_min),
        .manual_trim  (manual_trim),
        .dcc_settle   (dcc_settle),
        .bias_wait    (bias_wait),
        .dco_wait     (dco_wait),
        .watchdog     (watchdog),
        .lock_window  (lock_window),
        .state        (state),
        .lock         (lock),
        .fail         (fail),
        .gear         (gear),
        .sat          (sat),
        .dcc_busy     (dcc_busy),
        .dcc_done     (dcc_done),
        .fail_cause   (fail_cause),
        .walks        (walks),
        .band         (band),
        .code         (code),
        .frac         (fine_frac),
        .count        (count),
        .fb_count     (fb_count),
        .trim         (dcc_trim),
        .chop         (dcc_chop),
        .flip0        (flip0),
        .flip1        (flip1),
        .ev_lock_lost (lock_lost),
        .ev_walk      (walk),
        .ev_walk_back (walked_back),
        .ev_centre    (walk_centre),
        .ev_dcc_miss  (dcc_miss),
        .ev_count_bad (win_end && count_bad),
        .ev_sat       (sat)
    );

endmodule
