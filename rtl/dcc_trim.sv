// Duty-cycle trim search on the signed trim s (-63..63, the duty rises with
// s): in each chop state it finds the flip code, the highest code the sensor
// reads as below 50 %, by a binary search with chop 0 and a step search of at
// most 32 codes each way with chop 1. The trim is then the mean of the two
// switch points, the lower code on a tie, so the comparator's offset cancels;
// each trial takes one decision, read one edge after the comparator's edge
// that lies a wait after the change, and the cell gets {tsgn, t5..t0}.
//
// The decision waits for the sensor's low-pass to bring the residual of the
// last change under half a code, so the wait grows with the bit length b of
// the step: b + 2 reference edges, and 9 for a chop change or the start;
// `settle` (DCC_TRIM[11:8]) adds edges to every wait.

module dcc_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       go,
    input  logic       manual,
    input  logic [6:0] manual_trim,
    input  logic [3:0] settle,
    input  logic       dec,
    output logic [6:0] trim,
    output logic       chop,
    output logic       busy,
    output logic       done,
    output logic       miss,
    output logic [7:0] flip0,
    output logic [7:0] flip1
);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] BINARY = 2'd1;
    localparam logic [1:0] STEP   = 2'd2;
    localparam logic [1:0] DONE   = 2'd3;
    localparam int SPAN = 32;    // +-25 mV of comparator offset at the limited clock's 1.6 mV a code

    typedef struct packed {
        logic [1:0]        phase;
        logic signed [7:0] s;
        logic [6:0]        u;
        logic [2:0]        bitpos;
        logic signed [7:0] l0;
        logic signed [7:0] l1;
        logic [5:0]        steps;
        logic              up;
        logic              heading;
        logic              chop;
        logic              miss;
    } search_t;

    search_t    cur, next_low, next_high, next;
    logic [4:0] timer;           // reference edges since the last change
    logic [4:0] need;            // edges the present trial waits before its decision
    logic       read;

    assign read = (cur.phase == BINARY || cur.phase == STEP) && (timer >= need);

    localparam logic [3:0] WAIT_FULL = 4'd9;

    // bit length of a step's magnitude (0..127): 0..7
    function automatic logic [2:0] bit_length(input logic [6:0] m);
        logic [2:0] b;
        b = 3'd0;
        for (int i = 0; i < 7; i++)
            if (m[i]) b = 3'(i + 1);
        return b;
    endfunction

    // edges from the change to the comparator's decision, before the margin
    function automatic logic [3:0] wait_of(input logic signed [7:0] s_old,
                                           input logic signed [7:0] s_new, input logic full);
        logic signed [8:0] d;
        logic [6:0]        m;
        logic [2:0]        b;
        d = 9'(s_new) - 9'(s_old);
        m = d[8] ? 7'(-d) : 7'(d);
        b = bit_length(m);
        if (full)
            return WAIT_FULL;
        else
            return 4'(b) + 4'd2;
    endfunction

    function automatic logic signed [7:0] clamp63(input logic signed [8:0] v);
        if (v > 9'sd63)
            return 8'sd63;
        else if (v < -9'sd63)
            return -8'sd63;
        else
            return 8'(v);
    endfunction

    function automatic logic [6:0] sign_magnitude(input logic signed [7:0] v);
        logic [5:0] mag;
        mag = v[7] ? 6'(-v) : 6'(v);
        return {v[7], mag};
    endfunction

    function automatic logic [7:0] flip_code(input logic signed [7:0] v);
        logic [6:0] mag;
        mag = v[7] ? 7'(-v) : 7'(v);
        return {v[7], mag};
    endfunction

    // One step of the search for a given reading: "high" is the sensor saying
    // the duty is above 50 %. Both readings are worked out from the registers
    // and the decision only picks one, because it arrives half a cycle late.
    function automatic search_t advance(input search_t c, input logic high, input logic rd,
                                        input logic start, input logic en);
        search_t n;
        logic [6:0] u_new, bit_next;
        n      = c;
        n.miss = 1'b0;
        case (c.phase)
            IDLE: begin
                n.s = 8'sd0;
                if (start) begin
                    n.phase  = BINARY;
                    n.u      = '0;
                    n.bitpos = 3'd6;
                    n.chop   = 1'b0;
                end
            end
            BINARY:
                if (rd) begin
                    u_new = high ? c.u : (c.u | (7'd1 << c.bitpos));
                    n.u   = u_new;
                    if (c.bitpos == 3'd0) begin
                        n.phase   = STEP;
                        n.l0      = 8'(u_new) - 8'sd64;
                        n.s       = clamp63(9'(n.l0));
                        n.chop    = 1'b1;
                        n.steps   = '0;
                        n.heading = 1'b0;
                    end else begin
                        bit_next = 7'd1 << (c.bitpos - 3'd1);
                        n.bitpos = c.bitpos - 3'd1;
                        n.s      = 8'(u_new | bit_next) - 8'sd64;
                    end
                end
            STEP:
                if (rd) begin
                    if (!c.heading) begin
                        n.heading = 1'b1;
                        n.up      = !high;
                    end
                    if (!high) begin
                        n.l1 = c.s;
                        if (c.heading && !c.up) begin
                            n.phase = DONE;
                        end else if (c.s == 8'sd63 || c.steps == 6'(SPAN)) begin
                            n.phase = DONE;
                            n.miss  = 1'b1;
                        end else begin
                            n.s     = c.s + 8'sd1;
                            n.steps = c.steps + 6'd1;
                        end
                    end else begin
                        if (c.heading && c.up) begin
                            n.phase = DONE;
                        end else if (c.s == -8'sd63 || c.steps == 6'(SPAN)) begin
                            n.l1    = c.s - 8'sd1;
                            n.phase = DONE;
                            n.miss  = 1'b1;
                        end else begin
                            n.s     = c.s - 8'sd1;
                            n.steps = c.steps + 6'd1;
                        end
                    end
                    // the mean of the switch points L + 1/2, rounded down
                    if (n.phase == DONE) begin
                        n.s    = clamp63((9'(c.l0) + 9'(n.l1) + 9'sd1) >>> 1);
                        n.chop = 1'b0;
                    end
                end
            default:
                if (!en)
                    n.phase = IDLE;
        endcase
        return n;
    endfunction

    // register inputs for either reading
    typedef struct packed {
        logic       moved;
        logic [4:0] need;
        logic [6:0] trim;
        logic [7:0] flip0;
        logic [7:0] flip1;
    } update_t;

    function automatic update_t update_of(input logic signed [7:0] s_old, input logic chop_old,
                                          input logic idle, input logic signed [7:0] s_new,
                                          input logic chop_new, input logic signed [7:0] l0,
                                          input logic signed [7:0] l1, input logic [3:0] margin,
                                          input logic hand, input logic [6:0] hand_trim);
        update_t u;
        u.moved = s_new != s_old || chop_new != chop_old || idle;
        u.need  = 5'(wait_of(s_old, s_new, chop_new != chop_old || idle)) + 5'(margin);
        u.trim  = hand ? hand_trim : sign_magnitude(s_new);
        u.flip0 = flip_code(l0);
        u.flip1 = flip_code(l1);
        return u;
    endfunction

    update_t update_low, update_high, update;
    logic    pick_high;

    assign next_low    = advance(cur, 1'b0, read, enable && go, enable);
    assign next_high   = advance(cur, 1'b1, read, enable && go, enable);
    assign update_low  = update_of(cur.s, cur.chop, cur.phase == IDLE, next_low.s,
                                   next_low.chop, next_low.l0, next_low.l1, settle, manual,
                                   manual_trim);
    assign update_high = update_of(cur.s, cur.chop, cur.phase == IDLE, next_high.s,
                                   next_high.chop, next_high.l0, next_high.l1, settle, manual,
                                   manual_trim);

    // the late decision only selects
    assign pick_high = dec ^ cur.chop;
    assign next      = pick_high ? next_high : next_low;
    assign update    = pick_high ? update_high : update_low;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cur   <= '0;
            timer <= '0;
            need  <= 5'(WAIT_FULL);
            trim  <= '0;
            flip0 <= '0;
            flip1 <= '0;
        end else begin
            cur   <= next;
            flip0 <= update.flip0;
            flip1 <= update.flip1;
            trim  <= update.trim;
            if (update.moved) begin
                timer <= '0;
                need  <= update.need;
            end else if (timer != 5'h1F) begin
                timer <= timer + 5'd1;
            end
        end
    end

    assign chop = cur.chop;
    assign miss = cur.miss;
    assign busy = (cur.phase == BINARY) || (cur.phase == STEP);
    assign done = cur.phase == DONE;

endmodule
