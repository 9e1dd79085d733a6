// ----------------------------------------------------------------------
// constant.v    NAND of two inputs beside an output tied high
// ----------------------------------------------------------------------

module constant (
    input  wire a,
    input  wire b,
    output wire y,
    output wire high
);

    assign y    = ~(a & b);
    assign high = 1'b1;

endmodule
