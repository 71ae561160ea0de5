// Per-pin receiver of the impedance codes from code_link. A frame starts only at a zero after at least
// IDLE_MIN ones. Only the stop bit and gap make such a run, because even parity leaves at most ten ones in a
// row inside a frame, so a flipped, dropped or added bit misframes at most one frame before the next gap puts
// the receiver back in step. A code is taken only when two frames in a row arrive with good parity and stop
// bit and carry the same codes. With the terminator on, the thermometer lines change only in a load window
// from the sequencer (gate closed, no burst on its way, at most one each 64 word clocks), pull-up and
// pull-down in alternate windows; with it off, both legs load at once.

module code_rx #(
    parameter int IDLE_MIN = 11,
    parameter logic [4:0] START_CODE = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       line,
    input  logic       load_window,
    input  logic       terminator_on,
    output logic [6:0] pu_major,
    output logic [2:0] pu_minor,
    output logic [6:0] pd_major,
    output logic [2:0] pd_minor
);

    localparam int ONES_BITS = $clog2(IDLE_MIN + 1);

    // frame receiver
    logic line_q, receiving, frame_done, frame_good;
    logic [3:0] bit_count;
    logic [ONES_BITS-1:0] ones;
    logic [10:0] frame;
    logic [11:0] received;

    // data bits 0 to 9 (pull-down, then pull-up), parity in bit 10, stop in bit 11
    assign received = {line_q, frame};
    assign frame_done = receiving && (bit_count == 4'd11);
    assign frame_good = !(^received[10:0]) && received[11];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            line_q <= 1'b1;
            receiving <= 1'b0;
            bit_count <= '0;
            ones <= '0;
            frame <= '0;
        end else begin
            line_q <= line;
            if (receiving) begin
                frame <= received[11:1];
                bit_count <= bit_count + 4'd1;
                if (frame_done) begin
                    receiving <= 1'b0;
                    ones <= ONES_BITS'(line_q);
                end
            end else if (!line_q && ones == ONES_BITS'(IDLE_MIN)) begin
                receiving <= 1'b1;
                bit_count <= '0;
            end else if (line_q) begin
                if (ones != ONES_BITS'(IDLE_MIN)) ones <= ones + 1'b1;
            end else begin
                ones <= '0;
            end
        end
    end

    // two identical good frames in a row
    logic [9:0] last_codes, confirmed;
    logic last_good, confirmed_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_codes <= '0;
            last_good <= 1'b0;
            confirmed <= {START_CODE, START_CODE};
            confirmed_valid <= 1'b0;
        end else if (frame_done) begin
            last_codes <= received[9:0];
            last_good <= frame_good;
            if (frame_good && last_good && received[9:0] == last_codes) begin
                confirmed <= received[9:0];
                confirmed_valid <= 1'b1;
            end
        end
    end

    // thermometer lines
    function automatic logic [9:0] thermometer(input logic [4:0] code);
        return {~(3'b111 << code[1:0]), ~(7'h7f << code[4:2])};
    endfunction

    logic [9:0] pu_lines, pd_lines;
    logic pull_up_turn, load_pu, load_pd;

    assign pu_lines = thermometer(confirmed[9:5]);
    assign pd_lines = thermometer(confirmed[4:0]);
    assign load_pu = confirmed_valid && (!terminator_on || (load_window && pull_up_turn));
    assign load_pd = confirmed_valid && (!terminator_on || (load_window && !pull_up_turn));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {pu_minor, pu_major} <= thermometer(START_CODE);
            {pd_minor, pd_major} <= thermometer(START_CODE);
            pull_up_turn <= 1'b1;
        end else begin
            if (load_pu) {pu_minor, pu_major} <= pu_lines;
            if (load_pd) {pd_minor, pd_major} <= pd_lines;
            if (terminator_on && load_window) pull_up_turn <= !pull_up_turn;
        end
    end

endmodule
