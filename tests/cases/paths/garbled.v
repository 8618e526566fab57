module kapwr_clock (
    input  wire in,
    output wire out
);

    wire buffered;
    wire inverted;

    sky130_fd_sc_hd__lpflow_clkbufkapwr_8 buffer (.A(in), .X(buffered));
    assign inverted = ~buffered;
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 second (.A(inverted), .Y(out));

endmodule
