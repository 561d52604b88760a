module pair (clk, rst_n, a, y);
  input clk;
  input rst_n;
  input [1:0] a;
  output y;
  wire \core.n1 ;

  sg13g2_nand2_1 gate (
    .B(a[1]),
    .Y(\core.n1 ),
    .A(a[0])
  );

  sg13g2_dfrbp_1 flop (
    .RESET_B(rst_n),
    .D(\core.n1 ),
    .Q_N(),
    .CLK(clk),
    .Q(y)
  );
endmodule
