// creeptune test block: a small delay line built from every v1 row cell
// (ct_site rows; the v2 cells -- csinv stages, ties -- sit in the kit's rows
// and are placed in tests/cases/mixed_block.v).
// A single-ended input is split into a differential pair, sampled by two
// C2MOS stages clocked from a port and merged back to single-ended; a
// hold-fix path chains every delay cell; the buffers of every drive sit on a
// third path.  Tap and fill cells come from the flow (tapcell,
// filler_placement).  VBN/VBP are the bias ports.
module ct_block (input IN, input IN2, input IN3, input CLK, input CLKB,
                 input VBN, input VBP,
                 input IN4, input SEL0, input SEL0B, input SEL1, input SEL1B,
                 input IN5, input SEL2, input SEL2B, output OUT6,
                 output OUT, output OUT2, output OUT3, output OUT3N,
                 output OUT4, output OUT5, output OUT5N, output OUT7, output OUT7N);
  wire d0, d0n, l1, l1n, l2, l2n;
  ct_se2diff_x1 bin (.A(IN), .Z(d0), .ZN(d0n));
  ct_c2mos_x1 c1 (.A(d0), .AN(d0n), .CLK(CLK), .CLKB(CLKB), .Z(l1), .ZN(l1n));
  ct_c2mos_x2 c2 (.A(l1), .AN(l1n), .CLK(CLK), .CLKB(CLKB), .Z(l2), .ZN(l2n));
  ct_diff2se_x1 bout (.A(l2), .AN(l2n), .Z(OUT));

  wire h1, h2, h3, h4, h5, h6, h7;
  ct_dly100_x1 h100a (.A(IN2), .Z(h1), .VBN(VBN), .VBP(VBP));
  ct_dly100_x2 h100b (.A(h1), .Z(h2), .VBN(VBN), .VBP(VBP));
  ct_dly200_x1 h200a (.A(h2), .Z(h3));
  ct_dly200_x2 h200b (.A(h3), .Z(h4), .VBN(VBN), .VBP(VBP));
  ct_dly400_x1 h400a (.A(h4), .Z(h5), .VBN(VBN), .VBP(VBP));
  ct_dly400_x2 h400b (.A(h5), .Z(h6), .VBN(VBN), .VBP(VBP));
  ct_dly800_x1 h800a (.A(h6), .Z(h7), .VBN(VBN), .VBP(VBP));
  ct_dly800_x2 h800b (.A(h7), .Z(OUT2), .VBN(VBN), .VBP(VBP));

  wire b2, b2n, b3, b4, b4n;
  ct_se2diff_x2 b2i (.A(IN3), .Z(b2), .ZN(b2n));
  ct_diff2se_x2 b2o (.A(b2), .AN(b2n), .Z(b3));
  ct_se2diff_x4 b4i (.A(b3), .Z(b4), .ZN(b4n));
  ct_diff2se_x4 b4o (.A(b4), .AN(b4n), .Z(OUT3));
  assign OUT3N = b4n;

  // programmable delay: selects from ports; its output taps a 4:1 mux (code
  // from the same ports) and a 2:1 mux selected by SEL2/SEL2B
  wire p4, p4n, q0, q0n;
  ct_pdl2_x1 pdl (.A(IN4), .S0(SEL0), .S0B(SEL0B), .S1(SEL1), .S1B(SEL1B), .Z(OUT4),
                  .VBN(VBN), .VBP(VBP));
  ct_se2diff_x1 bp (.A(OUT4), .Z(p4), .ZN(p4n));
  ct_tgmux4_x1 mx4 (.D0(p4), .D0N(p4n), .D1(d0), .D1N(d0n), .D2(l1), .D2N(l1n),
                    .D3(b2), .D3N(b2n), .S0(SEL0), .S0B(SEL0B), .S1(SEL1), .S1B(SEL1B),
                    .Z(q0), .ZN(q0n));
  ct_tgmux2_x1 mx2 (.D0(q0), .D0N(q0n), .D1(p4n), .D1N(p4), .S0(SEL2), .S0B(SEL2B),
                    .Z(OUT5), .ZN(OUT5N));

  // 3-bit programmable delay (its own tie inside): code from the same ports + SEL2
  ct_pdl3_x1 pdl3 (.A(IN5), .S0(SEL0), .S0B(SEL0B), .S1(SEL1), .S1B(SEL1B),
                   .S2(SEL2), .S2B(SEL2B), .Z(OUT6), .VBN(VBN), .VBP(VBP));

  // 8:1 tap multiplexer over the differential nodes of the paths, code from
  // the same select ports
  ct_tgmux8_x1 mx8 (.D0(d0), .D0N(d0n), .D1(l1), .D1N(l1n), .D2(l2), .D2N(l2n),
                    .D3(p4), .D3N(p4n), .D4(q0), .D4N(q0n), .D5(b2), .D5N(b2n),
                    .D6(b4), .D6N(b4n), .D7(l1n), .D7N(l1),
                    .S0(SEL0), .S0B(SEL0B), .S1(SEL1), .S1B(SEL1B), .S2(SEL2), .S2B(SEL2B),
                    .Z(OUT7), .ZN(OUT7N));
endmodule
