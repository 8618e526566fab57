// KAPWR CLOCK PATH
module kapwr_clock (
    input  wire in,
    output wire out
);

    wire buffered;
    wire inverted;

    sky130_fd_sc_hd__lpflow_clkbufkapwr_8 buffer (.A(in), .X(buffered));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 first (.A(buffered), .Y(inverted));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 second (.A(inverted), .Y(out));

endmodule

// ISOLATION PATH
// The SLEEP inputs are enables, held at 0 by case analysis in OpenSTA and
// tied to ground in the ngspice deck.
module isolation (
    input  wire in,
    input  wire sleep_clamp,
    input  wire sleep_buffer,
    output wire out
);

    wire clamped;
    wire buffered;

    sky130_fd_sc_hd__lpflow_inputiso1p_1 clamp (.A(in), .SLEEP(sleep_clamp), .X(clamped));
    sky130_fd_sc_hd__lpflow_isobufsrc_4 buffer (.A(clamped), .SLEEP(sleep_buffer), .X(buffered));
    sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 shifter (.A(buffered), .X(out));

endmodule
