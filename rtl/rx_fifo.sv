// Write-data FIFO from the divided strobe ck4 to the word clock. At each ck4 rising edge deser4 gives one
// byte a pin, and counting stream positions from the first ck4 edge of a burst, data bit 0 sits at
// position 12 + slip. The write side takes exactly burst_words words from there, so the preamble and the
// postamble never enter the memory, and it pairs bytes into words afresh in every burst. Pointers cross
// in Gray code; they are cleared only while ck4 is stopped.

module rx_fifo #(
    parameter int PINS = 8,
    parameter int DEPTH_BITS = 3
) (
    // write side, ck4
    input  logic                 ck4,
    input  logic                 gate,
    input  logic [8*PINS-1:0]    byte_in,
    input  logic [4:0]           burst_words,
    input  logic [2:0]           slip,

    // read side, word clock
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clear,
    output logic [16*PINS-1:0]   word_out,
    output logic                 valid_out
);

    localparam int DEPTH = 1 << DEPTH_BITS;
    localparam int FRAME = 12;

    logic [16*PINS-1:0] memory [DEPTH];

    // write side
    logic clear_n, burst_n;
    logic [5:0] edge_count, data_count;
    logic [8*PINS-1:0] previous_byte, low_byte, data_byte;
    logic [16*PINS-1:0] write_word;
    logic [DEPTH_BITS:0] write_pointer, write_gray;
    logic [5:0] base, last_byte;
    logic [3:0] lead_edges;
    logic [2:0] shift;
    logic [5:0] next_edge_count, next_data_count, last_but_one;
    logic take;

    // The write side's burst counters are held clear while the gate is closed, and its pointer while the
    // read side is cleared; both can only happen while the dividers hold ck4 low.
    assign burst_n = gate;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clear_n <= 1'b0;
        end else begin
            clear_n <= !clear;
        end
    end

    assign base = 6'(FRAME) + 6'(slip);
    assign lead_edges = 4'(base >> 3);
    assign shift = base[2:0];
    assign last_byte = {burst_words, 1'b0};
    assign next_edge_count = (edge_count != '1) ? edge_count + 6'd1 : edge_count;
    assign next_data_count = take ? data_count + 6'd1 : data_count;
    assign last_but_one = last_byte - 6'd1;

    always_comb begin
        for (int pin = 0; pin < PINS; pin++) begin
            data_byte[8*pin +: 8] = 8'({byte_in[8*pin +: 8], previous_byte[8*pin +: 8]} >> shift);
            write_word[16*pin +: 16] = {data_byte[8*pin +: 8], low_byte[8*pin +: 8]};
        end
    end

    // take is decided one ck4 edge ahead, so the memory's write enable starts at a register and fits the
    // 200 MHz strobe clock at the slow corner. The counters are compared against bounds one lower than
    // their next values need, which keeps the counters' adders out of the decision. lead_edges and
    // last_byte come from the word clock and hold still while ck4 runs.
    always_ff @(posedge ck4 or negedge burst_n) begin
        if (!burst_n) begin
            edge_count <= '0;
            data_count <= '0;
            take <= 1'b0;
            previous_byte <= '0;
            low_byte <= '0;
        end else begin
            previous_byte <= byte_in;
            edge_count <= next_edge_count;
            data_count <= next_data_count;
            take <= (edge_count >= 6'(lead_edges)) && (take ? data_count < last_but_one : data_count < last_byte);
            if (take && !data_count[0]) low_byte <= data_byte;
        end
    end

    always_ff @(posedge ck4 or negedge clear_n) begin
        if (!clear_n) begin
            write_pointer <= '0;
            write_gray <= '0;
        end else if (take && data_count[0]) begin
            write_pointer <= write_pointer + 1'b1;
            write_gray <= (write_pointer + 1'b1) ^ ((write_pointer + 1'b1) >> 1);
        end
    end

    always_ff @(posedge ck4) begin
        if (take && data_count[0]) begin
            memory[write_pointer[DEPTH_BITS-1:0]] <= write_word;
        end
    end

    // read side
    // Writes and reads both run at one word each 10 ns, so the occupancy stays within the two-flop
    // synchroniser's latency of about three words and the memory never fills.
    logic [DEPTH_BITS:0] gray_meta, gray_sync, read_pointer, read_gray;

    assign read_gray = read_pointer ^ (read_pointer >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            read_pointer <= '0;
            word_out <= '0;
            valid_out <= 1'b0;
        end else if (clear) begin
            gray_meta <= '0;
            gray_sync <= '0;
            read_pointer <= '0;
            valid_out <= 1'b0;
        end else begin
            gray_meta <= write_gray;
            gray_sync <= gray_meta;
            valid_out <= 1'b0;
            if (gray_sync != read_gray) begin
                word_out <= memory[read_pointer[DEPTH_BITS-1:0]];
                valid_out <= 1'b1;
                read_pointer <= read_pointer + 1'b1;
            end
        end
    end

endmodule
