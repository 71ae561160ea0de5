// Word clocks from a change of the held codes to a pin's thermometer lines, at every phase of code_link's takes
`timescale 1ns / 1ps

module code_latency_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] pd_code = 5'd3;
    logic [4:0] pu_code = 5'd7;
    logic line, line_return;
    logic [6:0] pu_major, pd_major;
    logic [2:0] pu_minor, pd_minor;

    code_link link (.clk(clk), .rst_n(rst_n), .pd_code(pd_code), .pu_code(pu_code), .line(line));

    // the returning line has one flop, as in the logic bench
    always @(posedge clk) line_return <= line;

    code_rx receiver (
        .clk(clk), .rst_n(rst_n), .line(line_return), .load_window(1'b0), .terminator_on(1'b0),
        .pu_major(pu_major), .pu_minor(pu_minor), .pd_major(pd_major), .pd_minor(pd_minor)
    );

    always #5 clk = !clk;

    function automatic bit loaded();
        return pd_major == ~(7'h7f << pd_code[4:2]) && pd_minor == ~(3'b111 << pd_code[1:0]);
    endfunction

    // The codes change at a clock edge, as zq_cal's hold register does, once for every edge of the sender's
    // period of takes after a take
    initial begin : sweep
        int worst, cycles, period;
        worst = 0;
        period = link.REPEATS * link.FRAME;
        #12 rst_n = 1'b1;
        for (int phase = 0; phase < period; phase++) begin
            do @(negedge clk); while (!(link.position == 0 && link.repeats == 0));
            repeat (phase + 1) @(posedge clk);
            pd_code <= pd_code + 5'd1;
            cycles = 0;
            do begin
                @(posedge clk);
                #1 cycles++;
            end while (!loaded() && cycles < 4 * period);
            if (!loaded()) $fatal(1, "the pin never took the codes changed %0d word clocks after a take", phase);
            if (cycles > worst) worst = cycles;
        end
        $display("code_latency_cycles = %0d", worst);
        $finish;
    end

endmodule
