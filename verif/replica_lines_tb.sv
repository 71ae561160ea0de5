// Replica lines of epidot_logic as they leave the block, against the PIC's twenty inputs: pu_m0..pu_m6 and
// pu_l0..pu_l2 of the pull-up replica, pd_m0..pd_m6 and pd_l0..pd_l2 of the pull-down one. The comparator
// answers "up" until each running count has reached its end and then "down", so both counts pass every
// code from 0 to 31. At every word clock each leg's ten lines must be the thermometer of its running count.
`timescale 1ns / 1ps

module replica_lines_tb;

    localparam int PINS = 8;
    localparam int LIMIT = 2000;

    logic clk = 1'b0;
    logic clk200 = 1'b0;
    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk <= !clk;

    logic rst_n = 1'b0;
    logic comparator_up = 1'b1;

    logic code_line;
    logic [6:0] replica_pu_m, replica_pd_m;
    logic [2:0] replica_pu_l, replica_pd_l;

    // Only the replica lines are watched; the code line loops back as along the I/O ring
    epidot_logic #(.PINS(PINS)) dut (
        .clk(clk), .clk200(clk200), .rst_n(rst_n),
        .idle_request(1'b0), .write_command(1'b0), .write_words(5'd0), .read_valid(1'b0), .read_data('0),
        .reg_address(4'd0), .reg_write(1'b0), .reg_write_data(16'd0),
        .comparator_up(comparator_up),
        .replica_pu_m(replica_pu_m), .replica_pu_l(replica_pu_l),
        .replica_pd_m(replica_pd_m), .replica_pd_l(replica_pd_l),
        .code_line(code_line), .code_line_return(code_line), .ck4(1'b0), .rx_byte('0)
    );

    // running counts that zq_cal steps
    wire [4:0] pu_count = dut.calibration.pu_count;
    wire [4:0] pd_count = dut.calibration.pd_count;

    // lines in the PIC's port order, m0..m6 then l0..l2, bit 0 first
    wire [9:0] pu_lines = {replica_pu_l, replica_pu_m};
    wire [9:0] pd_lines = {replica_pd_l, replica_pd_m};

    function automatic logic [9:0] expected_lines(input logic [4:0] count);
        logic [9:0] lines;
        for (int k = 0; k < 7; k++) lines[k] = (k < count / 4);
        for (int k = 0; k < 3; k++) lines[7 + k] = (k < count % 4);
        return lines;
    endfunction

    // lines in port order as text, "x" or "z" kept
    function automatic string line_text(input logic [9:0] lines);
        string text = "";
        for (int k = 0; k < 10; k++) text = {text, $sformatf("%b", lines[k])};
        return text;
    endfunction

    // leg 0 is the pull-up, leg 1 the pull-down
    bit seen [2][32];
    bit wrong [2][32];
    int checks = 0;

    task automatic check_leg(input int leg, input logic [4:0] count, input logic [9:0] lines);
        string name = leg ? "pd" : "pu";
        if ($isunknown(count)) $fatal(1, "%s count unknown after reset", name);
        checks++;
        if (!seen[leg][count]) $display("replica_lines %s %0d %s", name, count, line_text(lines));
        seen[leg][count] = 1;
        if (lines !== expected_lines(count)) begin
            if (!wrong[leg][count])
                $display("  %s count %0d gives lines %s, not %s", name, count, line_text(lines),
                         line_text(expected_lines(count)));
            wrong[leg][count] = 1;
        end
    endtask

    // Lines are checked in the middle of the word clock, well after the counts step
    always @(negedge clk) begin
        if (rst_n) begin
            check_leg(0, pu_count, pu_lines);
            check_leg(1, pd_count, pd_lines);
        end
    end

    int cycles = 0;
    int checked, errors;

    initial begin
        for (int leg = 0; leg < 2; leg++) begin
            for (int code = 0; code < 32; code++) begin
                seen[leg][code] = 0;
                wrong[leg][code] = 0;
            end
        end

        #22 rst_n = 1'b1;

        // "up" raises the pull-down count and lowers the pull-up count, "down" the other way round
        while (!(seen[0][0] && seen[1][31]) && cycles < LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        comparator_up = 1'b0;
        while (!(seen[0][31] && seen[1][0]) && cycles < LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        @(posedge clk);

        // a code never reached counts as wrong
        checked = 0;
        errors = 0;
        for (int leg = 0; leg < 2; leg++) begin
            for (int code = 0; code < 32; code++) begin
                if (seen[leg][code]) checked++;
                if (!seen[leg][code] || wrong[leg][code]) errors++;
            end
        end
        $display("replica_line_checks = %0d", checks);
        $display("replica_codes_checked = %0d", checked);
        $display("replica_code_errors = %0d", errors);
        $finish;
    end

endmodule
