module isolation (
    input  wire in,
    input  wire sleep_clamp,
    output wire out
);

    wire clamped;
    wire spare;

    sky130_fd_sc_hd__lpflow_inputiso1p_1 clamp (.A(in), .SLEEP(sleep_clamp), .X(clamped));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter (.A(clamped), .X(out));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 idle (.A(sleep_clamp), .Y(spare));

endmodule
