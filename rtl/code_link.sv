// One-wire sender of the held impedance codes to every pin, one bit a word clock, frames repeated
// without end. A frame is a start bit (0), the pull-down code and then the pull-up code, each least
// significant bit first, an even parity bit over both codes, a stop bit (1) and an idle gap of ones.
// The stop bit and the gap make a run of at least eleven ones, longer than any run inside a frame, which
// is what code_rx needs to find frame starts. The codes are taken afresh only every REPEATS frames, so
// each code goes out in at least two frames in a row even while a noisy comparator moves the held codes.

module code_link #(
    parameter int GAP = 10,
    parameter int REPEATS = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] pd_code,
    input  logic [4:0] pu_code,
    output logic       line
);

    localparam int FRAME = 1 + 10 + 1 + 1 + GAP;

    logic [$clog2(FRAME)-1:0] position;
    logic [1:0] repeats;
    logic [11:0] payload;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position <= '0;
            repeats <= '0;
            payload <= '1;
            line <= 1'b1;
        end else begin
            position <= (position == $bits(position)'(FRAME - 1)) ? '0 : position + 1'b1;
            if (position == '0) begin
                line <= 1'b0;
                if (repeats == '0) payload <= {^{pu_code, pd_code}, pu_code, pd_code, 1'b0};
                repeats <= (repeats == 2'(REPEATS - 1)) ? '0 : repeats + 2'd1;
            end else if (position <= $bits(position)'(11)) begin
                line <= payload[position[3:0]];
            end else begin
                line <= 1'b1;
            end
        end
    end

endmodule
