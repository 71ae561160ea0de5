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
    logic [$clog2(WIDTH+1)-1:0] count;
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

    assign total = {1'b0, errors} + 17'(count);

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

    // error count, saturating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
        end else if (clear) begin
            errors <= '0;
        end else if (valid && !restart) begin
            errors <= total[16] ? 16'hFFFF : total[15:0];
        end
    end

endmodule
