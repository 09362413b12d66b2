// Free-running counter of a fast clock's rising edges, presented as a Gray code
// for another clock domain to sample. rst_n clears it at once; the count starts
// two edges of its own clock after rst_n rises, so the release never meets a
// flop that is about to change.

module gray_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [1:0]       run;
    logic [WIDTH-1:0] count, count_next;

    assign count_next = count + WIDTH'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run   <= 2'b00;
            count <= '0;
            gray  <= '0;
        end else begin
            run <= {run[0], 1'b1};
            if (run[1]) begin
                count <= count_next;
                gray  <= count_next ^ (count_next >> 1);
            end
        end
    end

endmodule
