// ----------------------------------------------------------------------
// adder2.v    Two-bit adder with carry in and out
// ----------------------------------------------------------------------

module adder2 (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       carry_in,
    output wire [1:0] sum,
    output wire       carry_out
);

    assign {carry_out, sum} = a + b + carry_in;

endmodule
