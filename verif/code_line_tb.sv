// code_link into code_rx for every code pair, each frame bit in turn flipped, dropped or repeated
`timescale 1ns / 1ps

module code_line_tb;

    // One receiver for each kind of spoiled bit, all behind one sender
    localparam int FLIP = 0;
    localparam int DROP = 1;
    localparam int REPEAT = 2;
    localparam int RECEIVERS = 3;

    // Clean bits from one spoiled bit to the next, in frames. Three frames cover a misframed frame, a true
    // frame missed behind it and one good frame, so every spoiled bit meets a receiver in step.
    localparam int SPACING_FRAMES = 3;
    localparam int SYNC_FRAMES = 4;
    localparam int DEPTH = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [4:0] pd_code = '0;
    logic [4:0] pu_code = '0;
    logic line;
    logic [DEPTH-2:0] history;
    wire [DEPTH-1:0] stream = {history, line};

    code_link link (.clk(clk), .rst_n(rst_n), .pd_code(pd_code), .pu_code(pu_code), .line(line));

    // stream[j] is the bit that the sender put out j word clocks ago
    always @(posedge clk) history <= stream[DEPTH-2:0];

    always #1 clk = !clk;

    int frame;
    int sent;
    bit counting = 0;
    bit checking = 0;
    bit pair_failed;
    int wrong_loads = 0;
    int cases = 0;

    // Each receiver reads the stream `delay` bits back, so lowering the delay by one drops a bit and raising
    // it repeats one
    int delay [RECEIVERS];
    int pause [RECEIVERS];
    logic [RECEIVERS-1:0] flip = '0;
    logic [DEPTH-1:0] covered [RECEIVERS];
    logic [DEPTH-1:0] positions;
    wire [RECEIVERS-1:0] in_step;

    for (genvar k = 0; k < RECEIVERS; k++) begin : receivers
        logic [6:0] pu_major, pd_major;
        logic [2:0] pu_minor, pd_minor;
        int held;

        code_rx receiver (
            .clk(clk), .rst_n(rst_n), .line(stream[delay[k]] ^ flip[k]), .load_window(1'b0),
            .terminator_on(1'b0), .pu_major(pu_major), .pu_minor(pu_minor), .pd_major(pd_major),
            .pd_minor(pd_minor)
        );

        // both codes from the thermometer lines, pull-up in bits 9:5; lines that aren't a thermometer read -1
        always @(pu_major or pu_minor or pd_major or pd_minor) begin
            if (((pu_major + 7'd1) & pu_major) != 0 || ((pu_minor + 3'd1) & pu_minor) != 0
                    || ((pd_major + 7'd1) & pd_major) != 0 || ((pd_minor + 3'd1) & pd_minor) != 0) begin
                held = -1;
            end else begin
                held = 32 * (4 * $countones(pu_major) + $countones(pu_minor)) + 4 * $countones(pd_major)
                    + $countones(pd_minor);
            end
            if (counting && held != sent) wrong_loads++;
        end

        assign in_step[k] = (held == sent);
    end

    // frame position of the bit that receiver k samples next
    function automatic int next_position(input int k);
        return (int'(link.position) - 1 - delay[k] + DEPTH * frame) % frame;
    endfunction

    // Between clock edges each receiver, once its pause is over, spoils the next bit if that frame position
    // hasn't had its turn yet, then pauses again. A receiver still off the sent code after a pause fails
    // the pair.
    always @(negedge clk) begin
        if (checking) begin
            flip <= '0;
            for (int k = 0; k < RECEIVERS; k++) begin
                if (pause[k] > 0) begin
                    pause[k]--;
                    if (pause[k] == 0 && !in_step[k]) pair_failed = 1;
                end else if (!covered[k][next_position(k)]) begin
                    covered[k][next_position(k)] = 1'b1;
                    case (k)
                        FLIP: flip[k] <= 1'b1;
                        DROP: delay[k]--;
                        default: delay[k]++;
                    endcase
                    pause[k] = SPACING_FRAMES * frame;
                    cases++;
                end
            end
        end
    end

    function automatic bit pair_done();
        for (int k = 0; k < RECEIVERS; k++) if (pause[k] != 0 || covered[k] != positions) return 0;
        return 1;
    endfunction

    // All 1024 pairs unless +pairs limits them to the first ones
    initial begin : sweep
        int not_restored, pairs;
        not_restored = 0;
        if (!$value$plusargs("pairs=%d", pairs)) pairs = 1024;
        frame = link.FRAME;
        if (frame + 2 > DEPTH) $fatal(1, "a frame of %0d bits is longer than the stream kept", frame);
        positions = (DEPTH'(1) << frame) - 1'b1;
        for (int pair = 0; pair < pairs; pair++) begin
            @(negedge clk);
            pd_code = 5'(pair);
            pu_code = 5'(pair >> 5);
            sent = pair;
            for (int k = 0; k < RECEIVERS; k++) begin
                delay[k] = (k == DROP) ? frame + 1 : 1;
                pause[k] = 0;
                covered[k] = '0;
            end
            history = '1;
            counting = 0;
            rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
            counting = 1;

            // first load on a clean line
            repeat (SYNC_FRAMES * frame) begin
                if (in_step == '1) break;
                @(negedge clk);
            end
            pair_failed = (in_step != '1);

            checking = 1;
            while (!pair_done()) @(negedge clk);
            checking = 0;
            if (pair_failed) not_restored++;
        end
        $display("code_line_pairs = %0d", pairs);
        $display("code_line_cases = %0d", cases);
        $display("code_wrong_loads = %0d", wrong_loads);
        $display("code_pairs_not_restored = %0d", not_restored);
        $finish;
    end

endmodule
