// Register block at the word clock: status, codes and training results to read, and the overrides

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    input  logic        write,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] read_data,

    input  logic [3:0]  state,
    input  logic [3:0]  status,
    input  logic        held,
    input  logic        cal_fail,
    input  logic [4:0]  pu_code,
    input  logic [4:0]  pd_code,
    input  logic [6:0]  delay_code,
    input  logic [2:0]  slip,
    input  logic [12:0] train_cycles,
    input  logic [15:0] prbs_errors,
    input  logic [7:0]  prbs_words,

    output logic        prbs_mode,
    output logic        prbs_clear,
    output logic        strobe_override,
    output logic [6:0]  override_delay,
    output logic [2:0]  override_slip,
    output logic        code_override,
    output logic [4:0]  override_pu,
    output logic [4:0]  override_pd
);

    localparam logic [3:0] STATUS = 4'd0;
    localparam logic [3:0] CODES = 4'd1;
    localparam logic [3:0] STROBE = 4'd2;
    localparam logic [3:0] TRAIN_CYCLES = 4'd3;
    localparam logic [3:0] PRBS_ERRORS = 4'd4;
    localparam logic [3:0] PRBS_WORDS = 4'd5;
    localparam logic [3:0] CONTROL = 4'd6;
    localparam logic [3:0] STROBE_OVERRIDE = 4'd7;
    localparam logic [3:0] CODE_OVERRIDE = 4'd8;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prbs_mode <= 1'b0;
            prbs_clear <= 1'b0;
            strobe_override <= 1'b0;
            code_override <= 1'b0;
            override_delay <= '0;
            override_slip <= '0;
            override_pu <= 5'd16;
            override_pd <= 5'd16;
        end else begin
            prbs_clear <= write && address == CONTROL && write_data[15];
            if (write) begin
                case (address)
                    CONTROL: {code_override, strobe_override, prbs_mode} <= write_data[2:0];
                    STROBE_OVERRIDE: {override_slip, override_delay} <= {write_data[10:8], write_data[6:0]};
                    CODE_OVERRIDE: {override_pd, override_pu} <= {write_data[12:8], write_data[4:0]};
                    default: ;
                endcase
            end
        end
    end

    // reads, one clock behind the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                STATUS: read_data <= {6'd0, cal_fail, held, status, state};
                CODES: read_data <= {3'd0, pd_code, 3'd0, pu_code};
                STROBE: read_data <= {5'd0, slip, 1'b0, delay_code};
                TRAIN_CYCLES: read_data <= {3'd0, train_cycles};
                PRBS_ERRORS: read_data <= prbs_errors;
                PRBS_WORDS: read_data <= {8'd0, prbs_words};
                CONTROL: read_data <= {13'd0, code_override, strobe_override, prbs_mode};
                STROBE_OVERRIDE: read_data <= {5'd0, override_slip, 1'b0, override_delay};
                CODE_OVERRIDE: read_data <= {3'd0, override_pd, 3'd0, override_pu};
                default: read_data <= '0;
            endcase
        end
    end

endmodule
