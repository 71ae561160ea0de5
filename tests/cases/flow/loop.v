// One combinational loop through two cells, for the check_setup reports
module loop (input a, output y);
    wire n1, n2;

    sky130_fd_sc_hd__nand2_1 gate (.A(a), .B(n2), .Y(n1));
    sky130_fd_sc_hd__inv_1 inverter (.A(n1), .Y(n2));

    assign y = n2;
endmodule
