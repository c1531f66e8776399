// creeptune mixed block: the kit's cells and our v2 cells (ct_site2, the kit's
// row height) in the same rows.  Kit flip-flops launch and capture; kit
// inverters make the differential pairs that drive our current-starved
// stages; our tie cells feed kit gates.  Every v2 cell is used at least once:
// ct_csinv_x1, ct_csinv_x2, ct_csinv_x4, ct_tieh, ct_tiel.  VBN/VBP (the
// stages' bias) come from ports and are routed as dont_touch signal nets.
// Constraints: tests/cases/mixed_block.sdc (numbers in creeptune/spec.py).
module ct_mixed_block (input CLK, input RST_N, input D, input EN,
                       input VBN, input VBP,
                       output Q, output QN, output Y, output HI, output LO);
  // path 1: flop -> kit inverter makes the pair -> three starved stages -> two flops
  wire q0, q0n, a1, a1n, a2, a2n, a3, a3n;
  sg13g2_dfrbpq_1 ff0 (.D(D), .CLK(CLK), .RESET_B(RST_N), .Q(q0));
  sg13g2_inv_1 i0 (.A(q0), .Y(q0n));
  ct_csinv_x1 s1 (.A(q0), .AN(q0n), .Z(a1), .ZN(a1n), .VBN(VBN), .VBP(VBP));
  ct_csinv_x2 s2 (.A(a1), .AN(a1n), .Z(a2), .ZN(a2n), .VBN(VBN), .VBP(VBP));
  ct_csinv_x4 s4 (.A(a2), .AN(a2n), .Z(a3), .ZN(a3n), .VBN(VBN), .VBP(VBP));
  sg13g2_dfrbpq_1 ff1 (.D(a3), .CLK(CLK), .RESET_B(RST_N), .Q(Q));
  sg13g2_dfrbpq_1 ff2 (.D(a3n), .CLK(CLK), .RESET_B(RST_N), .Q(QN));

  // path 2: flop -> two kit inverters drive the pair of a starved stage
  wire q3, b0, b0n, b1, b1n;
  sg13g2_dfrbpq_1 ff3 (.D(EN), .CLK(CLK), .RESET_B(RST_N), .Q(q3));
  sg13g2_inv_2 i1 (.A(q3), .Y(b0n));
  sg13g2_inv_1 i2 (.A(b0n), .Y(b0));
  ct_csinv_x1 s5 (.A(b0), .AN(b0n), .Z(b1), .ZN(b1n), .VBN(VBN), .VBP(VBP));

  // our tie cells feed kit gates (and the HI/LO ports); the gates merge both
  // paths into a flop
  wire g1, g2, g3;
  ct_tieh th (.Z(HI));
  ct_tiel tl (.Z(LO));
  sg13g2_nand2_1 n1 (.A(a3), .B(HI), .Y(g1));
  sg13g2_nor2_1 n2 (.A(b1n), .B(LO), .Y(g2));
  sg13g2_xor2_1 x1 (.A(g1), .B(g2), .X(g3));
  sg13g2_dfrbpq_1 ff4 (.D(g3), .CLK(CLK), .RESET_B(RST_N), .Q(Y));
endmodule
