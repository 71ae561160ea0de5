// Read words into serializer bytes. Each 16-bit word a pin leaves as two bytes at 200 MHz, low byte
// first, and every burst carries one byte of zeros ahead of its data and one after, with the driver
// enabled across all of them. Word-clock edges coincide with every other clk200 edge.

module word_split #(
    parameter int PINS = 8
) (
    input  logic               clk,
    input  logic               clk200,
    input  logic               rst_n,
    input  logic               valid,
    input  logic [16*PINS-1:0] word,
    output logic [8*PINS-1:0]  byte_out,
    output logic               drive_enable,
    output logic               strobe_enable
);

    // byte pairs at the word clock, one byte behind the words
    logic [16*PINS-1:0] pair;
    logic [8*PINS-1:0] high_bytes;
    logic pending, pair_active, toggle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pair <= '0;
            high_bytes <= '0;
            pending <= 1'b0;
            pair_active <= 1'b0;
            toggle <= 1'b0;
        end else begin
            toggle <= !toggle;
            pending <= valid;
            pair_active <= valid || pending;
            for (int pin = 0; pin < PINS; pin++) begin
                pair[16*pin +: 16] <= {valid ? word[16*pin +: 8] : 8'd0, pending ? high_bytes[8*pin +: 8] : 8'd0};
                high_bytes[8*pin +: 8] <= word[16*pin + 8 +: 8];
            end
        end
    end

    // The toggle sampled at a clk200 edge equals its last sample only at the edges that coincide with
    // a word-clock edge, where the pair register still shows the pair of the cycle just ended.
    logic toggle_seen, aligned, second_active;
    logic [8*PINS-1:0] second_bytes;

    assign aligned = (toggle == toggle_seen);

    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            byte_out <= '0;
            second_bytes <= '0;
            second_active <= 1'b0;
            drive_enable <= 1'b0;
            strobe_enable <= 1'b0;
        end else begin
            toggle_seen <= toggle;
            if (aligned) begin
                for (int pin = 0; pin < PINS; pin++) begin
                    byte_out[8*pin +: 8] <= pair[16*pin +: 8];
                    second_bytes[8*pin +: 8] <= pair[16*pin + 8 +: 8];
                end
                second_active <= pair_active;
                drive_enable <= pair_active;
                strobe_enable <= pair_active;
            end else begin
                byte_out <= second_bytes;
                drive_enable <= second_active;
                strobe_enable <= second_active;
            end
        end
    end

endmodule
