// PRBS7 checker for PINS lanes that carry the same pattern, with the pattern starting OFFSET bits into
// the first word. A bit counts as one error when any lane differs there, and the bits ahead of the
// offset in the first word are not compared.

module prbs7_check #(
    parameter int PINS = 8,
    parameter int WIDTH = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  restart,
    input  logic                  clear,
    input  logic [2:0]            offset,
    input  logic                  valid,
    input  logic [PINS*WIDTH-1:0] word,
    output logic [15:0]           errors,
    output logic [7:0]            words
);

    logic [WIDTH-1:0] expected, previous, window, compared, mismatch;
    logic [2*WIDTH-1:0] both;
    logic first;
    logic [$clog2(WIDTH+1)-1:0] count, last_count;
    logic [15:0] counted;
    logic [16:0] total;

    prbs7_gen #(.WIDTH(WIDTH)) pattern (
        .clk(clk), .rst_n(rst_n), .restart(restart), .advance(valid), .word(expected)
    );

    // expected bits at each received position
    assign both = {expected, previous};
    assign window = both[WIDTH - 32'(offset) +: WIDTH];
    assign compared = first ? ~((WIDTH'(1) << offset) - WIDTH'(1)) : '1;

    always_comb begin
        mismatch = '0;
        for (int pin = 0; pin < PINS; pin++) begin
            mismatch = mismatch | (word[pin*WIDTH +: WIDTH] ^ window);
        end
        mismatch = mismatch & compared;
        count = '0;
        for (int i = 0; i < WIDTH; i++) begin
            count = count + $bits(count)'(mismatch[i]);
        end
    end


    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= '0;
            first <= 1'b1;
            words <= '0;
        end else if (restart) begin
            first <= 1'b1;
            words <= '0;
        end else if (valid) begin
            previous <= expected;
            first <= 1'b0;
            if (words != '1) words <= words + 8'd1;
        end
    end

    // Error count, saturating. The last word's count is registered and added to the count before it on
    // the way out, so errors shows the same value at every edge as a register would, while the popcount
    // and the 16-bit add no longer share one word clock (they missed it at the slow corner).
    assign total = {1'b0, counted} + 17'(last_count);
    assign errors = total[16] ? 16'hFFFF : total[15:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted <= '0;
            last_count <= '0;
        end else if (clear) begin
            counted <= '0;
            last_count <= '0;
        end else begin
            counted <= errors;
            last_count <= (valid && !restart) ? count : '0;
        end
    end

endmodule
