// dcc_trim against a table of settled sensor decisions, for the dcc bench
//
// Each table line is "chop code dec" in the sensor's convention (chop 0: 1 = duty
// above 50 %; chop 1: 1 = below), every code -63..63 of both chop states once. The
// decision follows dcc_trim's code and chop at the comparator's ref edge and is
// retimed on the falling edge, as in dccsense.

`timescale 1ps/1ps

module dcc_search;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0, go = 1'b0;
    logic [3:0] margin = 4'd0;
    logic dec = 1'b0, resolved = 1'b0;
    logic [6:0] trim;
    logic chop, busy, done, miss;
    logic [7:0] flip0, flip1;

    always #4000 clk = ~clk;

    dcc_trim u_dcc (
        .clk (clk), .rst_n (rst_n), .enable (enable), .go (go), .manual (1'b0),
        .manual_trim (7'd0), .settle (margin), .dec (dec), .trim (trim), .chop (chop),
        .busy (busy), .done (done), .miss (miss), .flip0 (flip0), .flip1 (flip1)
    );

    // table[c][s + 63]; -1 = not given
    int dtab[2][127];

    function automatic int signed_of(input logic [6:0] t);
        return t[6] ? -int'(t[5:0]) : int'(t[5:0]);
    endfunction

    function automatic int flip_of(input logic [7:0] f);
        return f[7] ? -int'(f[6:0]) : int'(f[6:0]);
    endfunction

    task automatic fail(input string why);
        $display("dcc_search: ERROR %s", why);
        $fatal(1, "dcc_search: %s", why);
    endtask

    function automatic bit is_blank(input byte ch);
        return ch == " " || ch == "\t" || ch == "\n" || ch == "\r";
    endfunction

    // the whole line must be blank, a comment, or exactly three integers
    task automatic load(input string path);
        int fd, n, c, s, d, line_no, given, tokens, end_at;
        bit in_token, bad;
        string line;
        for (int i = 0; i < 2; i++)
            for (int j = 0; j < 127; j++)
                dtab[i][j] = -1;
        fd = $fopen(path, "r");
        if (fd == 0) fail($sformatf("cannot open the table %s", path));
        line_no = 0;
        given = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_no++;
            end_at = line.len();
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" && end_at == line.len()) end_at = i;
            tokens = 0;
            in_token = 0;
            bad = 0;
            for (int i = 0; i < end_at; i++) begin
                if (is_blank(line[i])) begin
                    in_token = 0;
                end else begin
                    if (!(line[i] == "-" || line[i] == "+" || (line[i] >= "0" && line[i] <= "9")))
                        bad = 1;
                    if (!in_token) tokens++;
                    in_token = 1;
                end
            end
            if (tokens == 0 && !bad) continue;
            if (bad || tokens != 3)
                fail($sformatf("%s line %0d: not three integers: %s", path, line_no, line));
            n = $sscanf(line, "%d %d %d", c, s, d);
            if (n != 3)
                fail($sformatf("%s line %0d: not three integers: %s", path, line_no, line));
            if (c < 0 || c > 1 || s < -63 || s > 63 || d < 0 || d > 1)
                fail($sformatf("%s line %0d: out of range: %s", path, line_no, line));
            if (dtab[c][s + 63] != -1)
                fail($sformatf("%s line %0d: chop %0d code %0d given twice", path, line_no, c, s));
            dtab[c][s + 63] = d;
            given++;
        end
        $fclose(fd);
        for (int i = 0; i < 2; i++)
            for (int j = 0; j < 127; j++)
                if (dtab[i][j] == -1)
                    fail($sformatf("%s: chop %0d code %0d missing (%0d of 254 entries given)",
                                   path, i, j - 63, given));
    endtask

    // sensor: comparator on the rising edge (the code and chop presented there, before
    // the edge's own update), retime on the falling edge
    always @(posedge clk) resolved <= dtab[chop][signed_of(trim) + 63][0];
    always @(negedge clk) dec <= resolved;

    // calib_cycles: reference edges from the start (the edge that leaves idle) to the
    // edge where done rises, the edges at which busy was high
    int trials = 0, cycles = 0;
    bit miss_seen = 0;              // dcc_trim's miss lasts one cycle: keep it
    always @(posedge clk) if (miss) miss_seen = 1;
    always @(posedge clk) begin
        if (u_dcc.read) trials++;
        if (busy) cycles++;
    end

    initial begin
        string path;
        int timeout, m;
        timeout = 2000;
        m = 0;
        if (!$value$plusargs("table=%s", path)) fail("no +table=FILE");
        void'($value$plusargs("timeout=%d", timeout));
        if ($value$plusargs("margin=%d", m)) margin = 4'(m);
        load(path);
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk);
        enable = 1'b1;
        go = 1'b1;
        fork
            wait (done === 1'b1);
            repeat (timeout) @(posedge clk);
        join_any
        disable fork;
        if (done !== 1'b1) fail($sformatf("time-out: not done in %0d reference cycles", timeout));
        @(negedge clk);
        $display("trim = %07b", trim);
        $display("trim_signed = %0d", signed_of(trim));
        $display("flip0 = %0d", flip_of(flip0));
        $display("flip1 = %0d", flip_of(flip1));
        $display("miss = %0d", u_dcc.cur.miss || miss_seen);
        $display("trials = %0d", trials);
        $display("calib_cycles = %0d", cycles);
        $display("calib_ns = %0.1f", cycles * 8.0);
        $display("dcc_search: done");
        $finish;
    end

endmodule
