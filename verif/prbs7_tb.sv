// prbs7_gen's first words, and prbs7_check on clean, shifted and damaged copies of them
`timescale 1ns / 1ps

module prbs7_tb;

    localparam int WORDS = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic advance = 1'b0;
    logic restart = 1'b0;
    logic [15:0] word;
    logic [15:0] pattern [WORDS];
    logic [15:0] shifted [WORDS];
    string bits;

    always #5 clk = !clk;

    prbs7_gen generator (.clk(clk), .rst_n(rst_n), .restart(restart), .advance(advance), .word(word));

    // checkers: the pattern itself, the pattern three bits late, and the pattern with bits flipped
    logic valid = 1'b0;
    logic [15:0] clean_word, late_word, damaged_word;
    logic [15:0] clean_errors, late_errors, damaged_errors, wrong_errors;
    logic [7:0] clean_words, late_words, damaged_words, wrong_words;

    prbs7_check #(.PINS(1)) clean (
        .clk(clk), .rst_n(rst_n), .restart(restart), .clear(restart), .offset(3'd0), .valid(valid),
        .word(clean_word), .errors(clean_errors), .words(clean_words)
    );
    prbs7_check #(.PINS(1)) late (
        .clk(clk), .rst_n(rst_n), .restart(restart), .clear(restart), .offset(3'd3), .valid(valid),
        .word(late_word), .errors(late_errors), .words(late_words)
    );
    prbs7_check #(.PINS(1)) damaged (
        .clk(clk), .rst_n(rst_n), .restart(restart), .clear(restart), .offset(3'd0), .valid(valid),
        .word(damaged_word), .errors(damaged_errors), .words(damaged_words)
    );
    prbs7_check #(.PINS(1)) wrong (
        .clk(clk), .rst_n(rst_n), .restart(restart), .clear(restart), .offset(3'd2), .valid(valid),
        .word(late_word), .errors(wrong_errors), .words(wrong_words)
    );

    initial begin
        #12 rst_n = 1'b1;
        bits = "";
        for (int w = 0; w < WORDS; w++) begin
            @(negedge clk);
            pattern[w] = word;
            for (int i = 0; i < 16; i++) bits = {bits, word[i] ? "1" : "0"};
            advance = 1'b1;
            @(negedge clk);
            advance = 1'b0;
        end

        // three bits of 1 ahead of the pattern
        for (int w = 0; w < WORDS; w++) begin
            shifted[w] = {pattern[w][12:0], (w == 0) ? 3'b111 : pattern[w - 1][15:13]};
        end

        @(negedge clk) restart = 1'b1;
        @(negedge clk) restart = 1'b0;
        for (int w = 0; w < WORDS; w++) begin
            clean_word = pattern[w];
            late_word = shifted[w];
            damaged_word = pattern[w] ^ ((w == 2) ? 16'h0100 : (w == 5) ? 16'h8001 : 16'h0000);
            valid = 1'b1;
            @(negedge clk);
        end
        valid = 1'b0;
        @(negedge clk);

        $display("prbs7_bits = %s", bits);
        $display("clean_errors = %0d", clean_errors);
        $display("clean_words = %0d", clean_words);
        $display("late_errors = %0d", late_errors);
        $display("damaged_errors = %0d", damaged_errors);
        $display("wrong_offset_errors = %0d", wrong_errors);
        $finish;
    end

endmodule
