// Logic of the slice for PINS data pins and their strobe, at the 100 MHz word clock. The sequencer brings
// the slice up (VREF, bias, impedance calibration, code transfer, strobe training) and gates each write
// burst; rx_fifo turns the deserialised bytes into words and word_split turns read words into bytes for
// the serializer. Impedance codes travel from zq_cal over one wire, which leaves the block and comes back
// because it runs along the I/O ring, to a code_rx at every pin and at the strobe.

module epidot_logic #(
    parameter int PINS = 8,
    parameter int WRITE_LATENCY = 2
) (
    input  logic                  clk,
    input  logic                  clk200,
    input  logic                  rst_n,

    // controller side
    input  logic                  idle_request,
    input  logic                  write_command,
    input  logic [4:0]            write_words,
    output logic                  write_ready,
    output logic                  train_request,
    output logic [16*PINS-1:0]    write_data,
    output logic                  write_valid,
    input  logic                  read_valid,
    input  logic [16*PINS-1:0]    read_data,
    output logic                  read_ready,
    output logic                  ready,

    // register port
    input  logic [3:0]            reg_address,
    input  logic                  reg_write,
    input  logic [15:0]           reg_write_data,
    output logic [15:0]           reg_read_data,

    // impedance controller
    input  logic                  comparator_up,
    output logic                  comparator_select,
    output logic                  comparator_clock,
    output logic [6:0]            replica_pu_m,
    output logic [2:0]            replica_pu_l,
    output logic [6:0]            replica_pd_m,
    output logic [2:0]            replica_pd_l,
    output logic                  pic_enable,
    output logic                  vref_fast,
    output logic                  bias_enable,
    output logic                  code_line,
    input  logic                  code_line_return,

    // terminators, data pins first and the strobe last
    output logic                  terminator_on,
    output logic [7*(PINS+1)-1:0] pu_major,
    output logic [3*(PINS+1)-1:0] pu_minor,
    output logic [7*(PINS+1)-1:0] pd_major,
    output logic [3*(PINS+1)-1:0] pd_minor,

    // write receive path
    output logic                  strobe_gate,
    output logic [6:0]            delay_code,
    input  logic                  ck4,
    input  logic [8*PINS-1:0]     rx_byte,

    // read transmit path, at clk200
    output logic [8*PINS-1:0]     tx_byte,
    output logic                  drive_enable,
    output logic                  strobe_enable,

    // status
    output logic [3:0]            status,
    output logic                  cal_fail
);

    localparam int TRAIN_WORDS = 8;

    // registers
    logic prbs_mode, prbs_clear, strobe_override, code_override;
    logic [6:0] override_delay;
    logic [2:0] override_slip;
    logic [4:0] override_pu, override_pd;
    logic [15:0] prbs_errors;
    logic [7:0] prbs_words;

    // sequencer
    logic [3:0] state;
    logic training, fifo_clear, burst_accepted, busy, load_window;
    logic [4:0] burst_words;
    logic train_start, train_done;
    logic [1:0] train_result;
    logic [6:0] train_delay;
    logic [2:0] train_slip, slip;
    logic [12:0] train_cycles;

    // calibration
    logic held;
    logic [4:0] pd_code, pu_code;
    logic [4:0] replica_pd_count, replica_pu_count;

    // received words
    logic [16*PINS-1:0] fifo_word;
    logic fifo_valid;

    regs registers (
        .clk(clk), .rst_n(rst_n),
        .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
        .state(state), .status(status), .held(held), .cal_fail(cal_fail),
        .pu_code(pu_code), .pd_code(pd_code), .delay_code(delay_code), .slip(slip),
        .train_cycles(train_cycles), .prbs_errors(prbs_errors), .prbs_words(prbs_words),
        .prbs_mode(prbs_mode), .prbs_clear(prbs_clear),
        .strobe_override(strobe_override), .override_delay(override_delay), .override_slip(override_slip),
        .code_override(code_override), .override_pu(override_pu), .override_pd(override_pd)
    );

    sequencer #(.WRITE_LATENCY(WRITE_LATENCY), .TRAIN_WORDS(TRAIN_WORDS)) control (
        .clk(clk), .rst_n(rst_n),
        .idle_request(idle_request), .write_command(write_command), .write_words(write_words),
        .read_valid(read_valid),
        .held(held), .cal_fail(cal_fail), .strobe_override(strobe_override),
        .train_request(train_request), .train_done(train_done), .train_result(train_result),
        .train_start(train_start),
        .state(state), .status(status), .write_ready(write_ready), .read_ready(read_ready), .ready(ready),
        .training(training),
        .vref_fast(vref_fast), .bias_enable(bias_enable), .pic_enable(pic_enable),
        .terminator_on(terminator_on), .gate(strobe_gate), .fifo_clear(fifo_clear),
        .burst_words(burst_words), .burst_accepted(burst_accepted), .busy(busy),
        .load_window(load_window)
    );

    // impedance calibration and code transfer
    zq_cal calibration (
        .clk(clk), .rst_n(rst_n), .enable(pic_enable), .up(comparator_up),
        .sel(comparator_select), .compare_clk(comparator_clock),
        .pd_count(replica_pd_count), .pu_count(replica_pu_count), .pd_code(pd_code), .pu_code(pu_code),
        .held(held), .cal_fail(cal_fail)
    );

    // The replicas follow the running counts, on the PIC's lines m0..m6 and l0..l2
    thermometer pull_up_replica (.code(replica_pu_count), .major(replica_pu_m), .minor(replica_pu_l));
    thermometer pull_down_replica (.code(replica_pd_count), .major(replica_pd_m), .minor(replica_pd_l));

    code_link link (
        .clk(clk), .rst_n(rst_n),
        .pd_code(code_override ? override_pd : pd_code), .pu_code(code_override ? override_pu : pu_code),
        .line(code_line)
    );

    for (genvar pad = 0; pad <= PINS; pad++) begin : pads
        code_rx receiver (
            .clk(clk), .rst_n(rst_n), .line(code_line_return),
            .load_window(load_window), .terminator_on(terminator_on),
            .pu_major(pu_major[7*pad +: 7]), .pu_minor(pu_minor[3*pad +: 3]),
            .pd_major(pd_major[7*pad +: 7]), .pd_minor(pd_minor[3*pad +: 3])
        );
    end

    // strobe training
    dqs_train #(.PINS(PINS), .TRAIN_WORDS(TRAIN_WORDS)) trainer (
        .clk(clk), .rst_n(rst_n), .start(train_start), .burst_accepted(burst_accepted && training),
        .link_busy(busy), .word_valid(fifo_valid && training), .word(fifo_word),
        .request(train_request), .delay_code(train_delay),
        .done(train_done), .result(train_result), .slip(train_slip), .cycles(train_cycles)
    );

    assign delay_code = (strobe_override && !training) ? override_delay : train_delay;
    assign slip = (strobe_override && !training) ? override_slip : train_slip;

    // write data
    rx_fifo #(.PINS(PINS)) fifo (
        .ck4(ck4), .gate(strobe_gate), .byte_in(rx_byte), .burst_words(burst_words),
        .slip(training ? 3'd0 : slip),
        .clk(clk), .rst_n(rst_n), .clear(fifo_clear), .word_out(fifo_word), .valid_out(fifo_valid)
    );

    assign write_data = fifo_word;
    assign write_valid = fifo_valid && !training;

    prbs7_check #(.PINS(PINS)) write_check (
        .clk(clk), .rst_n(rst_n), .restart(burst_accepted), .clear(prbs_clear), .offset(3'd0),
        .valid(write_valid && prbs_mode), .word(fifo_word), .errors(prbs_errors), .words(prbs_words)
    );

    // read data
    logic [15:0] prbs_word;
    logic read_accepted;

    assign read_accepted = read_valid && read_ready;

    prbs7_gen read_pattern (
        .clk(clk), .rst_n(rst_n), .restart(!read_accepted), .advance(read_accepted), .word(prbs_word)
    );

    word_split #(.PINS(PINS)) split (
        .clk(clk), .clk200(clk200), .rst_n(rst_n), .valid(read_accepted),
        .word(prbs_mode ? {PINS{prbs_word}} : read_data),
        .byte_out(tx_byte), .drive_enable(drive_enable), .strobe_enable(strobe_enable)
    );

endmodule
