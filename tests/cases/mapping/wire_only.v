// ----------------------------------------------------------------------
// wire_only.v    Input passed straight to the output, with no gate
// ----------------------------------------------------------------------

module wire_only (
    input  wire a,
    output wire y
);

    assign y = a;

endmodule
