// Strobe training of epidot_logic on the link model's table of delay codes (code pass lag a line)
`timescale 1ns / 1ps

module dqs_train_model_tb;

    localparam int PINS = 8;
    localparam int WRITE_LATENCY = 2;
    localparam int TRAIN_WORDS = 8;
    localparam int FRAME = 12;
    localparam int LIMIT = 12000;
    localparam real PHASE = 3.0;
    // stand-in for the strobe path's delay, a design value: training takes only each code's pass and lag
    localparam real STROBE_DELAY = 2.0;
    localparam int ERROR_PER_MILLE = 250;

    // clocks
    logic clk = 1'b0;
    logic clk200 = 1'b0;
    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk <= !clk;

    // logic and its ports
    logic rst_n = 1'b0;
    logic write_command = 1'b0;
    logic [3:0] reg_address = '0;
    logic write_ready, train_request, write_valid, read_ready, ready;
    logic [16*PINS-1:0] write_data;
    logic [15:0] reg_read_data;
    logic comparator_up = 1'b0;
    logic comparator_select, comparator_clock, pic_enable, vref_fast, bias_enable, code_line;
    logic [6:0] replica_pu_m, replica_pd_m;
    logic [2:0] replica_pu_l, replica_pd_l;
    logic terminator_on, strobe_gate, drive_enable, strobe_enable, cal_fail;
    logic [7*(PINS+1)-1:0] pu_major, pd_major;
    logic [3*(PINS+1)-1:0] pu_minor, pd_minor;
    logic [6:0] delay_code;
    logic ck4 = 1'b0;
    logic [8*PINS-1:0] rx_byte = '0;
    logic [8*PINS-1:0] tx_byte;
    logic [3:0] status;

    epidot_logic #(.PINS(PINS), .WRITE_LATENCY(WRITE_LATENCY)) dut (
        .clk(clk), .clk200(clk200), .rst_n(rst_n),
        .idle_request(1'b0), .write_command(write_command), .write_words(5'(TRAIN_WORDS)),
        .write_ready(write_ready), .train_request(train_request), .write_data(write_data),
        .write_valid(write_valid), .read_valid(1'b0), .read_data('0), .read_ready(read_ready),
        .ready(ready),
        .reg_address(reg_address), .reg_write(1'b0), .reg_write_data(16'd0), .reg_read_data(reg_read_data),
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

    // A comparator whose replicas cross VREF between 12 and 13 units on, so both loops hold 12
    int pu_units, pd_units;
    assign pu_units = 4 * $countones(replica_pu_m) + $countones(replica_pu_l);
    assign pd_units = 4 * $countones(replica_pd_m) + $countones(replica_pd_l);

    always @(posedge comparator_clock) begin
        #1.5 comparator_up = comparator_select ? (pu_units > 12) : (pd_units <= 12);
    end

    // code table
    bit passes [128];
    int lags [128];

    task automatic read_table(input string path);
        integer handle, code, passed, lag, rows;
        string line, rest;
        bit seen [128];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open the code table %s", path);
        for (int i = 0; i < 128; i++) seen[i] = 0;
        rows = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%d %d %d %s", code, passed, lag, rest) != 3)
                $fatal(1, "%s: '%s' is not a row of code, pass and lag", path, line);
            if (code < 0 || code > 127 || seen[code]) $fatal(1, "%s: code %0d is out of range or repeated", path, code);
            if (passed != 0 && passed != 1) $fatal(1, "%s: pass of code %0d is %0d, not 0 or 1", path, code, passed);
            if (lag < 0 || lag > 9) $fatal(1, "%s: lag of code %0d is %0d, not 0 to 9", path, code, lag);
            passes[code] = passed;
            lags[code] = lag;
            seen[code] = 1;
            rows++;
        end
        $fclose(handle);
        if (rows != 128) $fatal(1, "%s holds %0d codes, not 128", path, rows);
    endtask

    // The training burst: 8 preamble bits, PRBS7 from the seed 0x7F, 16 postamble bits
    logic [8 + 16*TRAIN_WORDS + 16 - 1:0] burst_bits;

    initial begin : training_burst
        logic [6:0] state;
        state = 7'h7F;
        burst_bits = '0;
        for (int k = 0; k < 8; k++) burst_bits[k] = k % 2;
        for (int k = 0; k < 16 * TRAIN_WORDS; k++) begin
            burst_bits[8 + k] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
    end

    // Deserialised stream of one burst. Gated strobe edge k samples burst bit k + lag and lands at stream
    // position k + 12; positions before 12 hold whatever the deserialisers held. A failing code flips
    // bits at random.
    integer error_seed = 3;

    function automatic logic stream_bit(input int position, input int pin, input int code);
        int index;
        logic value;
        index = position - FRAME + lags[code];
        if (position < FRAME) return position[0] ^ pin[0];
        value = (index < $bits(burst_bits)) ? burst_bits[index] : 1'b0;
        if (!passes[code] && ($unsigned($random(error_seed)) % 1000) < ERROR_PER_MILLE) value = !value;
        return value;
    endfunction

    task automatic deliver(input real first, input int code);
        for (int n = 0; n <= 2 * TRAIN_WORDS + 2; n++) begin
            #(first + STROBE_DELAY + 5.0 * n - 1.0 - $realtime);
            for (int pin = 0; pin < PINS; pin++)
                for (int j = 0; j < 8; j++) rx_byte[8*pin + j] = stream_bit(8*n + j, pin, code);
            #1.0;
            if (strobe_gate !== 1'b1) $fatal(1, "the strobe gate is closed at ck4 edge %0d of a burst", n);
            ck4 = 1'b1;
            #2.5 ck4 = 1'b0;
        end
    endtask

    // controller: one training burst for each request
    int bursts = 0;

    always @(posedge clk) begin
        if (write_command && write_ready) begin
            write_command <= 1'b0;
            bursts++;
            fork
                deliver($realtime + WRITE_LATENCY * 10.0 + PHASE, delay_code);
            join_none
        end else if (!write_command && write_ready && train_request) begin
            write_command <= 1'b1;
        end
    end

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk) reg_address = address;
        @(negedge clk) value = reg_read_data;
    endtask

    initial begin : run
        string path;
        int cycles;
        logic [15:0] strobe, train_cycles;
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table given");
        read_table(path);

        #100 rst_n = 1'b1;
        cycles = 0;
        while (!ready && status == 4'd0 && cycles < LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        if (!ready && status == 4'd0) $fatal(1, "training did not end within %0d word clocks", LIMIT);
        repeat (2) @(posedge clk);

        read_register(4'd2, strobe);
        read_register(4'd3, train_cycles);
        $display("trained_code = %0d", strobe[6:0]);
        $display("trained_slip = %0d", strobe[10:8]);
        $display("train_status = %0d", status);
        $display("train_cycles = %0d", train_cycles[12:0]);
        $display("train_bursts = %0d", bursts);
        $finish;
    end

endmodule
