module lpflow (
    input  wire       sel,
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] y,
    output wire       carry,
    output wire       less,
    output wire       equal
);

    wire [4:0] sum = a + b;

    assign y     = sel ? sum[3:0] : a ^ b;
    assign carry = sum[4];
    assign less  = a < b;
    assign equal = a == b;

endmodule
