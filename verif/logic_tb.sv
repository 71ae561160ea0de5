// Self-checking bench of epidot_logic closed around the slice's model, one case a run. It is compiled with
// idle_exit_tb.sv, which holds the models, and prints one PASS or FAIL line with the case's name.
`timescale 1ns / 1ps

module logic_tb;

    localparam int PINS = 8;
    localparam int PADS = PINS + 1;
    localparam int WRITE_LATENCY = 2;
    localparam int TRAIN_WORDS = 8;
    localparam real WATCHDOG_NS = 400000.0;

    // register addresses and sequencer states
    localparam logic [3:0] STATUS = 4'd0;
    localparam logic [3:0] CODES = 4'd1;
    localparam logic [3:0] STROBE = 4'd2;
    localparam logic [3:0] TRAIN_CYCLES = 4'd3;
    localparam logic [3:0] CONTROL = 4'd6;
    localparam logic [3:0] STROBE_OVERRIDE = 4'd7;
    localparam logic [3:0] CODE_OVERRIDE = 4'd8;
    localparam logic [3:0] TRAIN = 4'd5;
    localparam logic [3:0] READY = 4'd6;
    localparam logic [3:0] IDLE = 4'd8;
    localparam logic [3:0] FAIL = 4'd10;

    string case_name, scenario;

    // clocks
    logic clk = 1'b0;
    logic clk200 = 1'b0;
    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk <= !clk;

    // Inputs as the testbench drives them. The reset case holds every input unknown until reset.
    bit inputs_known = 1;
    logic rst_n_drive = 1'b1;
    logic idle_request_drive = 1'b0;
    logic write_command_drive = 1'b0;
    logic [4:0] write_words_drive = '0;
    logic read_valid_drive = 1'b0;
    logic [16*PINS-1:0] read_data_drive = '0;
    logic [3:0] reg_address_drive = STATUS;
    logic reg_write_drive = 1'b0;
    logic [15:0] reg_write_data_drive = '0;
    logic line_return_drive;

    wire clk_in = inputs_known ? clk : 1'bx;
    wire clk200_in = inputs_known ? clk200 : 1'bx;
    wire rst_n = inputs_known ? rst_n_drive : 1'bx;
    wire idle_request = inputs_known ? idle_request_drive : 1'bx;
    wire write_command = inputs_known ? write_command_drive : 1'bx;
    wire [4:0] write_words = inputs_known ? write_words_drive : 'x;
    wire read_valid = inputs_known ? read_valid_drive : 1'bx;
    wire [16*PINS-1:0] read_data = inputs_known ? read_data_drive : 'x;
    wire [3:0] reg_address = inputs_known ? reg_address_drive : 'x;
    wire reg_write = inputs_known ? reg_write_drive : 1'bx;
    wire [15:0] reg_write_data = inputs_known ? reg_write_data_drive : 'x;
    wire code_line_return = inputs_known ? line_return_drive : 1'bx;
    logic comparator_answer, ck4_model;
    logic [8*PINS-1:0] rx_byte_model;
    wire comparator_up = inputs_known ? comparator_answer : 1'bx;
    wire ck4 = inputs_known ? ck4_model : 1'bx;
    wire [8*PINS-1:0] rx_byte = inputs_known ? rx_byte_model : 'x;

    // outputs
    logic write_ready, train_request, write_valid, read_ready, ready;
    logic [16*PINS-1:0] write_data;
    logic [15:0] reg_read_data;
    logic comparator_select, comparator_clock, pic_enable, vref_fast, bias_enable, code_line;
    logic [6:0] replica_pu_m, replica_pd_m;
    logic [2:0] replica_pu_l, replica_pd_l;
    logic terminator_on, strobe_gate, drive_enable, strobe_enable, cal_fail;
    logic [7*PADS-1:0] pu_major, pd_major;
    logic [3*PADS-1:0] pu_minor, pd_minor;
    logic [6:0] delay_code;
    logic [8*PINS-1:0] tx_byte;
    logic [3:0] status;
    logic dqs_pad;

    epidot_logic #(.PINS(PINS), .WRITE_LATENCY(WRITE_LATENCY)) dut (
        .clk(clk_in), .clk200(clk200_in), .rst_n(rst_n),
        .idle_request(idle_request), .write_command(write_command), .write_words(write_words),
        .write_ready(write_ready), .train_request(train_request), .write_data(write_data),
        .write_valid(write_valid), .read_valid(read_valid), .read_data(read_data), .read_ready(read_ready),
        .ready(ready),
        .reg_address(reg_address), .reg_write(reg_write), .reg_write_data(reg_write_data),
        .reg_read_data(reg_read_data),
        .comparator_up(comparator_up), .comparator_select(comparator_select),
        .comparator_clock(comparator_clock),
        .replica_pu_m(replica_pu_m), .replica_pu_l(replica_pu_l),
        .replica_pd_m(replica_pd_m), .replica_pd_l(replica_pd_l),
        .pic_enable(pic_enable), .vref_fast(vref_fast), .bias_enable(bias_enable),
        .code_line(code_line), .code_line_return(code_line_return),
        .terminator_on(terminator_on), .pu_major(pu_major), .pu_minor(pu_minor),
        .pd_major(pd_major), .pd_minor(pd_minor),
        .strobe_gate(strobe_gate), .delay_code(delay_code), .ck4(ck4), .rx_byte(rx_byte),
        .tx_byte(tx_byte), .drive_enable(drive_enable), .strobe_enable(strobe_enable),
        .status(status), .cal_fail(cal_fail)
    );

    model_pic pic (
        .compare_clock(comparator_clock), .select(comparator_select), .pic_enable(pic_enable),
        .vref_fast(vref_fast), .replica_pu_m(replica_pu_m), .replica_pu_l(replica_pu_l),
        .replica_pd_m(replica_pd_m), .replica_pd_l(replica_pd_l), .up(comparator_answer)
    );

    model_write_path #(.PINS(PINS)) path (
        .gate(strobe_gate), .delay_code(delay_code), .bias_enable(bias_enable),
        .slice_strobe(strobe_enable === 1'b1 && drive_enable === 1'b1), .dqs_pad(dqs_pad),
        .ck4(ck4_model), .rx_byte(rx_byte_model)
    );

    // Checks

    int failures = 0;
    int checks = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 8) $display("  %s: %s", case_name, message);
        end
    endtask

    // unknown output bits after reset, counted at both edges of every clock
    bit reset_done = 0;
    int unknown_bits = 0;
    // every output of the logic, zero-extended
    wire [511:0] outputs = {
        write_ready, train_request, write_data, write_valid, read_ready, ready, reg_read_data,
        comparator_select, comparator_clock, replica_pu_m, replica_pu_l, replica_pd_m, replica_pd_l, pic_enable,
        vref_fast, bias_enable, code_line, terminator_on, pu_major, pu_minor, pd_major, pd_minor, strobe_gate,
        delay_code, tx_byte, drive_enable, strobe_enable, status, cal_fail};

    always @(clk_in or clk200_in or ck4) begin
        if (reset_done && $isunknown(outputs)) begin
            for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown_bits++;
        end
    end

    // Plusargs

    function automatic real real_arg(input string name);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s given", name);
        if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "+%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic int int_arg(input string name);
        real value;
        value = real_arg(name);
        if (value != $rtoi(value)) $fatal(1, "+%s must be a whole number", name);
        return $rtoi(value);
    endfunction

    function automatic int optional_int(input string name, input int fallback);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        return int_arg(name);
    endfunction

    function automatic real optional_real(input string name, input real fallback);
        string text;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        return real_arg(name);
    endfunction

    // Register port, driven between clock edges

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_address_drive = address;
        reg_write_data_drive = value;
        reg_write_drive = 1'b1;
        @(negedge clk);
        reg_write_drive = 1'b0;
        reg_address_drive = STATUS;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk) reg_address_drive = address;
        @(negedge clk) value = reg_read_data;
        reg_address_drive = STATUS;
    endtask

    // Pad codes from the thermometer lines; a line pattern that isn't a thermometer reads as -1
    function automatic int pad_code(input int pad, input bit pull_up);
        logic [6:0] major;
        logic [2:0] minor;
        major = pull_up ? pu_major[7*pad +: 7] : pd_major[7*pad +: 7];
        minor = pull_up ? pu_minor[3*pad +: 3] : pd_minor[3*pad +: 3];
        if ($isunknown(major) || $isunknown(minor)) return -1;
        if (((major + 7'd1) & major) != 0 || ((minor + 3'd1) & minor) != 0) return -1;
        return 4 * $countones(major) + $countones(minor);
    endfunction

    task automatic check_pads(input int pd, input int pu, input string when);
        for (int pad = 0; pad < PADS; pad++) begin
            check(pad_code(pad, 0) == pd && pad_code(pad, 1) == pu,
                $sformatf("%s: pad %0d holds pd %0d pu %0d, expected pd %0d pu %0d", when, pad,
                    pad_code(pad, 0), pad_code(pad, 1), pd, pu));
        end
    endtask

    // Controller

    logic [16*PINS-1:0] training_pattern [32];
    logic [16*PINS-1:0] pending_words [32];
    logic [16*PINS-1:0] expected [$];
    int pending_count = 0;
    bit user_pending = 0;
    int training_answers = 1000000;
    real phase = 3.0;
    int accepted_bursts = 0;
    real last_accept = 0.0;
    bit burst_in_flight = 0;
    integer data_seed = 17;

    initial begin : pattern
        logic [6:0] state;
        state = 7'h7F;
        for (int w = 0; w < TRAIN_WORDS; w++) begin
            for (int i = 0; i < 16; i++) begin
                for (int pin = 0; pin < PINS; pin++) training_pattern[w][16*pin + i] = state[6];
                state = {state[5:0], state[6] ^ state[5]};
            end
        end
    end

    // A command is held until the logic takes it; the first DQS edge follows WRITE_LATENCY word clocks
    // and the controller's phase after the taking edge.
    bit command_is_training = 0;

    always @(posedge clk) begin
        if (write_command_drive && write_ready === 1'b1) begin
            write_command_drive <= 1'b0;
            accepted_bursts++;
            last_accept = $realtime;
            burst_in_flight = 1;
            if (command_is_training) begin
                for (int w = 0; w < TRAIN_WORDS; w++) path.data[w] = training_pattern[w];
                path.burst($realtime + WRITE_LATENCY * 10.0 + phase, TRAIN_WORDS);
                training_answers--;
            end else begin
                for (int w = 0; w < pending_count; w++) begin
                    path.data[w] = pending_words[w];
                    expected.push_back(pending_words[w]);
                end
                path.burst($realtime + WRITE_LATENCY * 10.0 + phase, pending_count);
                user_pending = 0;
            end
        end else if (!write_command_drive && reset_done) begin
            if (user_pending) begin
                command_is_training = 0;
                write_words_drive <= 5'(pending_count);
                write_command_drive <= 1'b1;
            end else if (training_answers > 0 && train_request === 1'b1 && write_ready === 1'b1) begin
                command_is_training = 1;
                write_words_drive <= 5'(TRAIN_WORDS);
                write_command_drive <= 1'b1;
            end
        end
    end

    real last_close = 0.0;

    always @(negedge strobe_gate) begin
        burst_in_flight = 0;
        last_close = $realtime;
    end

    // Queues a user burst of random words and waits until the logic has taken it
    task automatic write_burst(input int words);
        int cycles;
        while (user_pending) @(posedge clk);
        for (int w = 0; w < words; w++)
            for (int pin = 0; pin < PINS; pin++) pending_words[w][16*pin +: 16] = $random(data_seed);
        pending_count = words;
        user_pending = 1;
        cycles = 0;
        while (user_pending && cycles < 2000) begin
            @(posedge clk);
            cycles++;
        end
        check(!user_pending, "a write command was never taken");
        if (user_pending) begin
            @(negedge clk) write_command_drive = 1'b0;
            user_pending = 0;
        end
    endtask

    // received words, each compared with the next one expected
    int word_errors = 0;
    int unexpected_words = 0;
    bit first_pending = 0;
    bit first_good = 0;
    bit first_seen = 0;

    always @(posedge clk) begin
        if (reset_done && write_valid === 1'b1) begin
            if (expected.size() == 0) begin
                unexpected_words++;
            end else begin
                if (write_data !== expected[0]) word_errors++;
                if (first_pending) begin
                    first_good = (write_data === expected[0]);
                    first_seen = 1;
                    first_pending = 0;
                end
                void'(expected.pop_front());
            end
        end
    end

    // Waits for the words in flight and checks them all, and the first one since the last mark
    task automatic settle_writes(input string what);
        int wait_cycles;
        wait_cycles = 0;
        while ((expected.size() != 0 || user_pending || burst_in_flight) && wait_cycles < 400) begin
            @(posedge clk);
            wait_cycles++;
        end
        repeat (8) @(posedge clk);
        check(expected.size() == 0, $sformatf("%s: %0d words never arrived", what, expected.size()));
        check(word_errors == 0, $sformatf("%s: %0d words in error", what, word_errors));
        check(unexpected_words == 0, $sformatf("%s: %0d words that no burst carried", what, unexpected_words));
        expected.delete();
        word_errors = 0;
        unexpected_words = 0;
    endtask

    task automatic mark_first();
        first_pending = 1;
        first_seen = 0;
        first_good = 0;
    endtask

    task automatic check_first(input string what);
        check(first_seen && first_good, $sformatf("first word after %s is %s", what,
            first_seen ? "in error" : "missing"));
    endtask

    // Read bursts: each pin's serializer bytes are a zero byte, the words low byte first, a zero byte
    logic [8*PINS-1:0] read_expected [$];
    logic [8*PINS-1:0] read_received [$];
    int read_bursts_seen = 0;
    bit read_active = 0;
    int gate_during_read = 0;

    task automatic read_burst(input int words);
        logic [16*PINS-1:0] word;
        logic [8*PINS-1:0] low, high;
        read_expected.delete();
        read_received.delete();
        read_expected.push_back('0);
        @(negedge clk);
        while (read_ready !== 1'b1) @(negedge clk);
        for (int w = 0; w < words; w++) begin
            for (int pin = 0; pin < PINS; pin++) begin
                word[16*pin +: 16] = $random(data_seed);
                low[8*pin +: 8] = word[16*pin +: 8];
                high[8*pin +: 8] = word[16*pin + 8 +: 8];
            end
            read_expected.push_back(low);
            read_expected.push_back(high);
            read_valid_drive = 1'b1;
            read_data_drive = word;
            @(negedge clk);
        end
        read_valid_drive = 1'b0;
        read_expected.push_back('0);
        repeat (6) @(negedge clk);
    endtask

    always @(posedge clk200) begin
        if (reset_done && drive_enable === 1'b1) begin
            read_received.push_back(tx_byte);
            read_active = 1;
        end else if (read_active) begin
            read_active = 0;
            read_bursts_seen++;
        end
    end

    always @(posedge clk) if (reset_done && drive_enable === 1'b1 && strobe_gate === 1'b1) gate_during_read++;

    task automatic check_read(input string what);
        bit same;
        same = (read_received.size() == read_expected.size());
        for (int i = 0; same && i < read_expected.size(); i++) same = (read_received[i] === read_expected[i]);
        check(same, $sformatf("%s: %0d byte slots sent, differing from the %0d expected", what,
            read_received.size(), read_expected.size()));
        check(read_received.size() >= 3 && {read_received[2], read_received[1]} === {read_expected[2], read_expected[1]},
            $sformatf("%s: first word", what));
        check(gate_during_read == 0, $sformatf("%s: the strobe gate was open during the read", what));
    endtask

    // Bring-up

    real reset_time;
    real held_time = -1.0;
    int override_code = 60;
    int override_slip = 4;

    always @(posedge clk) begin
        if (reset_done && held_time < 0 && reg_address_drive == STATUS && reg_read_data[8] === 1'b1)
            held_time = $realtime - 10.0;
    end

    function automatic logic [3:0] state();
        return dut.control.state;
    endfunction

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int cycles);
        cycles = 0;
        while (state() !== wanted && state() !== FAIL && cycles < limit) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    task automatic bring_up(input bit with_training);
        int cycles;
        @(negedge clk);
        inputs_known = 1;
        rst_n_drive = 1'b0;
        repeat (3) @(negedge clk);
        rst_n_drive = 1'b1;
        reset_time = $realtime;
        reset_done = 1;
        if (!with_training) begin
            write_register(STROBE_OVERRIDE, {5'd0, 3'(override_slip), 1'b0, 7'(override_code)});
            write_register(CONTROL, 16'h0002);
        end
        cycles = 0;
        while (state() != READY && state() != FAIL && cycles < 10000) begin
            @(posedge clk);
            cycles++;
        end
    endtask

    // First hold, and the codes that every pad has taken when the terminators first come on
    int first_pd = -1;
    int first_pu = -1;
    int first_pads_pd [PADS];
    int first_pads_pu [PADS];
    bit terminators_came_on = 0;

    always @(posedge clk) begin
        if (reset_done && first_pd < 0 && dut.held === 1'b1) begin
            first_pd = dut.pd_code;
            first_pu = dut.pu_code;
        end
    end

    always @(posedge terminator_on) begin
        if (reset_done && !terminators_came_on) begin
            #1;
            for (int pad = 0; pad < PADS; pad++) begin
                first_pads_pd[pad] = pad_code(pad, 0);
                first_pads_pu[pad] = pad_code(pad, 1);
            end
            terminators_came_on = 1;
        end
    end

    function automatic bit near(input int code, input real crossing, input real tolerance);
        return code >= crossing - tolerance && code <= crossing + tolerance;
    endfunction

    // The first hold and the pads' first codes must equal the settled model's codes, unless the case makes
    // its first hold on an unsettled loop, and so must the held codes at 512 word clocks. A noisy comparator
    // has no exact answer, so its held codes must instead lie within the tolerance of the crossing. Either
    // way they must then stay put over four refreshes of 128 word clocks, and every pad must follow them.
    task automatic check_calibration();
        logic [15:0] codes;
        int pd, pu, expect_pd, expect_pu, changes;
        real tolerance, crossing_pd, crossing_pu;
        tolerance = real_arg("crossing_tolerance");
        expect_pd = int_arg("expect_pd");
        expect_pu = int_arg("expect_pu");
        check(state() == READY, $sformatf("state %0d after bring-up, not ready", state()));
        check(held_time > 0 && held_time - reset_time <= 5120.0,
            $sformatf("codes held %0.0f word clocks after reset, limit 512", (held_time - reset_time) / 10.0));
        repeat (2) @(posedge clk);
        check(terminators_came_on, "the terminators did not come on after bring-up");
        if (int_arg("check_first_hold")) begin
            check(first_pd == expect_pd && first_pu == expect_pu, $sformatf(
                "first hold pd %0d pu %0d, the settled model pd %0d pu %0d", first_pd, first_pu, expect_pd, expect_pu));
            for (int pad = 0; pad < PADS; pad++) begin
                check(first_pads_pd[pad] == expect_pd && first_pads_pu[pad] == expect_pu, $sformatf(
                    "pad %0d had pd %0d pu %0d when the terminators came on, the settled model pd %0d pu %0d", pad,
                    first_pads_pd[pad], first_pads_pu[pad], expect_pd, expect_pu));
            end
        end

        if ($realtime < reset_time + 5100.0) #(reset_time + 5100.0 - $realtime);
        read_register(CODES, codes);
        pu = codes[4:0];
        pd = codes[12:8];
        if (tolerance == 0.0) begin
            check(pd == expect_pd && pu == expect_pu,
                $sformatf("held pd %0d pu %0d at 512 word clocks, the model pd %0d pu %0d", pd, pu, expect_pd, expect_pu));
        end else begin
            crossing_pd = real_arg("crossing_pd");
            crossing_pu = real_arg("crossing_pu");
            check(near(pd, crossing_pd, tolerance) && near(pu, crossing_pu, tolerance), $sformatf(
                "held pd %0d pu %0d at 512 word clocks, crossings %0.2f and %0.2f, tolerance %0.1f codes", pd, pu,
                crossing_pd, crossing_pu, tolerance));
        end
        check(cal_fail === 1'(int_arg("expect_cal_fail")), $sformatf("cal_fail is %b", cal_fail));
        check(status == 4'(int_arg("expect_status")), $sformatf("status %0d, expected %0d", status, int_arg("expect_status")));
        check(terminator_on === 1'b1, "terminators off when ready");

        changes = 0;
        repeat (4 * 128) begin
            @(posedge clk);
            if (dut.pd_code != 5'(pd) || dut.pu_code != 5'(pu)) changes++;
        end
        check(changes == 0, $sformatf("held codes moved off pd %0d pu %0d in %0d of the next 512 word clocks", pd, pu,
            changes));
        for (int pad = 0; pad < PADS; pad++) begin
            check(pad_code(pad, 0) == pd && pad_code(pad, 1) == pu, $sformatf(
                "pad %0d holds pd %0d pu %0d, zq_cal pd %0d pu %0d", pad, pad_code(pad, 0), pad_code(pad, 1), pd, pu));
        end
        $display("  %s: held pd %0d pu %0d, first hold pd %0d pu %0d at %0.0f word clocks after reset, cal_fail %b",
            case_name, pd, pu, first_pd, first_pu, (held_time - reset_time) / 10.0, cal_fail);
    endtask

    // Scenarios

    task automatic scenario_calibration();
        bring_up(0);
        check_calibration();
    endtask

    // 10 us of idle at the ff tables: codes and cal_fail untouched, no training, a clean write after
    int idle_code_changes = 0;
    int idle_cal_fail = 0;
    bit watch_idle = 0;
    logic [7*PADS*2 + 3*PADS*2 - 1:0] watched_lines;

    always @(posedge clk) begin
        if (watch_idle) begin
            if ({pu_major, pu_minor, pd_major, pd_minor} !== watched_lines) idle_code_changes++;
            if (cal_fail !== 1'b0) idle_cal_fail++;
        end
    end

    task automatic scenario_idle();
        logic [15:0] codes_before, codes_after;
        int cycles;
        bring_up(0);
        check_calibration();
        read_register(CODES, codes_before);
        mark_first();
        write_burst(4);
        settle_writes("write before idle");
        check_first("the write before idle");

        watched_lines = {pu_major, pu_minor, pd_major, pd_minor};
        watch_idle = 1;
        @(negedge clk) idle_request_drive = 1'b1;
        wait_state(IDLE, 100, cycles);
        check(state() == IDLE, "idle not entered");
        repeat (2) @(posedge clk);
        check(terminator_on === 1'b0 && bias_enable === 1'b0 && pic_enable === 1'b0 && strobe_gate === 1'b0,
            "idle leaves the terminator, bias, impedance controller or gate on");
        check(vref_fast === 1'b0, "VREF start-up path on in idle");
        #(real_arg("idle_ns"));
        check(comparator_clock === 1'b0, "comparator clocked in idle");
        @(negedge clk) idle_request_drive = 1'b0;
        wait_state(READY, 100, cycles);
        check(state() == READY && cycles <= 8, $sformatf("ready %0d word clocks after the idle exit", cycles));

        // zq_cal restarts its wait and compares again on the same replicas
        repeat (1000) @(posedge clk);
        watch_idle = 0;
        read_register(CODES, codes_after);
        check(codes_after == codes_before, $sformatf("held codes moved from %h to %h over idle", codes_before, codes_after));
        check(idle_code_changes == 0, $sformatf("pad codes changed in %0d word clocks of idle and after", idle_code_changes));
        check(idle_cal_fail == 0, $sformatf("cal_fail raised in %0d word clocks of idle and after", idle_cal_fail));
        check(delay_code == 7'(override_code), "the delay code moved over idle");
        mark_first();
        write_burst(4);
        settle_writes("write after idle");
        check_first("the idle exit");
    endtask

    // Code line: glitches, a dropped bit and a missed start bit each spoil one frame, which no pad takes
    bit line_advance = 0;
    bit line_force_high = 0;
    bit line_flip = 0;
    logic line_delayed = 1'b1;

    always @(posedge clk) line_delayed <= code_line;
    always @* line_return_drive = line_force_high ? 1'b1 : ((line_advance ? code_line : line_delayed) ^ line_flip);

    // Edge at which the sender starts a frame, the first zero after the eleven ones of stop bit and gap.
    // Frame bit b (0 the start bit, 1 to 10 the codes, 11 the parity, 12 the stop bit) is on the returning
    // line from start + 10 + 10 b and is sampled by the receivers at start + 20 + 10 b.
    task automatic next_frame(output real start);
        int ones;
        ones = 0;
        forever begin
            @(posedge clk);
            #1;
            if (code_line === 1'b0 && ones >= 11) break;
            ones = (code_line === 1'b1) ? ones + 1 : 0;
        end
        start = $realtime - 1.0;
    endtask

    // flips frame bit b across its sampling edge
    task automatic flip_bit(input real start, input int b);
        #(start + 15.0 + 10.0 * b - $realtime);
        line_flip = 1;
        #10 line_flip = 0;
    endtask

    int code_changes = 0;
    bit watch_codes = 0;
    logic [7*PADS*2 + 3*PADS*2 - 1:0] lines_before;

    always @(posedge clk) begin
        if (watch_codes && {pu_major, pu_minor, pd_major, pd_minor} !== lines_before) code_changes++;
    end

    task automatic set_override_codes(input int pd, input int pu);
        write_register(CODE_OVERRIDE, {3'd0, 5'(pd), 3'd0, 5'(pu)});
        write_register(CONTROL, 16'h0006);
    endtask

    task automatic wait_pads(input int pd, input int pu, input int limit, output int cycles);
        bit done;
        cycles = 0;
        done = 0;
        while (!done && cycles < limit) begin
            @(posedge clk);
            cycles++;
            done = 1;
            for (int pad = 0; pad < PADS; pad++) done &= (pad_code(pad, 0) == pd && pad_code(pad, 1) == pu);
        end
    endtask

    task automatic spoil_frames(input bit shift);
        real start;
        if (!shift) begin
            // one code bit flipped in two frames in a row (bad parity), two bits (good parity, wrong
            // codes), the stop bit
            next_frame(start);
            flip_bit(start, 3);
            next_frame(start);
            flip_bit(start, 3);
            repeat (3) next_frame(start);
            flip_bit(start, 2);
            flip_bit(start, 7);
            repeat (3) next_frame(start);
            flip_bit(start, 12);
        end else begin
            // Code bit drop_bit vanishes from the line, so the rest of the frame arrives a bit early.
            // With a one dropped, parity and stop bit still pass.
            next_frame(start);
            #(start + 25.0 + 10.0 * optional_int("drop_bit", 0) - $realtime);
            line_advance = 1;
            #(10.0 * (13 - optional_int("drop_bit", 0)));
            line_advance = 0;
            repeat (3) next_frame(start);

            // a missed start bit, so the receivers start on the first zero of the codes
            next_frame(start);
            #(start + 15.0 - $realtime);
            line_force_high = 1;
            #10 line_force_high = 0;
        end
        repeat (2) next_frame(start);
    endtask

    task automatic scenario_code_line(input bit shift);
        int pd, pu, cycles;
        real start;
        bring_up(0);
        check_calibration();
        pd = optional_int("override_pd", 21);
        pu = optional_int("override_pu", 10);
        set_override_codes(pd, pu);
        wait_pads(pd, pu, 400, cycles);
        check_pads(pd, pu, "after the code override");

        // Spoiled frames with the terminators off in idle, where a pad would take a code at once, and
        // again with them on, where it waits for a hold window
        lines_before = {pu_major, pu_minor, pd_major, pd_minor};
        code_changes = 0;
        watch_codes = 1;
        @(negedge clk) idle_request_drive = 1'b1;
        wait_state(IDLE, 100, cycles);
        repeat (2) @(posedge clk);
        check(state() == IDLE && terminator_on === 1'b0, "idle not entered with the terminators off");
        spoil_frames(shift);
        @(negedge clk) idle_request_drive = 1'b0;
        wait_state(READY, 100, cycles);
        for (int round = 0; round < 4; round++) spoil_frames(shift);
        repeat (4) next_frame(start);
        repeat (130) @(posedge clk);
        watch_codes = 0;
        check(code_changes == 0, $sformatf("a spoiled frame reached the pads (%0d word clocks of changed lines)", code_changes));

        // the line still works
        set_override_codes(pd ^ 5'd3, pu ^ 5'd5);
        wait_pads(pd ^ 5'd3, pu ^ 5'd5, 400, cycles);
        check_pads(pd ^ 5'd3, pu ^ 5'd5, "after the spoiled frames");
    endtask

    // Pad loads under traffic while the held codes drift. A load seen at an edge was made at the edge
    // before, and it must not fall in a burst: the gate open, or a command taken earlier and its gate
    // not yet closed. A load at the edge that takes a command comes two word clocks ahead of the burst.
    real last_any [PADS];
    real last_pu [PADS];
    real last_pd [PADS];
    int previous_pu [PADS];
    int previous_pd [PADS];
    int window_errors = 0;
    int pad_loads = 0;
    bit watch_windows = 0;
    real gate_closed_at = 0.0;
    logic gate_before = 1'b0;

    task automatic window_fault(input int pad, input string what);
        window_errors++;
        if (window_errors <= 3) $display("  %s: pad %0d loaded %s at %0.1f ns", case_name, pad, what, $realtime);
    endtask

    always @(posedge clk) begin
        if (watch_windows) begin
            for (int pad = 0; pad < PADS; pad++) begin
                int pu_now, pd_now;
                bit pu_moved, pd_moved;
                pu_now = pad_code(pad, 1);
                pd_now = pad_code(pad, 0);
                pu_moved = (pu_now != previous_pu[pad]);
                pd_moved = (pd_now != previous_pd[pad]);
                if (pu_moved || pd_moved) begin
                    pad_loads++;
                    if (terminator_on === 1'b1) begin
                        if (pu_moved && pd_moved) window_fault(pad, "both legs at once");
                        if (gate_before === 1'b1 || (last_accept <= $realtime - 19.0 && last_close < last_accept))
                            window_fault(pad, "during a burst");
                        if ($realtime - last_any[pad] < 640.0 - 0.5) window_fault(pad, "within 64 word clocks");
                        if (pu_moved && $realtime - last_pu[pad] < 1280.0 - 0.5) window_fault(pad, "pull-up twice in a row");
                        if (pd_moved && $realtime - last_pd[pad] < 1280.0 - 0.5) window_fault(pad, "pull-down twice in a row");
                    end
                    last_any[pad] = $realtime;
                    if (pu_moved) last_pu[pad] = $realtime;
                    if (pd_moved) last_pd[pad] = $realtime;
                end
                previous_pu[pad] = pu_now;
                previous_pd[pad] = pd_now;
            end
        end
        gate_before = strobe_gate;
    end

    string drifted_table, original_table;

    task automatic scenario_code_windows();
        logic [15:0] codes;
        int pd, pu;
        bring_up(0);
        check_calibration();
        for (int pad = 0; pad < PADS; pad++) begin
            previous_pu[pad] = pad_code(pad, 1);
            previous_pd[pad] = pad_code(pad, 0);
            last_any[pad] = -1.0e6;
            last_pu[pad] = -1.0e6;
            last_pd[pad] = -1.0e6;
        end
        watch_windows = 1;

        // The replicas drift back and forth, ending drifted, while writes keep the gate open most of the time
        if (!$value$plusargs("drift_table=%s", drifted_table)) $fatal(1, "no +drift_table given");
        if (!$value$plusargs("pic_table=%s", original_table)) $fatal(1, "no +pic_table given");
        fork
            begin
                for (int burst = 0; burst < int_arg("bursts"); burst++) begin
                    write_burst(4 + $unsigned($random(data_seed)) % 13);
                    repeat ($unsigned($random(data_seed)) % 8) @(posedge clk);
                end
            end
            for (int swing = 0; swing < 7; swing++) begin
                if (swing % 2 == 0) pic.load(drifted_table);
                else pic.load(original_table);
                repeat (700) @(posedge clk);
            end
        join
        settle_writes("writes while the codes move");
        repeat (800) @(posedge clk);
        watch_windows = 0;

        read_register(CODES, codes);
        pu = codes[4:0];
        pd = codes[12:8];
        check(pd == int_arg("expect_drift_pd") && pu == int_arg("expect_drift_pu"),
            $sformatf("held pd %0d pu %0d after the drift, the model %0d and %0d", pd, pu,
                int_arg("expect_drift_pd"), int_arg("expect_drift_pu")));
        check_pads(pd, pu, "after the drift");
        check(pad_loads >= 8 * PADS, $sformatf("only %0d pad loads seen", pad_loads));
        check(window_errors == 0, $sformatf("%0d pad loads outside a hold window or out of turn", window_errors));
        $display("  %s: %0d pad loads, held pd %0d pu %0d after the drift", case_name, pad_loads, pd, pu);
    endtask

    task automatic scenario_training();
        logic [15:0] strobe, cycles_register;
        int expected_status, start_cycles;
        real train_start;
        training_answers = optional_int("answer_bursts", 1000000);
        fork
            begin
                while (state() !== TRAIN) @(posedge clk);
                train_start = $realtime;
            end
        join_none
        bring_up(1);
        expected_status = int_arg("expect_train_status");
        read_register(STROBE, strobe);
        read_register(TRAIN_CYCLES, cycles_register);
        $display("  %s: state %0d status %0d code %0d slip %0d in %0d word clocks", case_name, state(), status,
            strobe[6:0], strobe[10:8], cycles_register[12:0]);
        if (expected_status == 0) begin
            check(state() == READY, $sformatf("training ended in state %0d, status %0d", state(), status));
            check(strobe[6:0] == 7'(int_arg("expect_code")), $sformatf("trained code %0d, the rule gives %0d",
                strobe[6:0], int_arg("expect_code")));
            check(strobe[10:8] == 3'(int_arg("expect_slip")), $sformatf("trained slip %0d, expected %0d",
                strobe[10:8], int_arg("expect_slip")));
            check(cycles_register[12:0] < 13'd4096, "training took longer than its time-out");
            mark_first();
            write_burst(8);
            settle_writes("write after training");
            check_first("training");
        end else begin
            check(state() == FAIL, $sformatf("state %0d, not failed", state()));
            check(status == 4'(expected_status), $sformatf("status %0d, expected %0d", status, expected_status));
            check(write_ready === 1'b0, "write commands taken after a failed training");
            if (expected_status == 3) begin
                check(($realtime - train_start) / 10.0 >= 4096.0 && ($realtime - train_start) / 10.0 <= 4096.0 + 20.0,
                    $sformatf("time-out after %0.0f word clocks", ($realtime - train_start) / 10.0));
            end
        end
    endtask

    task automatic scenario_traffic();
        int cycles;
        bring_up(0);
        check_calibration();
        mark_first();
        write_burst(4);
        settle_writes("first write");
        check_first("reset");

        read_burst(4);
        check_read("read");
        check(read_bursts_seen == 1, $sformatf("%0d read bursts at the serializer", read_bursts_seen));

        mark_first();
        write_burst(4);
        settle_writes("write after the read");
        check_first("the read");

        @(negedge clk) idle_request_drive = 1'b1;
        wait_state(IDLE, 100, cycles);
        check(state() == IDLE, "idle not entered");
        #2000;
        @(negedge clk) idle_request_drive = 1'b0;
        mark_first();
        write_burst(4);
        settle_writes("write after idle");
        check_first("idle");
    endtask

    task automatic scenario_back_to_back();
        int first, second, taken;
        bring_up(0);
        check_calibration();
        taken = accepted_bursts;
        for (int pair = 0; pair < 3; pair++) begin
            first = (pair == 0) ? 8 : (pair == 1) ? 1 : 5;
            second = (pair == 0) ? 8 : (pair == 1) ? 16 : 12;
            mark_first();
            write_burst(first);
            write_burst(second);
            settle_writes($sformatf("bursts of %0d and %0d words in a row", first, second));
            check_first("a burst in a row");
        end
        check(accepted_bursts - taken == 6, "not every burst was taken");
    endtask

    task automatic scenario_idle_mid_burst();
        int cycles;
        real opened, closed;
        bring_up(0);
        check_calibration();
        mark_first();
        fork
            write_burst(16);
        join_none
        @(posedge strobe_gate) opened = $realtime;
        repeat (3) @(posedge clk);
        @(negedge clk) idle_request_drive = 1'b1;
        fork
            begin
                @(negedge strobe_gate) closed = $realtime;
            end
            while (strobe_gate === 1'b1) begin
                @(negedge clk);
                check(state() != IDLE, "idle entered with the gate open");
            end
        join
        check(closed - opened > 199.0 && closed - opened < 201.0,
            $sformatf("the gate stayed open %0.1f ns, not the 200 ns of a 16-word burst", closed - opened));
        wait_state(IDLE, 100, cycles);
        check(state() == IDLE, "idle not entered after the burst");
        settle_writes("burst cut by the idle request");
        check_first("the burst cut by the idle request");
        #2000;
        @(negedge clk) idle_request_drive = 1'b0;
        mark_first();
        write_burst(16);
        settle_writes("write after idle");
        check_first("idle");
    endtask

    task automatic scenario_phases();
        int count;
        real step;
        bring_up(0);
        check_calibration();
        count = int_arg("phase_count");
        step = real_arg("phase_step_ns");
        for (int i = 0; i < count; i++) begin
            phase = real_arg("phase_ns") + i * step;
            mark_first();
            write_burst(4);
            settle_writes($sformatf("controller phase %.2f ns", phase));
            check_first($sformatf("a write at phase %.2f ns", phase));
        end
    endtask

    task automatic scenario_reset();
        inputs_known = 0;
        #95;
        bring_up(1);
        check(state() == READY, $sformatf("state %0d after bring-up from unknown inputs", state()));
        check(status == 4'(int_arg("expect_status")), $sformatf("status %0d", status));
        mark_first();
        write_burst(8);
        settle_writes("write after reset");
        check_first("reset");
        read_burst(4);
        check_read("read after reset");
        $display("reset_unknowns = %0d", unknown_bits);
    endtask

    // Watchdog: a case that hangs fails
    initial begin
        #(WATCHDOG_NS);
        $display("FAIL %s: watchdog at %0.0f ns", case_name, WATCHDOG_NS);
        $finish;
    end

    initial begin : run
        string text;
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");
        if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario given");
        if (!$value$plusargs("pic_table=%s", text)) $fatal(1, "no +pic_table given");
        pic.load(text);
        if (!$value$plusargs("train_table=%s", text)) $fatal(1, "no +train_table given");
        path.load(text);
        pic.vdd = real_arg("vdd");
        pic.offset_pd = real_arg("offset_pd");
        pic.offset_pu = real_arg("offset_pu");
        pic.band = real_arg("band");
        pic.hysteresis = real_arg("hysteresis");
        pic.seed = int_arg("seed");
        pic.tau_fast = real_arg("vref_tau_ns");
        pic.tau_slow = real_arg("vref_slow_tau_ns");
        pic.tau_loop = real_arg("loop_tau_ns");
        path.error_rate = real_arg("error_rate");
        for (int code = 0; code < 128; code++) path.strobe_delay[code] = real_arg("strobe_delay_ns");
        override_code = optional_int("override_code", 60);
        override_slip = 8 - path.lag[override_code];
        phase = optional_real("phase_ns", 3.0);

        if (scenario == "calibration") scenario_calibration();
        else if (scenario == "idle") scenario_idle();
        else if (scenario == "code_glitch") scenario_code_line(0);
        else if (scenario == "code_shift") scenario_code_line(1);
        else if (scenario == "code_windows") scenario_code_windows();
        else if (scenario == "training") scenario_training();
        else if (scenario == "traffic") scenario_traffic();
        else if (scenario == "back_to_back") scenario_back_to_back();
        else if (scenario == "idle_mid_burst") scenario_idle_mid_burst();
        else if (scenario == "phases") scenario_phases();
        else if (scenario == "reset") scenario_reset();
        else $fatal(1, "unknown scenario %s", scenario);

        check(unknown_bits == 0, $sformatf("%0d unknown output bits after reset", unknown_bits));
        if (failures == 0) $display("PASS %s (%0d checks)", case_name, checks);
        else $display("FAIL %s (%0d of %0d checks)", case_name, failures, checks);
        $finish;
    end

endmodule
