// Idle exit of epidot_logic against the transistor lane: one write, idle, the exit and one write, for the
// data pin that the lane simulates. Without +replay the bench prints the slice controls' edges and the
// controller's bursts, from which the lane builds its deck. With +replay it plays the lane's divided strobe
// and deserialised bytes into rx_fifo and counts word clocks from the exit request to the first word at the
// user port, as idle_exit_tb does on the model.
`timescale 1ns / 1ps

module idle_lane_tb;

    localparam int PINS = 1;
    localparam int WRITE_LATENCY = 2;
    localparam int LIMIT = 64;
    localparam int READY_LIMIT = 2000;
    localparam logic [3:0] CONTROL = 4'd6;
    localparam logic [3:0] STROBE_OVERRIDE = 4'd7;
    localparam logic [3:0] IDLE = 4'd8;

    // clocks, as in idle_exit_tb
    logic clk = 1'b0;
    logic clk200 = 1'b0;
    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk <= !clk;

    // logic and its ports
    logic rst_n = 1'b0;
    logic idle_request = 1'b0;
    logic write_command = 1'b0;
    logic [4:0] write_words = '0;
    logic [3:0] reg_address = '0;
    logic reg_write = 1'b0;
    logic [15:0] reg_write_data = '0;
    logic write_ready, train_request, write_valid, read_ready, ready;
    logic [16*PINS-1:0] write_data;
    logic [15:0] reg_read_data;
    logic comparator_up, comparator_select, comparator_clock, pic_enable, vref_fast, bias_enable, code_line;
    logic [6:0] replica_pu_m, replica_pd_m;
    logic [2:0] replica_pu_l, replica_pd_l;
    logic terminator_on, strobe_gate, drive_enable, strobe_enable, cal_fail;
    logic [7*(PINS+1)-1:0] pu_major, pd_major;
    logic [3*(PINS+1)-1:0] pu_minor, pd_minor;
    logic [6:0] delay_code;
    logic [8*PINS-1:0] rx_byte = '0;
    logic [8*PINS-1:0] tx_byte;
    logic [3:0] status;
    logic ck4 = 1'b0;

    epidot_logic #(.PINS(PINS), .WRITE_LATENCY(WRITE_LATENCY)) dut (
        .clk(clk), .clk200(clk200), .rst_n(rst_n),
        .idle_request(idle_request), .write_command(write_command), .write_words(write_words),
        .write_ready(write_ready), .train_request(train_request), .write_data(write_data),
        .write_valid(write_valid), .read_valid(1'b0), .read_data('0), .read_ready(read_ready),
        .ready(ready),
        .reg_address(reg_address), .reg_write(reg_write), .reg_write_data(reg_write_data),
        .reg_read_data(reg_read_data),
        .comparator_up(comparator_up), .comparator_select(comparator_select),
        .comparator_clock(comparator_clock),
        .replica_pu_m(replica_pu_m), .replica_pu_l(replica_pu_l),
        .replica_pd_m(replica_pd_m), .replica_pd_l(replica_pd_l),
        .pic_enable(pic_enable), .vref_fast(vref_fast), .bias_enable(bias_enable),
        .code_line(code_line), .code_line_return(code_line),
        .terminator_on(terminator_on), .pu_major(pu_major), .pu_minor(pu_minor),
        .pd_major(pd_major), .pd_minor(pd_minor),
        .strobe_gate(strobe_gate), .delay_code(delay_code), .ck4(ck4), .rx_byte(rx_byte),
        .tx_byte(tx_byte), .drive_enable(drive_enable), .strobe_enable(strobe_enable),
        .status(status), .cal_fail(cal_fail)
    );

    model_pic pic (
        .compare_clock(comparator_clock), .select(comparator_select), .pic_enable(pic_enable),
        .vref_fast(vref_fast), .replica_pu_m(replica_pu_m), .replica_pu_l(replica_pu_l),
        .replica_pd_m(replica_pd_m), .replica_pd_l(replica_pd_l), .up(comparator_up)
    );

    // plusargs
    function automatic int whole_arg(input string name, input int low, input int high);
        int value;
        string text, rest;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s given", name);
        if ($sscanf(text, "%d%s", value, rest) != 1) $fatal(1, "+%s=%s is not a whole number", name, text);
        if (value < low || value > high) $fatal(1, "+%s=%s lies outside %0d to %0d", name, text, low, high);
        return value;
    endfunction

    function automatic real number_arg(input string name, input real low, input real high);
        real value;
        string text, rest;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s given", name);
        if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "+%s=%s is not a number", name, text);
        if (value < low || value > high) $fatal(1, "+%s=%s lies outside %g to %g", name, text, low, high);
        return value;
    endfunction

    // a word as its bits in the order sent, bit 0 first
    function automatic logic [15:0] word_arg(input string name);
        string text;
        logic [15:0] word;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s given", name);
        if (text.len() != 16) $fatal(1, "+%s=%s is not 16 bits", name, text);
        for (int j = 0; j < 16; j++) begin
            if (text[j] == "0") word[j] = 1'b0;
            else if (text[j] == "1") word[j] = 1'b1;
            else $fatal(1, "+%s=%s holds a character other than 0 and 1", name, text);
        end
        return word;
    endfunction

    // slice controls and the controller's bursts, for the lane's deck
    always @(strobe_gate) $display("event gate %.3f %0d", $realtime, strobe_gate);
    always @(bias_enable) $display("event bias %.3f %0d", $realtime, bias_enable);
    always @(terminator_on) $display("event terminator %.3f %0d", $realtime, terminator_on);
    always @(pic_enable) $display("event pic %.3f %0d", $realtime, pic_enable);
    always @(drive_enable) $display("event drive %.3f %0d", $realtime, drive_enable);

    // controller, as in idle_exit_tb: a command is held until the logic takes it, and the burst's first
    // DQS edge follows WRITE_LATENCY word clocks and the controller's phase after the edge that takes it
    real phase;
    bit want_write = 0;
    int accepted = 0;

    always @(posedge clk) begin
        if (write_command && write_ready) begin
            write_command <= 1'b0;
            want_write = 0;
            accepted++;
            $display("burst %.3f", $realtime + WRITE_LATENCY * 10.0 + phase);
        end else if (!write_command && want_write) begin
            write_words <= 5'd1;
            write_command <= 1'b1;
        end
    end

    // the lane's divided strobe and bytes: one row an event, time in ns, ck4 and the byte in stream order
    task automatic replay(input string path);
        integer handle, count;
        real time_ns;
        int level;
        string line, bits;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            count = $sscanf(line, "%f %d %s", time_ns, level, bits);
            if (count != 3 || level < 0 || level > 1 || bits.len() != 8)
                $fatal(1, "%s: bad row '%s'", path, line);
            if (time_ns < $realtime) $fatal(1, "%s: row at %.3f ns is out of order", path, time_ns);
            #(time_ns - $realtime);
            for (int j = 0; j < 8; j++) begin
                if (bits[j] != "0" && bits[j] != "1") $fatal(1, "%s: bad byte in '%s'", path, line);
                rx_byte[j] = (bits[j] == "1");
            end
            ck4 = level[0];
        end
        $fclose(handle);
    endtask

    // words at the user port; an unknown bit counts as an error
    function automatic int bit_errors(input logic [15:0] received, input logic [15:0] expected);
        int count = 0;
        for (int j = 0; j < 16; j++) if (received[j] !== expected[j]) count++;
        return count;
    endfunction

    logic [15:0] entry_word, exit_word;
    bit exited = 0;
    int entry_seen = 0;
    int entry_errors = 0;
    int exit_seen = 0;
    int first_errors = 0;
    real exit_time, first_time;

    always @(posedge clk) begin
        if (write_valid === 1'b1) begin
            if (!exited) begin
                entry_seen++;
                entry_errors += bit_errors(write_data[15:0], entry_word);
            end else begin
                if (exit_seen == 0) begin
                    first_time = $realtime;
                    first_errors = bit_errors(write_data[15:0], exit_word);
                end
                exit_seen++;
            end
        end
    end

    initial begin : run
        string path;
        int code, slip, idle_words, cycles;
        bit replaying;

        code = whole_arg("code", 0, 127);
        slip = whole_arg("slip", 0, 7);
        idle_words = whole_arg("idle_words", 1, 100);
        phase = number_arg("phase_ns", 0.0, 9.9);
        entry_word = word_arg("entry_word");
        exit_word = word_arg("exit_word");
        replaying = $value$plusargs("replay=%s", path);
        if (replaying) begin
            fork
                replay(path);
            join_none
        end

        // bring-up with the trained code and slip in the override registers
        // replica crossing near the typical corner's, a stand-in that only sets when bring-up ends
        pic.nominal(12.4);
        #100 rst_n = 1'b1;
        @(negedge clk) begin
            reg_address = STROBE_OVERRIDE;
            reg_write_data = {5'd0, 3'(slip), 1'b0, 7'(code)};
            reg_write = 1'b1;
        end
        @(negedge clk) begin
            reg_address = CONTROL;
            reg_write_data = 16'b010;
        end
        @(negedge clk) reg_write = 1'b0;
        for (int k = 0; k < READY_LIMIT && !ready; k++) @(posedge clk);
        if (!ready) $fatal(1, "the logic is not ready (status %0d)", status);
        if (delay_code != code || dut.slip != slip) $fatal(1, "the logic holds code %0d and slip %0d", delay_code, dut.slip);

        // one write, then idle once the logic has taken it
        repeat (4) @(posedge clk);
        @(negedge clk) want_write = 1;
        wait (accepted == 1);
        @(negedge clk) idle_request = 1'b1;
        for (int k = 0; k < LIMIT && !(dut.control.state == IDLE && !bias_enable); k++) @(negedge clk);
        if (dut.control.state != IDLE || bias_enable) $fatal(1, "the logic did not enter idle");

        // The exit request is the edge that samples idle_request low, idle_words word clocks after the
        // edge that turned the bias off.
        repeat (idle_words - 1) @(negedge clk);
        begin
            idle_request = 1'b0;
            want_write = 1;
        end
        @(posedge clk) begin
            exit_time = $realtime;
            exited = 1;
        end
        $display("exit %.3f", exit_time);

        if (!replaying) begin
            wait (accepted == 2);
            @(negedge clk);
            for (int k = 0; k < LIMIT && (strobe_gate || dut.control.busy); k++) @(negedge clk);
            if (strobe_gate) $fatal(1, "the gate stayed open after the exit burst");
            $finish;
        end

        for (int k = 0; k < LIMIT && exit_seen == 0; k++) @(posedge clk);
        if (exit_seen == 0) $fatal(1, "no word within %0d word clocks of the idle exit", LIMIT);
        if (entry_seen != 1) $fatal(1, "%0d words arrived before idle, not one", entry_seen);
        cycles = $rtoi((first_time - exit_time) / 10.0 + 0.5);
        $display("entry_word_errors = %0d", entry_errors);
        $display("first_word_errors = %0d", first_errors);
        $display("first_word_bits = 16");
        $display("idle_exit_cycles = %0d", cycles);
        $finish;
    end

endmodule
