// Bring-up, idle and write-burst gating. After reset the VREF start-up path runs, the bias wakes,
// calibration runs until both codes hold, the codes reach the pins with the terminators off, and training
// sets the strobe delay. Each write command opens the strobe gate on a word-clock edge inside the
// controller's DQS low time and closes it after the postamble. Idle is entered only with the gate closed
// and keeps every code and VREF, so leaving it waits only for the bias.

module sequencer #(
    parameter int VREF_WAIT = 10,
    parameter int BIAS_WAIT = 5,
    parameter int CAL_TIMEOUT = 512,
    parameter int CODE_WAIT = 120,
    parameter int WRITE_LATENCY = 2,
    parameter int TRAIN_WORDS = 8,
    parameter int DRAIN = 6
) (
    input  logic       clk,
    input  logic       rst_n,

    // requests
    input  logic       idle_request,
    input  logic       write_command,
    input  logic [4:0] write_words,
    input  logic       read_valid,

    // calibration and training
    input  logic       held,
    input  logic       cal_fail,
    input  logic       strobe_override,
    input  logic       train_request,
    input  logic       train_done,
    input  logic [1:0] train_result,
    output logic       train_start,

    // state
    output logic [3:0] state,
    output logic [3:0] status,
    output logic       write_ready,
    output logic       read_ready,
    output logic       ready,
    output logic       training,

    // slice controls
    output logic       vref_fast,
    output logic       bias_enable,
    output logic       pic_enable,
    output logic       terminator_on,
    output logic       gate,
    output logic       fifo_clear,
    output logic [4:0] burst_words,
    output logic       burst_accepted,
    output logic       busy,
    output logic       load_window
);

    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] VREF_START = 4'd1;
    localparam logic [3:0] BIAS = 4'd2;
    localparam logic [3:0] CALIBRATE = 4'd3;
    localparam logic [3:0] CODES = 4'd4;
    localparam logic [3:0] TRAIN = 4'd5;
    localparam logic [3:0] READY = 4'd6;
    localparam logic [3:0] IDLE_ENTRY = 4'd7;
    localparam logic [3:0] IDLE = 4'd8;
    localparam logic [3:0] WAKE = 4'd9;
    localparam logic [3:0] FAIL = 4'd10;

    localparam logic [3:0] STATUS_NONE = 4'd0;
    localparam logic [3:0] STATUS_END_CODE = 4'd1;
    localparam logic [3:0] STATUS_CAL_TIMEOUT = 4'd2;
    localparam logic [3:0] STATUS_TRAIN_TIMEOUT = 4'd3;
    localparam logic [3:0] STATUS_NO_EYE = 4'd4;

    localparam logic [1:0] RESULT_OK = 2'd0;
    localparam logic [1:0] RESULT_NO_EYE = 2'd1;

    logic [9:0] timer;
    logic reading, running, waking;
    logic [1:0] read_tail;

    // bring-up, idle and failure
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= RESET;
            status <= STATUS_NONE;
            timer <= '0;
            train_start <= 1'b0;
        end else begin
            timer <= timer + 10'd1;
            train_start <= 1'b0;
            case (state)
                RESET: begin
                    state <= VREF_START;
                    timer <= '0;
                end

                VREF_START: begin
                    if (timer == 10'(VREF_WAIT - 1)) begin
                        state <= BIAS;
                        timer <= '0;
                    end
                end

                BIAS: begin
                    if (timer == 10'(BIAS_WAIT - 1)) begin
                        state <= CALIBRATE;
                        timer <= '0;
                    end
                end

                CALIBRATE: begin
                    if (held) begin
                        state <= CODES;
                        timer <= '0;
                        if (cal_fail) status <= STATUS_END_CODE;
                    end else if (timer == 10'(CAL_TIMEOUT - 1)) begin
                        state <= FAIL;
                        status <= STATUS_CAL_TIMEOUT;
                    end
                end

                // The held codes reach every pin while the terminators are off. A hold can wait three frames
                // of 23 bits for code_link's next take, and a pin takes it at the end of the second frame after
                // that, up to 108 word clocks after the hold. The terminators rise at CODE_WAIT + 2.
                CODES: begin
                    if (timer == 10'(CODE_WAIT - 1)) begin
                        if (strobe_override) begin
                            state <= READY;
                        end else begin
                            state <= TRAIN;
                            train_start <= 1'b1;
                        end
                    end
                end

                TRAIN: begin
                    if (train_done) begin
                        if (train_result == RESULT_OK) begin
                            state <= READY;
                        end else begin
                            state <= FAIL;
                            status <= (train_result == RESULT_NO_EYE) ? STATUS_NO_EYE : STATUS_TRAIN_TIMEOUT;
                        end
                    end
                end

                READY: begin
                    if (idle_request && !busy && !reading) begin
                        state <= IDLE_ENTRY;
                        timer <= '0;
                    end
                end

                // words still in rx_fifo reach the user port before its pointers are cleared
                IDLE_ENTRY: begin
                    if (timer == 10'(DRAIN - 1)) state <= IDLE;
                end

                IDLE: begin
                    if (!idle_request) begin
                        state <= WAKE;
                        timer <= '0;
                    end
                end

                WAKE: begin
                    if (timer == 10'(BIAS_WAIT - 1)) state <= READY;
                end

                default: state <= FAIL;
            endcase
        end
    end

    // slice controls, registered
    assign running = (state == TRAIN) || (state == READY) || (state == IDLE_ENTRY) || (state == WAKE);
    assign waking = (state == IDLE) && !idle_request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vref_fast <= 1'b1;
            bias_enable <= 1'b0;
            pic_enable <= 1'b0;
            terminator_on <= 1'b0;
            fifo_clear <= 1'b1;
        end else begin
            vref_fast <= (state == RESET) || (state == VREF_START && timer != 10'(VREF_WAIT - 1));
            bias_enable <= running || waking || (state == BIAS) || (state == CALIBRATE) || (state == CODES);
            pic_enable <= running || waking || (state == CALIBRATE) || (state == CODES);
            terminator_on <= (running || waking) && !reading && !read_valid;
            fifo_clear <= !running || (state == IDLE_ENTRY && timer == 10'(DRAIN - 1));
        end
    end

    // reads turn the terminators off for the burst and its byte of postamble
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_tail <= '0;
        end else if (read_valid && read_ready) begin
            read_tail <= 2'd3;
        end else if (read_tail != '0) begin
            read_tail <= read_tail - 2'd1;
        end
    end

    assign reading = (read_tail != '0);
    assign read_ready = (state == READY) && !busy && !idle_request;
    assign training = (state == TRAIN);
    assign ready = (state == READY);

    // write bursts
    localparam int OPEN_AT = WRITE_LATENCY - 1;

    logic [5:0] since;
    logic [5:0] close_at;
    logic accept;

    // The first DQS edge comes WRITE_LATENCY word clocks after the command edge, so while waking we take
    // a command once that edge would fall BIAS_WAIT word clocks after the bias enable.
    assign write_ready = !busy && !reading && !read_valid
        && ((state == READY && !idle_request) || (state == TRAIN && train_request)
            || (state == WAKE && timer >= 10'(BIAS_WAIT - WRITE_LATENCY - 1)));
    assign accept = write_command && write_ready && (training || write_words != '0);
    assign close_at = 6'(WRITE_LATENCY + 3) + {1'b0, burst_words};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            gate <= 1'b0;
            since <= '0;
            burst_words <= '0;
            burst_accepted <= 1'b0;
        end else begin
            burst_accepted <= accept;
            if (accept) begin
                busy <= 1'b1;
                since <= 6'd1;
                burst_words <= training ? 5'(TRAIN_WORDS) : write_words;
            end else if (busy) begin
                since <= since + 6'd1;
                if (since == 6'(OPEN_AT)) gate <= 1'b1;
                if (since == close_at) begin
                    gate <= 1'b0;
                    busy <= 1'b0;
                end
            end
        end
    end

    // Hold windows for the impedance codes: 64 word clocks after the last window, the next one opens at the
    // first word clock with the gate closed and no burst on its way, so steady writes delay the loads
    // but never starve them.
    logic [5:0] window_count;

    assign load_window = (window_count == 6'd63) && !busy && !gate;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
        end else if (load_window) begin
            window_count <= '0;
        end else if (window_count != 6'd63) begin
            window_count <= window_count + 6'd1;
        end
    end

endmodule
