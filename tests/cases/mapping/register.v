// ----------------------------------------------------------------------
// register.v    NAND of two inputs captured in a flip-flop
// ----------------------------------------------------------------------

module register (
    input  wire clock,
    input  wire a,
    input  wire b,
    output reg  q
);

    always @(posedge clock)
        q <= ~(a & b);

endmodule
