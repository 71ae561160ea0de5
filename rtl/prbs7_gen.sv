// PRBS7 (x^7 + x^6 + 1) words, WIDTH bits a clock, earliest bit in bit 0

module prbs7_gen #(
    parameter int WIDTH = 16,
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic             advance,
    output logic [WIDTH-1:0] word
);

    logic [6:0] state, next_state;

    // Bit 6 of the register is the oldest bit. Each step sends it and shifts in bit 6 xor bit 5,
    // so the seed 0x7F starts 1111111 0000001.
    function automatic logic [WIDTH+6:0] steps(input logic [6:0] start);
        logic [6:0] register;
        logic [WIDTH-1:0] bits;
        register = start;
        for (int i = 0; i < WIDTH; i++) begin
            bits[i] = register[6];
            register = {register[5:0], register[6] ^ register[5]};
        end
        return {register, bits};
    endfunction

    assign {next_state, word} = steps(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= SEED;
        end else if (restart) begin
            state <= SEED;
        end else if (advance) begin
            state <= next_state;
        end
    end

endmodule
