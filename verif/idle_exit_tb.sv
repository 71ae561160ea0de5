// Idle exit of epidot_logic on the model: word clocks from the idle exit request to the first error-free
// word at the user port. This file also holds the behavioural models of the slice that the logic bench
// shares: the impedance controller, and the write path with its controller.
`timescale 1ns / 1ps

// Impedance controller: VREF from power-up, the replica loop and the clocked comparator. The replica
// voltages come from a sweep at the settled VREF and scale with the mirrored current, which follows VREF
// and the loop enable. Each replica takes its ten lines as the transistors do, four units on a weight-4 line
// and one on a weight-1 line, so the sweep's row is the count of units that its lines switch on. Within band
// of its threshold the comparator answers at random (seeded), and with hysteresis each selection keeps its
// last answer until the margin passes the threshold by that much.
module model_pic (
    input  logic       compare_clock,
    input  logic       select,
    input  logic       pic_enable,
    input  logic       vref_fast,
    input  logic [6:0] replica_pu_m,
    input  logic [2:0] replica_pu_l,
    input  logic [6:0] replica_pd_m,
    input  logic [2:0] replica_pd_l,
    output logic       up
);

    real vpd [32];
    real vpu [32];
    real vdd = 1.8;
    real tau_fast = 10.0;
    real tau_slow = 340.0;
    real tau_loop = 100.0;
    real offset_pd = 0.0;
    real offset_pu = 0.0;
    real band = 0.0;
    real hysteresis = 0.0;
    integer seed = 1;
    logic last_pd = 1'b0;
    logic last_pu = 1'b0;
    real vref = 0.0;
    real loop = 0.0;

    initial up = 1'b0;

    // replica sweep at the settled VREF, one row a code: code vpd vpu
    task automatic load(input string path);
        integer handle, code, count;
        real pd, pu;
        string line;
        bit seen [32];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model_pic: cannot open %s", path);
        for (int i = 0; i < 32; i++) seen[i] = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            count = $sscanf(line, "%d %f %f", code, pd, pu);
            if (count != 3 || code < 0 || code > 31) $fatal(1, "model_pic: %s: bad row '%s'", path, line);
            vpd[code] = pd;
            vpu[code] = pu;
            seen[code] = 1;
        end
        $fclose(handle);
        for (int i = 0; i < 32; i++) if (!seen[i]) $fatal(1, "model_pic: %s has no row for code %0d", path, i);
    endtask

    // settled sweep of a leg crossing VREF at the given fractional code, codes spanning 0.72 to 1.38
    task automatic nominal(input real crossing);
        real conductance, resistance, current;
        current = vdd / 2 / 200.0;
        for (int code = 0; code < 32; code++) begin
            conductance = 0.72 + code * 0.66 / 31;
            resistance = 200.0 * (0.72 + crossing * 0.66 / 31) / conductance;
            vpd[code] = current * resistance;
            vpu[code] = vdd - current * resistance;
        end
    endtask

    function automatic int units(input logic [6:0] major, input logic [2:0] minor);
        return 4 * $countones(major) + $countones(minor);
    endfunction

    // VREF and the mirrored current, one step a nanosecond
    always #1 begin
        vref = vref + (vdd / 2 - vref) * (1.0 - $exp(-1.0 / ((vref_fast === 1'b1) ? tau_fast : tau_slow)));
        loop = loop + (((pic_enable === 1'b1) ? 1.0 : 0.0) - loop) * (1.0 - $exp(-1.0 / tau_loop));
    end

    always @(posedge compare_clock) begin : compare
        real scale, node, margin;
        logic answer;
        scale = loop * vref / (vdd / 2);
        if (select === 1'b1) begin
            node = vdd - (vdd - vpu[units(replica_pu_m, replica_pu_l)]) * scale;
            margin = node - vref - offset_pu + (last_pu ? hysteresis : -hysteresis);
        end else begin
            node = vpd[units(replica_pd_m, replica_pd_l)] * scale;
            margin = node - vref - offset_pd + (last_pd ? hysteresis : -hysteresis);
        end
        if (margin < band && margin > -band) begin
            answer = $random(seed) & 1;
        end else begin
            answer = (margin > 0);
        end
        if (select === 1'b1) last_pu = answer;
        else last_pd = answer;
        #1.5 up = answer;
    end

endmodule

// Write path: the controller's bursts at the pads, the gated strobe receiver, the delay line, both
// dividers and the deserialisers. A burst is 8 preamble bits (0, 1, ...), the data and 16 postamble bits,
// one a strobe edge, with DQS low for two word clocks before its first edge and after its last. Outside
// bursts the pads carry noise, and during a read the slice drives DQS itself. A gated edge k samples the
// data that was at the pad lag UI after the strobe edge, and deser4 delivers stream position k + 12 at the
// ck4 edges that follow.
module model_write_path #(
    parameter int PINS = 8,
    parameter int MAX_BITS = 600,
    parameter int MAX_EDGES = 1024
) (
    input  logic              gate,
    input  logic [6:0]        delay_code,
    input  logic              bias_enable,
    input  logic              slice_strobe,
    output logic              dqs_pad,
    output logic              ck4,
    output logic [8*PINS-1:0] rx_byte
);

    localparam real UI = 0.625;
    localparam real LOW_TIME = 20.0;
    // stand-in for the gate's path to the receiver and dividers, a design value well inside the DQS low time
    localparam real GATE_DELAY = 1.0;
    localparam int SLOTS = 4;
    localparam int FRAME = 12;

    // per-code strobe path
    real strobe_delay [128];
    int lag [128];
    bit pass [128];
    real error_rate = 0.25;
    real bias_wake = 30.0;
    integer seed = 7;

    // bursts at the pads
    real first_edge [SLOTS];
    int bit_count [SLOTS];
    logic [MAX_BITS-1:0] bits [SLOTS*PINS];
    int next_slot = 0;
    int driving = 0;

    // strobe path state
    logic bias_ready = 1'b0;
    logic gate_in = 1'b0;
    logic gated, ck, ck2;
    int edge_index = 0;
    logic [MAX_EDGES-1:0] samples [PINS];

    initial begin
        for (int code = 0; code < 128; code++) begin
            strobe_delay[code] = 2.0;
            lag[code] = 4;
            pass[code] = 1;
        end
        for (int slot = 0; slot < SLOTS; slot++) bit_count[slot] = 0;
        dqs_pad = 1'b0;
        ck = 1'b0;
        ck2 = 1'b0;
        ck4 = 1'b0;
        rx_byte = '0;
    end

    // per-code table: code pass lag, 128 rows
    task automatic load(input string path);
        integer handle, code, passed, code_lag, count;
        string line;
        bit seen [128];
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model_write_path: cannot open %s", path);
        for (int i = 0; i < 128; i++) seen[i] = 0;
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            count = $sscanf(line, "%d %d %d", code, passed, code_lag);
            if (count != 3 || code < 0 || code > 127 || passed < 0 || passed > 1 || code_lag < 0 || code_lag > 9)
                $fatal(1, "model_write_path: %s: bad row '%s'", path, line);
            if (seen[code]) $fatal(1, "model_write_path: %s: code %0d appears twice", path, code);
            pass[code] = passed;
            lag[code] = code_lag;
            seen[code] = 1;
        end
        $fclose(handle);
        for (int i = 0; i < 128; i++) if (!seen[i]) $fatal(1, "model_write_path: %s has no row for code %0d", path, i);
    endtask

    // pad noise, the same for the same pin and half-UI slot
    function automatic logic noise(input int pin, input real time_ns);
        int slot;
        int mixed;
        slot = $rtoi(time_ns / UI * 2.0);
        mixed = slot * 1103515245 + pin * 12345 + 2531011;
        return mixed[16];
    endfunction

    function automatic logic pad_bit(input int pin, input real time_ns);
        real position;
        for (int slot = 0; slot < SLOTS; slot++) begin
            if (bit_count[slot] > 0) begin
                position = (time_ns - first_edge[slot]) / UI + 0.5;
                if (position >= 0.0 && position < bit_count[slot]) return bits[slot*PINS + pin][$rtoi(position)];
            end
        end
        return noise(pin, time_ns);
    endfunction

    // One burst of the words in data: 16 bits a pin, pin p in bits 16p to 16p+15, bit 0 sent first
    logic [16*PINS-1:0] data [32];

    task automatic burst(input real first, input int words);
        int slot;
        slot = next_slot;
        next_slot = (next_slot + 1) % SLOTS;
        for (int pin = 0; pin < PINS; pin++) begin
            bits[slot*PINS + pin] = '0;
            for (int k = 0; k < 8; k++) bits[slot*PINS + pin][k] = k % 2;
            for (int w = 0; w < words; w++)
                for (int j = 0; j < 16; j++) bits[slot*PINS + pin][8 + 16*w + j] = data[w][16*pin + j];
        end
        first_edge[slot] = first;
        bit_count[slot] = 8 + 16 * words + 16;
        fork
            strobe(first, bit_count[slot]);
        join_none
    endtask

    task automatic strobe(input real first, input int edges);
        if (first - LOW_TIME < $realtime) $fatal(1, "model_write_path: a burst was scheduled too late");
        #(first - LOW_TIME - $realtime);
        driving++;
        dqs_pad = 1'b0;
        for (int k = 0; k < edges; k++) begin
            #(first + k * UI - $realtime);
            dqs_pad = (k % 2 == 0);
        end
        #(first + (edges - 1) * UI + LOW_TIME - $realtime);
        driving--;
    endtask

    // noise on an undriven DQS, and the slice's own read strobe
    initial begin : strobe_noise
        integer noise_seed;
        noise_seed = 11;
        forever begin
            #(0.4 + ($unsigned($random(noise_seed)) % 1600) / 1000.0);
            if (driving == 0 && slice_strobe !== 1'b1) dqs_pad = !dqs_pad;
        end
    end

    always begin
        #(UI);
        if (driving == 0 && slice_strobe === 1'b1) dqs_pad = !dqs_pad;
    end

    // bias wake-up
    always @(posedge bias_enable) begin
        #(bias_wake);
        if (bias_enable === 1'b1) bias_ready = 1'b1;
    end

    always @(negedge bias_enable) bias_ready = 1'b0;

    // gated receiver and delay line
    function automatic real path_delay();
        if ($isunknown(delay_code)) return 2.0;
        return strobe_delay[delay_code];
    endfunction

    // the gate reaches the receiver and the dividers' resets a little after its word-clock edge
    always @(gate) gate_in <= #(GATE_DELAY) (gate === 1'b1);

    assign gated = (dqs_pad === 1'b1) && gate_in && (bias_ready === 1'b1);

    always @(gated) ck <= #(path_delay()) gated;

    // dividers, held in reset while the gate is closed
    always @(posedge ck or negedge gate_in) begin
        if (!gate_in) ck2 <= 1'b0;
        else ck2 <= !ck2;
    end

    always @(posedge ck2 or negedge gate_in) begin
        if (!gate_in) ck4 <= 1'b0;
        else ck4 <= !ck4;
    end

    // deserialisers
    function automatic logic stream_bit(input int pin, input int edge_number);
        if (edge_number < 0) return noise(pin + 16, edge_number * 1.0);
        return samples[pin][edge_number];
    endfunction

    always @(gate_in) begin
        edge_index = 0;
        for (int pin = 0; pin < PINS; pin++)
            for (int j = 0; j < 8; j++) rx_byte[8*pin + j] = stream_bit(pin, j - FRAME);
    end

    always @(ck) begin : deserialise
        real sample_time;
        int code, position, byte_number;
        logic value;
        if (gate_in && !$isunknown(ck) && edge_index < MAX_EDGES) begin
            code = $isunknown(delay_code) ? 0 : delay_code;
            sample_time = $realtime - path_delay() + lag[code] * UI;
            for (int pin = 0; pin < PINS; pin++) begin
                value = pad_bit(pin, sample_time);
                if (!pass[code] && ($unsigned($random(seed)) % 1000) < $rtoi(error_rate * 1000)) value = !value;
                samples[pin][edge_index] = value;
            end

            // the byte of ck4 edge n holds the edges 8n - 12 to 8n - 5
            position = edge_index + FRAME;
            if (position % 8 == 7) begin
                byte_number = position / 8;
                for (int pin = 0; pin < PINS; pin++)
                    for (int j = 0; j < 8; j++) rx_byte[8*pin + j] = stream_bit(pin, 8*byte_number + j - FRAME);
            end
            edge_index++;
        end
    end

endmodule

// Idle exit: trained at the corner's strobe delay and slip, idle entered and left once for each controller
// phase, with the controller writing as soon as the logic allows.
module idle_exit_tb;

    localparam int PINS = 8;
    localparam int WRITE_LATENCY = 2;
    localparam int LIMIT = 64;

    real bias_wake_ns, strobe_delay_ns;
    int slip;

    // clocks
    logic clk = 1'b0;
    logic clk200 = 1'b0;
    always #2.5 clk200 = !clk200;
    always @(posedge clk200) clk <= !clk;

    // logic and its ports
    logic rst_n = 1'b0;
    logic idle_request = 1'b0;
    logic write_command = 1'b0;
    logic [4:0] write_words = '0;
    logic read_valid = 1'b0;
    logic [16*PINS-1:0] read_data = '0;
    logic [3:0] reg_address = '0;
    logic reg_write = 1'b0;
    logic [15:0] reg_write_data = '0;
    logic write_ready, train_request, write_valid, read_ready, ready;
    logic [16*PINS-1:0] write_data;
    logic [15:0] reg_read_data;
    logic comparator_up, comparator_select, comparator_clock, pic_enable, vref_fast, bias_enable, code_line;
    logic [6:0] replica_pu_m, replica_pd_m;
    logic [2:0] replica_pu_l, replica_pd_l;
    logic terminator_on, strobe_gate, ck4, drive_enable, strobe_enable, cal_fail;
    logic [7*(PINS+1)-1:0] pu_major, pd_major;
    logic [3*(PINS+1)-1:0] pu_minor, pd_minor;
    logic [6:0] delay_code;
    logic [8*PINS-1:0] rx_byte, tx_byte;
    logic [3:0] status;
    logic dqs_pad;

    epidot_logic #(.PINS(PINS), .WRITE_LATENCY(WRITE_LATENCY)) dut (
        .clk(clk), .clk200(clk200), .rst_n(rst_n),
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

    model_write_path #(.PINS(PINS)) path (
        .gate(strobe_gate), .delay_code(delay_code), .bias_enable(bias_enable),
        .slice_strobe(strobe_enable && drive_enable), .dqs_pad(dqs_pad), .ck4(ck4), .rx_byte(rx_byte)
    );

    // plusargs, each a whole number
    function automatic real number_arg(input string name, input real low, input real high);
        string text, rest;
        real value;
        if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "no +%s given", name);
        if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "+%s=%s is not a number", name, text);
        if (value < low || value > high) $fatal(1, "+%s=%s lies outside %g to %g", name, text, low, high);
        return value;
    endfunction

    // controller: a training burst on request, user bursts on demand
    logic [16*PINS-1:0] pattern [32];
    logic [16*PINS-1:0] user_words [32];
    logic [16*PINS-1:0] expected [$];
    real phase = 3.0;
    bit want_write = 0;

    // the training burst: PRBS7 from the seed 0x7F on every pin
    initial begin : training_pattern
        logic [6:0] state;
        state = 7'h7F;
        for (int w = 0; w < 8; w++) begin
            for (int i = 0; i < 16; i++) begin
                for (int pin = 0; pin < PINS; pin++) pattern[w][16*pin + i] = state[6];
                state = {state[5:0], state[6] ^ state[5]};
            end
        end
    end

    // A command is held until the logic takes it, and the burst's first DQS edge follows WRITE_LATENCY
    // word clocks and the controller's phase after the edge that takes it.
    bit training_burst = 0;

    always @(posedge clk) begin
        if (write_command && write_ready) begin
            write_command <= 1'b0;
            if (training_burst) begin
                for (int w = 0; w < 8; w++) path.data[w] = pattern[w];
                path.burst($realtime + WRITE_LATENCY * 10.0 + phase, 8);
            end else begin
                for (int w = 0; w < 4; w++) begin
                    path.data[w] = user_words[w];
                    expected.push_back(user_words[w]);
                end
                path.burst($realtime + WRITE_LATENCY * 10.0 + phase, 4);
                want_write = 0;
            end
        end else if (!write_command && (want_write || (write_ready && train_request))) begin
            training_burst = train_request;
            write_words <= train_request ? 5'd8 : 5'd4;
            write_command <= 1'b1;
        end
    end

    // received words
    int word_errors = 0;
    int words_received = 0;
    bit first_seen = 0;
    bit first_clean = 0;
    real first_time;

    always @(posedge clk) begin
        if (write_valid === 1'b1) begin
            words_received++;
            if (expected.size() == 0) begin
                word_errors++;
            end else begin
                if (!first_seen) begin
                    first_clean = (write_data === expected[0]);
                    first_time = $realtime;
                end
                if (write_data !== expected[0]) word_errors++;
                void'(expected.pop_front());
            end
            first_seen = 1;
        end
    end

    task automatic new_words(inout integer data_seed);
        for (int w = 0; w < 4; w++)
            for (int pin = 0; pin < PINS; pin++) user_words[w][16*pin +: 16] = $random(data_seed);
    endtask

    initial begin : run
        integer data_seed;
        int cycles, worst, trained_slip;
        real worst_phase;
        real exit_time;
        data_seed = 5;

        bias_wake_ns = number_arg("bias_wake_ns", 0.1, 200.0);
        strobe_delay_ns = number_arg("strobe_delay_ns", 0.1, 8.0);
        slip = $rtoi(number_arg("slip", 0.0, 7.0));
        if (slip != number_arg("slip", 0.0, 7.0)) $fatal(1, "+slip must be a whole number");

        // replica crossing near the typical corner's, a stand-in that only sets when bring-up ends
        pic.nominal(12.4);
        path.bias_wake = bias_wake_ns;
        for (int code = 0; code < 128; code++) begin
            path.strobe_delay[code] = strobe_delay_ns;
            path.pass[code] = (code >= 32 && code < 96);
            path.lag[code] = 8 - slip;
        end

        // bring-up with training
        #100 rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 8000) begin
            @(posedge clk);
            cycles++;
        end
        if (!ready) $fatal(1, "the logic is not ready %0d word clocks after reset (status %0d)", cycles, status);
        trained_slip = dut.slip;
        if (trained_slip != slip) $fatal(1, "training found slip %0d, not %0d", trained_slip, slip);

        // one write to check the path before idle
        new_words(data_seed);
        want_write = 1;
        repeat (40) @(posedge clk);
        if (word_errors != 0 || words_received != 4) $fatal(1, "the write before idle failed");

        // idle, then leave it with the controller at each phase
        worst = 0;
        worst_phase = 0.0;
        for (int step = 0; step < 10; step++) begin
            phase = step * 1.0;
            @(negedge clk) idle_request = 1'b1;
            repeat (100) @(posedge clk);
            if (dut.control.state != 4'd8) $fatal(1, "the logic did not enter idle");

            // the request is the edge that samples idle_request low
            new_words(data_seed);
            first_seen = 0;
            words_received = 0;
            @(negedge clk) begin
                idle_request = 1'b0;
                want_write = 1;
            end
            @(posedge clk) exit_time = $realtime;
            repeat (LIMIT) @(posedge clk);
            if (!first_seen) $fatal(1, "no word within %0d word clocks of the idle exit at phase %.1f ns", LIMIT, phase);
            if (!first_clean) $fatal(1, "the first word after the idle exit at phase %.1f ns has errors", phase);
            cycles = $rtoi((first_time - exit_time) / 10.0 + 0.5);
            if (cycles > worst) begin
                worst = cycles;
                worst_phase = phase;
            end
            if (word_errors != 0 || words_received != 4) $fatal(1, "%0d words in error after the idle exit at phase %.1f ns", word_errors, phase);
        end

        $display("idle_exit_cycles = %0d", worst);
        $display("idle_exit_phase_ns = %.1f", worst_phase);
        $display("trained_slip = %0d", trained_slip);
        $display("trained_code = %0d", dut.delay_code);
        $finish;
    end

endmodule
