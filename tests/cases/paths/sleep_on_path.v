module isolation (
    input  wire in,
    output wire out
);

    wire clamped;

    sky130_fd_sc_hd__lpflow_inputiso1p_1 clamp (.A(in), .SLEEP(in), .X(clamped));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter (.A(clamped), .X(out));

endmodule
