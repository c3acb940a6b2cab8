module ta_block(clk, a, b, q);
  input clk;
  input a;
  input b;
  output q;
  wire n1, n2, n3, q0, q1;
  ta_inv inv0 (.A(a), .Y(n1));
  ta_bare bare0 (.A(b), .X(n2));
  ta_nand nand0 (.A(n1), .B(n2), .Y(n3));
  ta_dff dff0 (.CLK(clk), .D(n3), .Q(q0));
  ta_dff dff1 (.CLK(clk), .D(q0), .Q(q1));
  ta_dff dff2 (.CLK(clk), .D(q1), .Q(q));
endmodule
