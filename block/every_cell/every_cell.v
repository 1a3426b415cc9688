// every_cell: every catalogue cell once, between kit cells, with no loop. Each input x_k enters as
// p_k (sg13g2_buf_1) and n_k (sg13g2_inv_1); each of our cells takes its own set of them, so no two
// instances share all their inputs, and its output leaves through a kit inverter to a port of its own.
// A cell added to the catalogue must be added here (tests/test_09_block.py checks).

module every_cell (
    input  x0,
    input  x1,
    input  x2,
    input  x3,
    input  x4,
    input  x5,
    input  x6,
    input  x7,
    input  rst,
    output y_a31oi,
    output y_a32oi,
    output y_a33oi,
    output y_nand5,
    output y_nor5,
    output y_o31ai,
    output y_o32ai,
    output y_th22,
    output y_th22d,
    output y_th22n,
    output y_th23,
    output y_th33
);
  wire p0, p1, p2, p3, p4, p5, p6, p7, rst_b;
  wire n0, n1, n2, n3, n4, n5, n6, n7;
  wire w_a31oi, w_a32oi, w_a33oi, w_nand5, w_nor5, w_o31ai, w_o32ai, w_th22, w_th22d, w_th22n, w_th23, w_th33;

  sg13g2_buf_1 bx0 (.A(x0), .X(p0));
  sg13g2_buf_1 bx1 (.A(x1), .X(p1));
  sg13g2_buf_1 bx2 (.A(x2), .X(p2));
  sg13g2_buf_1 bx3 (.A(x3), .X(p3));
  sg13g2_buf_1 bx4 (.A(x4), .X(p4));
  sg13g2_buf_1 bx5 (.A(x5), .X(p5));
  sg13g2_buf_1 bx6 (.A(x6), .X(p6));
  sg13g2_buf_1 bx7 (.A(x7), .X(p7));
  sg13g2_buf_1 brst (.A(rst), .X(rst_b));

  sg13g2_inv_1 ix0 (.A(x0), .Y(n0));
  sg13g2_inv_1 ix1 (.A(x1), .Y(n1));
  sg13g2_inv_1 ix2 (.A(x2), .Y(n2));
  sg13g2_inv_1 ix3 (.A(x3), .Y(n3));
  sg13g2_inv_1 ix4 (.A(x4), .Y(n4));
  sg13g2_inv_1 ix5 (.A(x5), .Y(n5));
  sg13g2_inv_1 ix6 (.A(x6), .Y(n6));
  sg13g2_inv_1 ix7 (.A(x7), .Y(n7));

  zith_a31oi_1 u_a31oi (.A1(p0), .A2(p1), .A3(p2), .B1(n3), .Y(w_a31oi));
  zith_a32oi_1 u_a32oi (.A1(p3), .A2(p4), .A3(p5), .B1(n6), .B2(n7), .Y(w_a32oi));
  zith_a33oi_1 u_a33oi (.A1(p0), .A2(p2), .A3(p4), .B1(p6), .B2(n1), .B3(n3), .Y(w_a33oi));
  zith_nand5_1 u_nand5 (.A(p1), .B(p3), .C(p5), .D(p7), .E(n2), .Y(w_nand5));
  zith_nor5_1  u_nor5  (.A(n0), .B(n2), .C(n4), .D(n6), .E(p5), .Y(w_nor5));
  zith_o31ai_1 u_o31ai (.A1(n0), .A2(n1), .A3(n2), .B1(p3), .Y(w_o31ai));
  zith_o32ai_1 u_o32ai (.A1(n4), .A2(n5), .A3(n6), .B1(p7), .B2(p0), .Y(w_o32ai));
  zith_th22_1  u_th22  (.A(p6), .B(n5), .Y(w_th22));
  zith_th22d_1 u_th22d (.A(n3), .B(p5), .RST(rst_b), .Y(w_th22d));
  zith_th22n_1 u_th22n (.A(p2), .B(n7), .RST(rst_b), .Y(w_th22n));
  zith_th23_1  u_th23  (.A(p1), .B(n4), .C(p7), .Y(w_th23));
  zith_th33_1  u_th33  (.A(n1), .B(p4), .C(n6), .Y(w_th33));

  sg13g2_inv_1 o_a31oi (.A(w_a31oi), .Y(y_a31oi));
  sg13g2_inv_1 o_a32oi (.A(w_a32oi), .Y(y_a32oi));
  sg13g2_inv_1 o_a33oi (.A(w_a33oi), .Y(y_a33oi));
  sg13g2_inv_1 o_nand5 (.A(w_nand5), .Y(y_nand5));
  sg13g2_inv_1 o_nor5  (.A(w_nor5),  .Y(y_nor5));
  sg13g2_inv_1 o_o31ai (.A(w_o31ai), .Y(y_o31ai));
  sg13g2_inv_1 o_o32ai (.A(w_o32ai), .Y(y_o32ai));
  sg13g2_inv_1 o_th22  (.A(w_th22),  .Y(y_th22));
  sg13g2_inv_1 o_th22d (.A(w_th22d), .Y(y_th22d));
  sg13g2_inv_1 o_th22n (.A(w_th22n), .Y(y_th22n));
  sg13g2_inv_1 o_th23  (.A(w_th23),  .Y(y_th23));
  sg13g2_inv_1 o_th33  (.A(w_th33),  .Y(y_th33));
endmodule
