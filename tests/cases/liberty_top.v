// Tiny netlist of creeptune cells for the Liberty STA check (liberty_sta.tcl):
// two differential current-starved stages in a chain, a C2MOS latch stage
// after them (CLKB is a port driven as the complement of CLK), a tie-high and
// a tie-low driving ports, a tap and a fill.  Signal pins only; the bias pins
// VBN/VBP are ports so the netlist says where the bias comes from.
module ct_liberty_top (inp, inn, vbn, vbp, clk, clkb, outp, outn, qp, qn, hi, lo);
  input inp, inn, vbn, vbp, clk, clkb;
  output outp, outn, qp, qn, hi, lo;
  wire p1, n1;
  ct_csinv_x1 u1 (.A(inp), .AN(inn), .Z(p1), .ZN(n1), .VBN(vbn), .VBP(vbp));
  ct_csinv_x1 u2 (.A(p1), .AN(n1), .Z(outp), .ZN(outn), .VBN(vbn), .VBP(vbp));
  ct_c2mos_x1 u3 (.A(outp), .AN(outn), .CLK(clk), .CLKB(clkb), .Z(qp), .ZN(qn));
  ct_tieh th (.Z(hi));
  ct_tiel tl (.Z(lo));
  ct_tap tap0 ();
  ct_fill_2 fill0 ();
endmodule
