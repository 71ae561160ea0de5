// Write-strobe training. For each delay code from 0 to 127 we ask the controller for a PRBS7 burst, take
// it through rx_fifo at slip 0 and try all eight slips at once; a code passes when one slip sees every bit
// right. Runs are stretches of passing codes with one slip, and of those touching neither end of the range
// we keep the lowest that is at least three quarters as long as the longest, so the smallest delay wins
// among eyes of about the same width. Its centre, rounded down, gets one more burst, which gives the slip.

module dqs_train #(
    parameter int PINS = 8,
    parameter int TRAIN_WORDS = 8,
    parameter int SETTLE = 2,
    parameter int TIMEOUT = 4096
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               burst_accepted,
    input  logic               link_busy,
    input  logic               word_valid,
    input  logic [16*PINS-1:0] word,
    output logic               request,
    output logic [6:0]         delay_code,
    output logic               done,
    output logic [1:0]         result,
    output logic [2:0]         slip,
    output logic [12:0]        cycles
);

    localparam logic [1:0] RESULT_OK = 2'd0;
    localparam logic [1:0] RESULT_NO_EYE = 2'd1;
    localparam logic [1:0] RESULT_TIMEOUT = 2'd2;

    typedef enum logic [2:0] {
        IDLE, SETTLING, REQUESTING, COLLECTING, EVALUATING, SCANNING, CHOOSING
    } state_t;

    state_t state;
    logic confirming;
    logic [3:0] settle_count;
    logic [6:0] code;

    // one checker a slip
    logic [15:0] errors [8];
    logic [7:0] words [8];
    logic [7:0] clean;
    logic pass;
    logic [2:0] pass_slip;

    for (genvar s = 0; s < 8; s++) begin : slips
        prbs7_check #(.PINS(PINS)) check (
            .clk(clk), .rst_n(rst_n), .restart(burst_accepted), .clear(burst_accepted),
            .offset(3'(s)), .valid(word_valid && state == COLLECTING), .word(word),
            .errors(errors[s]), .words(words[s])
        );
        assign clean[s] = (errors[s] == '0) && (words[s] == 8'(TRAIN_WORDS));
    end

    always_comb begin
        pass = |clean;
        pass_slip = '0;
        for (int s = 7; s >= 0; s--) begin
            if (clean[s]) pass_slip = 3'(s);
        end
    end

    // Run tracking, fed one code a clock: during the sweep it finds the longest run that touches
    // neither end, and during the scan of the stored results it picks the run to centre on. A run still
    // open after code 127 touches the top end, so it is never closed and never counted.
    logic feed, feed_pass, feed_break, run_closes, qualifies;
    logic [9:0] four_lengths, three_longest;
    logic in_run, found, previous_pass;
    logic [6:0] run_start, chosen_start;
    logic [7:0] run_length, longest, chosen_length;
    logic [127:0] passes, breaks;
    logic [2:0] previous_slip;
    logic stored_pass, stored_break;

    assign stored_pass = passes[0];
    assign stored_break = breaks[0];

    always_comb begin
        feed = 1'b0;
        feed_pass = 1'b0;
        feed_break = 1'b0;
        if (state == EVALUATING && !confirming) begin
            feed = 1'b1;
            feed_pass = pass;
            feed_break = pass && previous_pass && (pass_slip != previous_slip);
        end else if (state == SCANNING) begin
            feed = 1'b1;
            feed_pass = stored_pass;
            feed_break = stored_break;
        end
    end

    assign run_closes = feed && in_run && (!feed_pass || feed_break) && (run_start != '0);
    assign four_lengths = {run_length, 2'b00};
    assign three_longest = {1'b0, longest, 1'b0} + {2'b00, longest};
    assign qualifies = (four_lengths >= three_longest);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run <= 1'b0;
            run_start <= '0;
            run_length <= '0;
            longest <= '0;
            found <= 1'b0;
            chosen_start <= '0;
            chosen_length <= '0;
        end else if (start) begin
            in_run <= 1'b0;
            longest <= '0;
            found <= 1'b0;
        end else if (state == EVALUATING && !confirming && code == 7'd127) begin
            // the sweep's last feed; the scan starts with no run open
            in_run <= 1'b0;
            if (run_closes && run_length > longest) longest <= run_length;
        end else if (feed) begin
            if (run_closes && state == EVALUATING && run_length > longest) longest <= run_length;
            if (run_closes && state == SCANNING && !found && qualifies) begin
                found <= 1'b1;
                chosen_start <= run_start;
                chosen_length <= run_length;
            end
            if (feed_pass && (!in_run || feed_break)) begin
                in_run <= 1'b1;
                run_start <= code;
                run_length <= 8'd1;
            end else if (feed_pass) begin
                run_length <= run_length + 8'd1;
            end else begin
                in_run <= 1'b0;
            end
        end
    end

    // sweep, scan and confirmation
    assign request = (state == REQUESTING);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            confirming <= 1'b0;
            settle_count <= '0;
            code <= '0;
            delay_code <= '0;
            passes <= '0;
            breaks <= '0;
            previous_pass <= 1'b0;
            previous_slip <= '0;
            done <= 1'b0;
            result <= RESULT_OK;
            slip <= '0;
            cycles <= '0;
        end else begin
            done <= 1'b0;
            if (state != IDLE) cycles <= cycles + 13'd1;

            if (start) begin
                state <= SETTLING;
                confirming <= 1'b0;
                settle_count <= '0;
                code <= '0;
                delay_code <= '0;
                previous_pass <= 1'b0;
                cycles <= '0;
            end else if (state != IDLE && cycles == 13'(TIMEOUT - 1)) begin
                state <= IDLE;
                done <= 1'b1;
                result <= RESULT_TIMEOUT;
            end else begin
                case (state)
                    // the delay code changes only while the gate is closed
                    SETTLING: begin
                        if (link_busy) begin
                            settle_count <= '0;
                        end else if (settle_count == 4'(SETTLE - 1)) begin
                            state <= REQUESTING;
                        end else begin
                            settle_count <= settle_count + 4'd1;
                        end
                    end

                    REQUESTING: begin
                        if (burst_accepted) state <= COLLECTING;
                    end

                    COLLECTING: begin
                        if (word_valid && words[0] == 8'(TRAIN_WORDS - 1)) state <= EVALUATING;
                    end

                    EVALUATING: begin
                        if (confirming) begin
                            state <= IDLE;
                            done <= 1'b1;
                            result <= pass ? RESULT_OK : RESULT_NO_EYE;
                            slip <= pass_slip;
                        end else begin
                            passes <= {pass, passes[127:1]};
                            breaks <= {feed_break, breaks[127:1]};
                            previous_pass <= pass;
                            previous_slip <= pass_slip;
                            code <= code + 7'd1;
                            if (code == 7'd127) begin
                                state <= SCANNING;
                            end else begin
                                state <= SETTLING;
                                settle_count <= '0;
                                delay_code <= code + 7'd1;
                            end
                        end
                    end

                    SCANNING: begin
                        passes <= {passes[0], passes[127:1]};
                        breaks <= {breaks[0], breaks[127:1]};
                        code <= code + 7'd1;
                        if (code == 7'd127) state <= CHOOSING;
                    end

                    CHOOSING: begin
                        if (found) begin
                            state <= SETTLING;
                            settle_count <= '0;
                            confirming <= 1'b1;
                            delay_code <= chosen_start + 7'((chosen_length - 8'd1) >> 1);
                        end else begin
                            state <= IDLE;
                            done <= 1'b1;
                            result <= RESULT_NO_EYE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
