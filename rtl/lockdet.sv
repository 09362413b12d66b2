// Lock detector. While run is high it judges windows of 256 reference cycles:
// a window is good when fb counted exactly 256 edges, the integral (in quarter
// LSB) stayed within the window register, and no run of more than 16 equal
// decisions occurred. In lock the windows run back to back, while seeking a
// lock a window starts afresh on the cycle after the one that spoils it, so
// the flag comes 256 clean cycles after the last transient. fb is counted by
// its own Gray counter and synchronised on the falling reference edge, which
// lies 4 ns from every fb edge in lock, so a locked window never reads 255 or
// 257.

module lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_rst_n,       // raw reset for the fb-domain counter
    input  logic       fb,
    input  logic       early,
    input  logic       run,
    input  logic       seek,           // restart a spoilt window
    input  logic [8:0] level,          // integral in quarter LSB
    input  logic [2:0] window,
    output logic       win_end,
    output logic       win_good,
    output logic       count_bad,
    output logic [8:0] fb_count
);

    localparam int CW = 9;
    localparam logic [CW-1:0] TARGET = CW'(256);
    localparam int RUN_MAX = 16;

    // fb-domain counter, synchronised on the falling edge
    logic [CW-1:0] gray, gray_s1, gray_s2, bin_now;

    gray_counter #(.WIDTH(CW)) u_count (.clk(fb), .rst_n(fb_rst_n), .gray(gray));

    always_ff @(negedge clk or negedge rst_n) begin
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

    // runs of equal decisions
    logic       early_prev;
    logic [4:0] run_len, run_next;

    assign run_next = (early != early_prev) ? 5'd1
                    : (run_len == 5'd31)   ? run_len
                    : run_len + 5'd1;

    // window statistics, including this cycle's sample
    logic [7:0]    tcnt;
    logic [CW-1:0] snap, count_now;
    logic [8:0]    qmin, qmax, qmin_next, qmax_next;
    logic          run_bad, run_bad_next, spoilt;

    assign count_now    = bin_now - snap;
    assign qmin_next    = (level < qmin) ? level : qmin;
    assign qmax_next    = (level > qmax) ? level : qmax;
    assign run_bad_next = run_bad || (run_next > 5'(RUN_MAX));
    // judged on the registered window, a cycle late, because early arrives
    // only half a cycle before the edge
    assign spoilt       = seek && (run_bad || (qmax - qmin > 9'(window)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_prev <= 1'b0;
            run_len    <= '0;
            tcnt       <= '0;
            snap       <= '0;
            qmin       <= '0;
            qmax       <= '0;
            run_bad    <= 1'b0;
            win_end    <= 1'b0;
            win_good   <= 1'b0;
            count_bad  <= 1'b0;
            fb_count   <= '0;
        end else begin
            early_prev <= early;
            run_len    <= run_next;
            win_end    <= 1'b0;
            win_good   <= 1'b0;
            count_bad  <= 1'b0;

            if (!run || tcnt == 8'd255 || spoilt) begin
                tcnt    <= '0;
                snap    <= bin_now;
                qmin    <= level;
                qmax    <= level;
                run_bad <= run_next > 5'(RUN_MAX);
            end else begin
                tcnt    <= tcnt + 8'd1;
                qmin    <= qmin_next;
                qmax    <= qmax_next;
                run_bad <= run_bad_next;
            end

            if (run && tcnt == 8'd255 && !spoilt) begin
                fb_count  <= count_now;
                win_end   <= 1'b1;
                count_bad <= count_now != TARGET;
                win_good  <= (count_now == TARGET) && !run_bad_next
                             && (qmax_next - qmin_next <= 9'(window));
            end
        end
    end

endmodule
