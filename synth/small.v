module small (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire       sel,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] total,
    output wire       less,
    output wire [3:0] held,
    output reg  [3:0] count
);

    reg  [3:0] sum_q;
    reg  [3:0] acc_q;
    reg        less_q;
    reg  [3:0] low_q;

    wire [3:0] sum = a + b;

    // FLOPS
    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            sum_q <= 4'd0;
        else
            sum_q <= sel ? sum : a ^ b;

    always @(posedge clk)
        if (load)
            acc_q <= sum_q;

    always @(posedge clk)
        less_q <= a < b;

    // LATCH
    // Open while clk is low, so it passes the flop outputs on to the next rising edge.
    always @*
        if (!clk)
            low_q = acc_q ^ sum_q;

    always @(posedge clk)
        count <= low_q + {3'd0, less_q};

    assign total = sum_q;
    assign less  = less_q;
    assign held  = low_q;

endmodule
