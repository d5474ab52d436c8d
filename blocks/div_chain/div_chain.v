// div_chain: every row cell of the CEDAR library placed and routed with kit cells around it.
// Structural netlist (used as-is: no synthesis). Kit convention: no power pins in Verilog.
//   clk -> kit buffer/inverter pair -> 4 x cedar_tspc_div2 in a ripple chain (f/2 .. f/16)
//   q[3] resynchronised by a kit sg13g2_dfrbp_1 on clk, kit inverters on the outputs.
module div_chain (clk, rst_n, q, sync_q, sync_qn);
  input  clk, rst_n;
  output [3:0] q;
  output sync_q, sync_qn;

  wire clk_b, clk_i, clk_d;
  wire [3:0] d;

  sg13g2_buf_2  u_clkbuf (.A(clk), .X(clk_b));
  sg13g2_inv_1  u_clkinv0 (.A(clk_b), .Y(clk_i));
  sg13g2_inv_1  u_clkinv1 (.A(clk_i), .Y(clk_d));

  cedar_tspc_div2 u_div0 (.CLK(clk_d), .Q(d[0]));
  cedar_tspc_div2 u_div1 (.CLK(d[0]),  .Q(d[1]));
  cedar_tspc_div2 u_div2 (.CLK(d[1]),  .Q(d[2]));
  cedar_tspc_div2 u_div3 (.CLK(d[2]),  .Q(d[3]));

  sg13g2_buf_1  u_qbuf0 (.A(d[0]), .X(q[0]));
  sg13g2_buf_1  u_qbuf1 (.A(d[1]), .X(q[1]));
  sg13g2_buf_1  u_qbuf2 (.A(d[2]), .X(q[2]));
  sg13g2_buf_1  u_qbuf3 (.A(d[3]), .X(q[3]));

  wire sq, sqn;
  sg13g2_dfrbp_1 u_sync (.CLK(clk_b), .D(d[3]), .RESET_B(rst_n), .Q(sq), .Q_N(sqn));
  sg13g2_inv_1  u_oinv0 (.A(sq),  .Y(sync_qn));
  sg13g2_inv_1  u_oinv1 (.A(sqn), .Y(sync_q));
endmodule
