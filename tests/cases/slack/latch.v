module latch_only (
    input  wire d,
    input  wire enable,
    output wire q
);

    sky130_fd_sc_hd__lpflow_inputisolatch_1 keeper (.D(d), .SLEEP_B(enable), .Q(q));

endmodule
