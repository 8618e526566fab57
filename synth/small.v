module small (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       sel,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       sleep,
    output wire [3:0] total,
    output wire       less,
    output wire [3:0] held,
    output wire       kept,
    output reg  [3:0] count
);

    reg  [3:0] sum_q;
    reg  [3:0] acc_q;
    reg        less_q;
    reg  [3:0] low_q;

    wire [3:0] sum = a + b;

    // ALWAYS-ON CLOCK
    wire clk_kept;
    wire clk_low;

    sky130_fd_sc_hd__lpflow_clkbufkapwr_8 clock_buffer (.A(clk), .X(clk_kept));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_2 clock_inverter (.A(clk_kept), .Y(clk_low));

    // FLOPS
    always @(posedge clk_kept or negedge rst_n)
        if (!rst_n)
            sum_q <= 4'd0;
        else
            sum_q <= sel ? sum : a ^ b;

    always @(posedge clk_kept)
        if (load)
            acc_q <= sum_q;

    always @(posedge clk_kept)
        less_q <= a < b;

    // LATCH
    // Open while clk is low, so it passes the flop outputs on to the next rising edge.
    always @*
        if (!clk_kept)
            low_q = acc_q ^ sum_q;

    always @(posedge clk_kept)
        count <= low_q + {3'd0, less_q};

    // ISOLATION
    // The isolation latch holds sum_q[3] while clk is high, and sleep clamps less to 0.
    sky130_fd_sc_hd__lpflow_inputisolatch_1 keeper (.D(sum_q[3]), .SLEEP_B(clk_low), .Q(kept));
    sky130_fd_sc_hd__lpflow_isobufsrc_4 clamp (.A(less_q), .SLEEP(sleep), .X(less));

    assign total = sum_q;
    assign held  = low_q;

endmodule
