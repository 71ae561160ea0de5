// Two registers on each of two clocks, for the check_setup reports
module two_clocks (input clk_a, input clk_b, input rst_n, input d, output q_a, output q_b);
    reg a1, a2, b1, b2;

    always @(posedge clk_a or negedge rst_n) begin
        if (!rst_n) begin
            a1 <= 1'b0;
            a2 <= 1'b0;
        end else begin
            a1 <= d;
            a2 <= a1;
        end
    end

    always @(posedge clk_b or negedge rst_n) begin
        if (!rst_n) begin
            b1 <= 1'b0;
            b2 <= 1'b0;
        end else begin
            b1 <= a2;
            b2 <= b1;
        end
    end

    assign q_a = a2;
    assign q_b = b2;
endmodule
