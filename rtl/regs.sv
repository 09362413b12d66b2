// Register block of roatix_ctrl, synchronous to the reference. Addresses 0 to
// 7 are written with we; 8 to 14 read the loop's state. A read with re loads
// rdata at that edge and, at address 10, clears the sticky flags.

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic        re,
    output logic [15:0] rdata,

    // fields
    output logic        preset_mode,
    output logic        preset_warm,
    output logic        dcc_en,
    output logic        dcc_manual,
    output logic        dcc_free,
    output logic [2:0]  kp_acq,
    output logic [2:0]  kp_trk,
    output logic [3:0]  ki_acq,
    output logic [3:0]  ki_trk,
    output logic [5:0]  preset_band,
    output logic [6:0]  preset_code,
    output logic [1:0]  preset_frac,
    output logic [9:0]  band_step,
    output logic [9:0]  acq_min,
    output logic [6:0]  manual_trim,
    output logic [3:0]  dcc_settle,
    output logic [7:0]  bias_wait,
    output logic [5:0]  dco_wait,
    output logic [12:0] watchdog,
    output logic [2:0]  lock_window,

    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        fail,
    input  logic        gear,
    input  logic        sat,
    input  logic        dcc_busy,
    input  logic        dcc_done,
    input  logic [2:0]  fail_cause,
    input  logic [2:0]  walks,
    input  logic [5:0]  band,
    input  logic [6:0]  code,
    input  logic [1:0]  frac,
    input  logic [11:0] count,
    input  logic [8:0]  fb_count,
    input  logic [6:0]  trim,
    input  logic        chop,
    input  logic [7:0]  flip0,
    input  logic [7:0]  flip1,

    // sticky events
    input  logic        ev_lock_lost,
    input  logic        ev_walk,
    input  logic        ev_walk_back,
    input  logic        ev_centre,
    input  logic        ev_dcc_miss,
    input  logic        ev_count_bad,
    input  logic        ev_sat
);

    localparam logic [3:0] A_CTRL      = 4'd0;
    localparam logic [3:0] A_GAIN      = 4'd1;
    localparam logic [3:0] A_PRESET    = 4'd2;
    localparam logic [3:0] A_BAND_STEP = 4'd3;
    localparam logic [3:0] A_ACQ_MIN   = 4'd4;
    localparam logic [3:0] A_DCC_TRIM  = 4'd5;
    localparam logic [3:0] A_WAIT      = 4'd6;
    localparam logic [3:0] A_LOCK      = 4'd7;
    localparam logic [3:0] A_STATUS    = 4'd8;
    localparam logic [3:0] A_CODE      = 4'd9;
    localparam logic [3:0] A_STICKY    = 4'd10;
    localparam logic [3:0] A_COUNT     = 4'd11;
    localparam logic [3:0] A_FBCOUNT   = 4'd12;
    localparam logic [3:0] A_TRIM      = 4'd13;
    localparam logic [3:0] A_FLIPS     = 4'd14;

    logic [6:0]  sticky, sticky_set;
    logic [15:0] read_value;

    assign sticky_set = {ev_sat, ev_count_bad, ev_dcc_miss, ev_centre, ev_walk_back,
                         ev_walk, ev_lock_lost};

    always_comb begin
        read_value = '0;
        case (addr)
            A_CTRL:      read_value = {11'd0, preset_warm, dcc_free, dcc_manual, dcc_en, preset_mode};
            A_GAIN:      read_value = {2'd0, ki_trk, ki_acq, kp_trk, kp_acq};
            A_PRESET:    read_value = {1'b0, preset_frac, preset_code, preset_band};
            A_BAND_STEP: read_value = {6'd0, band_step};
            A_ACQ_MIN:   read_value = {6'd0, acq_min};
            A_DCC_TRIM:  read_value = {4'd0, dcc_settle, 1'b0, manual_trim};
            A_WAIT:      read_value = {2'd0, dco_wait, bias_wait};
            A_LOCK:      read_value = {lock_window, watchdog};
            A_STATUS:    read_value = {walks, fail_cause, dcc_done, dcc_busy, sat, gear, fail,
                                       lock, state};
            A_CODE:      read_value = {1'b0, frac, code, band};
            A_STICKY:    read_value = {9'd0, sticky};
            A_COUNT:     read_value = {4'd0, count};
            A_FBCOUNT:   read_value = {7'd0, fb_count};
            A_TRIM:      read_value = {8'd0, chop, trim};
            A_FLIPS:     read_value = {flip1, flip0};
            default:     read_value = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset_mode <= 1'b0;
            preset_warm <= 1'b0;
            dcc_en      <= 1'b1;
            dcc_manual  <= 1'b0;
            dcc_free    <= 1'b0;
            kp_acq      <= 3'd4;
            kp_trk      <= 3'd0;
            ki_acq      <= 4'd1;
            ki_trk      <= 4'd5;
            preset_band <= 6'd32;
            preset_code <= 7'd32;
            preset_frac <= 2'd0;
            band_step   <= 10'd581;
            acq_min     <= 10'd128;
            manual_trim <= 7'd0;
            dcc_settle  <= 4'd0;       // margin cycles added to the duty trim's waits
            bias_wait   <= 8'd96;
            dco_wait    <= 6'd32;
            watchdog    <= 13'd5000;
            lock_window <= 3'd4;
            sticky      <= '0;
            rdata       <= '0;
        end else begin
            if (we) begin
                case (addr)
                    A_CTRL:      {preset_warm, dcc_free, dcc_manual, dcc_en, preset_mode} <= wdata[4:0];
                    A_GAIN:      {ki_trk, ki_acq, kp_trk, kp_acq} <= wdata[13:0];
                    A_PRESET: begin
                        preset_band <= wdata[5:0];
                        preset_code <= (wdata[12:6] > 7'd64) ? 7'd64 : wdata[12:6];
                        preset_frac <= wdata[14:13];
                    end
                    A_BAND_STEP: band_step <= wdata[9:0];
                    A_ACQ_MIN:   acq_min <= wdata[9:0];
                    A_DCC_TRIM: begin
                        manual_trim <= wdata[6:0];
                        dcc_settle  <= wdata[11:8];
                    end
                    A_WAIT:      {dco_wait, bias_wait} <= wdata[13:0];
                    A_LOCK:      {lock_window, watchdog} <= wdata;
                    default: ;
                endcase
            end

            if (re)
                rdata <= read_value;

            // an event in the cycle of the clearing read is kept
            if (re && addr == A_STICKY)
                sticky <= sticky_set;
            else
                sticky <= sticky | sticky_set;
        end
    end

endmodule
