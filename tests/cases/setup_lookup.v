// One flip-flop whose D setup check OpenSTA looks up in a table with its own index
module setup_lookup (clk, d, rst_n, q);
  input clk, d, rst_n;
  output q;
  sg13g2_dfrbp_1 ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
