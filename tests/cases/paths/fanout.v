module kapwr_clock (
    input  wire in,
    output wire out
);

    wire buffered;
    wire spare;

    sky130_fd_sc_hd__lpflow_clkbufkapwr_8 buffer (.A(in), .X(buffered));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 first (.A(buffered), .Y(spare));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 second (.A(buffered), .Y(out));

endmodule
