// Impedance calibration of the programmable impedance controller, at the 100 MHz word clock.
// After reset we wait START_WAIT word clocks for VREF and the replica loop to settle, then fire the replica
// comparator every two word clocks, pull-down and pull-up in turn, and step each up/down counter by one per
// decision. A selector per loop loads the hold register on a two- or three-code dither, or on an end code
// pushed out of range twice. The counters never stop after a hold, so the hold registers track voltage and
// temperature. While enable is low nothing compares, counts or times out, so the held codes survive any
// length of idle; raising it again repeats only the start-up wait.

module zq_cal #(
    parameter int START_WAIT = 60,
    parameter int TIMEOUT = 480,
    parameter logic [4:0] START_CODE = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       up,
    output logic       sel,
    output logic       compare_clk,
    output logic [4:0] pd_count,
    output logic [4:0] pu_count,
    output logic [4:0] pd_code,
    output logic [4:0] pu_code,
    output logic       held,
    output logic       cal_fail
);

    localparam int WAIT_BITS = $clog2(START_WAIT + 2);
    localparam int TIMER_BITS = $clog2(TIMEOUT + 2);

    logic [WAIT_BITS-1:0] wait_count;
    logic [TIMER_BITS-1:0] timer;
    logic running;
    logic [1:0] phase;
    logic up_meta, up_sync;
    logic pu_primed;
    logic timed_out;
    logic pd_held, pu_held, pd_rail, pu_rail;
    logic pd_decide, pu_decide;

    // start-up wait and slot phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wait_count <= '0;
            running <= 1'b0;
            phase <= 2'd0;
            compare_clk <= 1'b0;
        end else if (!enable) begin
            wait_count <= '0;
            running <= 1'b0;
            phase <= 2'd0;
            compare_clk <= 1'b0;
        end else if (!running) begin
            wait_count <= wait_count + 1'b1;
            if (wait_count == WAIT_BITS'(START_WAIT - 1)) begin
                running <= 1'b1;
            end
        end else begin
            phase <= phase + 2'd1;
            compare_clk <= (phase == 2'd0) || (phase == 2'd2);
        end
    end

    // sel leads compare_clk by a word clock, so the input selector settles before the comparator fires
    assign sel = phase[1];

    // comparator output synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_meta <= 1'b0;
            up_sync <= 1'b0;
        end else begin
            up_meta <= up;
            up_sync <= up_meta;
        end
    end

    // The comparator fires at the start of phase 1 (pull-down) and phase 3 (pull-up). Each answer needs both
    // synchroniser flops, so a loop takes it at the end of the other leg's comparison cycle, when the other
    // leg's answer has reached only the first flop.
    assign pd_decide = running && (phase == 2'd3);
    assign pu_decide = running && (phase == 2'd1) && pu_primed;

    // The first pull-up answer arrives in the second frame. After idle the synchroniser still holds an
    // answer from before, so the pull-up loop waits for a fresh one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_primed <= 1'b0;
        end else if (!running) begin
            pu_primed <= 1'b0;
        end else if (pd_decide) begin
            pu_primed <= 1'b1;
        end
    end

    // A higher code lowers vpd and raises vpu, so the pull-up loop steps against the comparator
    zq_cal_loop #(.START_CODE(START_CODE)) pull_down (
        .clk(clk), .rst_n(rst_n), .decide(pd_decide), .raise(up_sync),
        .count(pd_count), .code(pd_code), .held(pd_held), .at_rail(pd_rail)
    );

    zq_cal_loop #(.START_CODE(START_CODE)) pull_up (
        .clk(clk), .rst_n(rst_n), .decide(pu_decide), .raise(!up_sync),
        .count(pu_count), .code(pu_code), .held(pu_held), .at_rail(pu_rail)
    );

    // The time-out flag stays set until reset, whereas a rail flag clears when its loop dithers again
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            timed_out <= 1'b0;
        end else if (enable && timer != TIMER_BITS'(TIMEOUT)) begin
            timer <= timer + 1'b1;
        end else if (enable && !(pd_held && pu_held)) begin
            timed_out <= 1'b1;
        end
    end

    assign held = pd_held && pu_held;
    assign cal_fail = pd_rail || pu_rail || timed_out;

endmodule

// The calibration bench compiles zq_cal.sv alone, so the loop stays in this file.
/* verilator lint_off DECLFILENAME */
// One counter and its dither selector, after the selector of "Programmable Digital On-Chip Terminator",
// section 3. Until the first hold, a window of the three codes compared before and the code under test now
// finds the dither. A two-code dither (N, N+1, N, N+1) holds N, the code whose decision said "up": in both
// legs N is the highest code whose replica is still above 200 ohm, so the held leg errs by 0 to +1 LSB, always
// on the same side, and the held code follows from the decision table alone. A three-code dither (N, N+1, N,
// N-1 or its mirror) holds N. The centre must sit at both ends of the window's first three codes, because a
// clean approach (N+2, N+1, N, N+1) would otherwise read as a three-code dither one code too high.
// After the first hold the register follows the mean of each block of 32 codes under test. That mean is
// N + 1/2 for a two-code dither and N for a three-code one, so the code is the mean plus a quarter, rounded
// down. The first block loads it, and later blocks only when the mean lies a code or more below the held
// code or one and a half codes above, which keeps a noisy loop's held code still.
module zq_cal_loop #(
    parameter logic [4:0] START_CODE = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decide,
    input  logic       raise,
    output logic [4:0] count,
    output logic [4:0] code,
    output logic       held,
    output logic       at_rail
);

    localparam int BLOCK = 32;

    logic [4:0] oldest, older, previous;
    logic [1:0] rail_hits;
    logic step_one_a, step_one_b, centre_repeats;
    logic two_code, three_code, out_of_range;
    logic settled, block_done, block_first, keep;
    logic [4:0] block_count;
    logic [9:0] block_sum;
    logic [10:0] held_sum;
    logic [4:0] rounded;

    // dither patterns
    assign centre_repeats = (oldest == previous);
    assign step_one_a = (older == oldest + 5'd1) || (oldest == older + 5'd1);
    assign step_one_b = (count == oldest + 5'd1) || (oldest == count + 5'd1);
    assign two_code = centre_repeats && step_one_a && (count == older);
    assign three_code = centre_repeats && step_one_a && step_one_b && (count != older);
    assign out_of_range = ((count == 5'd31) && raise) || ((count == 5'd0) && !raise);

    // block sum against the held code, both in thirty-seconds of a code
    assign settled = held && !at_rail;
    assign held_sum = {1'b0, code, 5'd0};
    assign keep = ({1'b0, block_sum} + 11'd32 > held_sum) && ({1'b0, block_sum} < held_sum + 11'd48);
    assign rounded = 5'((block_sum + 10'd8) >> 5);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= START_CODE;
            oldest <= START_CODE;
            older <= START_CODE;
            previous <= START_CODE;
            code <= START_CODE;
            held <= 1'b0;
            at_rail <= 1'b0;
            rail_hits <= 2'd0;
        end else if (decide) begin
            oldest <= older;
            older <= previous;
            previous <= count;

            // counter steps one code and stops at either end
            if (raise && count != 5'd31) begin
                count <= count + 5'd1;
            end else if (!raise && count != 5'd0) begin
                count <= count - 5'd1;
            end

            // hold register
            if (!settled && two_code) begin
                code <= (oldest < older) ? oldest : older;
                held <= 1'b1;
                at_rail <= 1'b0;
            end else if (!settled && three_code) begin
                code <= oldest;
                held <= 1'b1;
                at_rail <= 1'b0;
            end else if (out_of_range && rail_hits != 2'd0) begin
                code <= count;
                held <= 1'b1;
                at_rail <= 1'b1;
            end

            if (!out_of_range) begin
                rail_hits <= 2'd0;
            end else if (rail_hits != 2'd2) begin
                rail_hits <= rail_hits + 2'd1;
            end
        end else if (block_done && (block_first || !keep)) begin
            code <= rounded;
        end
    end

    // Blocks of codes under test after the first hold. A loop decides once every four word clocks, so a
    // block is always done between two decisions.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_sum <= '0;
            block_count <= '0;
            block_done <= 1'b0;
            block_first <= 1'b1;
        end else if (!settled) begin
            block_sum <= '0;
            block_count <= '0;
            block_done <= 1'b0;
            block_first <= 1'b1;
        end else if (block_done) begin
            block_sum <= '0;
            block_done <= 1'b0;
            block_first <= 1'b0;
        end else if (decide) begin
            block_sum <= block_sum + {5'd0, count};
            block_count <= block_count + 5'd1;
            block_done <= (block_count == 5'(BLOCK - 1));
        end
    end

endmodule
/* verilator lint_on DECLFILENAME */
