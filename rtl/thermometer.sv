// Thermometer lines of a 5-bit impedance code, in 3-bit weight-4 and 2-bit weight-1 segments

module thermometer (
    input  logic [4:0] code,
    output logic [6:0] major,
    output logic [2:0] minor
);

    assign major = ~(7'h7f << code[4:2]);
    assign minor = ~(3'b111 << code[1:0]);

endmodule
