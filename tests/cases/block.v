// creeptune test block: a small delay line built from every row cell.
// Tap and fill cells come from the flow (tapcell, filler_placement).
module ct_block (input IN, input INB, input VBN, input VBP, output OUT, output OUTB, output HI, output LO);
  wire a1, a1b, a2, a2b, a3, a3b;
  ct_csinv_x1 s1 (.A(IN), .AN(INB), .Z(a1), .ZN(a1b), .VBN(VBN), .VBP(VBP));
  ct_csinv_x1 s2 (.A(a1), .AN(a1b), .Z(a2), .ZN(a2b), .VBN(VBN), .VBP(VBP));
  ct_csinv_x1 s3 (.A(a2), .AN(a2b), .Z(OUT), .ZN(OUTB), .VBN(VBN), .VBP(VBP));
  ct_tieh th (.Z(HI));
  ct_tiel tl (.Z(LO));
endmodule
