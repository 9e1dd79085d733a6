// Three sky130_fd_sc_hd__nand2_1 stages on A, loaded by a fourth, for the hand-summed path test
module nand2_chain (in, tie_hi, out);
  input in, tie_hi;
  output out;
  wire n0, n1, spare;
  sky130_fd_sc_hd__nand2_1 s0 (.A(in), .B(tie_hi), .Y(n0));
  sky130_fd_sc_hd__nand2_1 s1 (.A(n0), .B(tie_hi), .Y(n1));
  sky130_fd_sc_hd__nand2_1 s2 (.A(n1), .B(tie_hi), .Y(out));
  sky130_fd_sc_hd__nand2_1 load (.A(out), .B(tie_hi), .Y(spare));
endmodule
