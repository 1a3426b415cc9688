// ncl_add4: a 4-bit dual-rail NCL adder in two pipeline stages, {co, s} = a + b + ci.
// Written by a script from the structure in README.md; every rail x_d1 is DATA1, x_d0 DATA0.
module ncl_add4 (
    input  a0_d0,
    input  a0_d1,
    input  a1_d0,
    input  a1_d1,
    input  a2_d0,
    input  a2_d1,
    input  a3_d0,
    input  a3_d1,
    input  b0_d0,
    input  b0_d1,
    input  b1_d0,
    input  b1_d1,
    input  b2_d0,
    input  b2_d1,
    input  b3_d0,
    input  b3_d1,
    input  ci_d0,
    input  ci_d1,
    input  ki,
    input  rst,
    output s0_d0,
    output s0_d1,
    output s1_d0,
    output s1_d1,
    output s2_d0,
    output s2_d1,
    output s3_d0,
    output s3_d1,
    output co_d0,
    output co_d1,
    output ko
);
  wire a0_d0_r0, a0_d1_r0, a1_d0_r0, a1_d1_r0, a2_d0_r0, a2_d0_r1, a2_d1_r0, a2_d1_r1;
  wire a3_d0_r0, a3_d0_r1, a3_d1_r0, a3_d1_r1, b0_d0_r0, b0_d1_r0, b1_d0_r0, b1_d1_r0;
  wire b2_d0_r0, b2_d0_r1, b2_d1_r0, b2_d1_r1, b3_d0_r0, b3_d0_r1, b3_d1_r0, b3_d1_r1;
  wire c1_d0, c1_d1, c2_d0_f1, c2_d0_r1, c2_d1_f1, c2_d1_r1, c3_d0, c3_d1;
  wire cd0_a0_v, cd0_a1_v, cd0_a2_v, cd0_a3_v, cd0_b0_v, cd0_b1_v, cd0_b2_v, cd0_b3_v;
  wire cd0_ci_v, cd0_t00, cd0_t01, cd0_t02, cd0_t03, cd0_t10, cd0_t11, cd0_t20;
  wire cd0_t30, cd1_a2_v, cd1_a3_v, cd1_b2_v, cd1_b3_v, cd1_c2_v, cd1_s0_v, cd1_s1_v;
  wire cd1_t00, cd1_t01, cd1_t02, cd1_t10, cd1_t11, cd1_t20, cd2_co_v, cd2_s0_v;
  wire cd2_s1_v, cd2_s2_v, cd2_s3_v, cd2_t00, cd2_t01, cd2_t10, cd2_t20, ci_d0_r0;
  wire ci_d1_r0, co_d0_f2, co_d1_f2, fa0_s0_any, fa0_s0_hold_n, fa0_s0_set_n, fa0_s1_any, fa0_s1_hold_n;
  wire fa0_s1_set_n, fa1_s0_any, fa1_s0_hold_n, fa1_s0_set_n, fa1_s1_any, fa1_s1_hold_n, fa1_s1_set_n, fa2_s0_any;
  wire fa2_s0_hold_n, fa2_s0_set_n, fa2_s1_any, fa2_s1_hold_n, fa2_s1_set_n, fa3_s0_any, fa3_s0_hold_n, fa3_s0_set_n;
  wire fa3_s1_any, fa3_s1_hold_n, fa3_s1_set_n, ko1, ko2, s0_d0_f1, s0_d0_r1, s0_d1_f1;
  wire s0_d1_r1, s1_d0_f1, s1_d0_r1, s1_d1_f1, s1_d1_r1, s2_d0_f2, s2_d1_f2, s3_d0_f2;
  wire s3_d1_f2;
  // ---- register 0: the operands and the carry in; acknowledged by register 1's completion
  zith_th22n_1 r0_a0_d0 (.A(a0_d0), .B(ko1), .RST(rst), .Y(a0_d0_r0));
  zith_th22n_1 r0_a0_d1 (.A(a0_d1), .B(ko1), .RST(rst), .Y(a0_d1_r0));
  zith_th22n_1 r0_a1_d0 (.A(a1_d0), .B(ko1), .RST(rst), .Y(a1_d0_r0));
  zith_th22n_1 r0_a1_d1 (.A(a1_d1), .B(ko1), .RST(rst), .Y(a1_d1_r0));
  zith_th22n_1 r0_a2_d0 (.A(a2_d0), .B(ko1), .RST(rst), .Y(a2_d0_r0));
  zith_th22n_1 r0_a2_d1 (.A(a2_d1), .B(ko1), .RST(rst), .Y(a2_d1_r0));
  zith_th22n_1 r0_a3_d0 (.A(a3_d0), .B(ko1), .RST(rst), .Y(a3_d0_r0));
  zith_th22n_1 r0_a3_d1 (.A(a3_d1), .B(ko1), .RST(rst), .Y(a3_d1_r0));
  zith_th22n_1 r0_b0_d0 (.A(b0_d0), .B(ko1), .RST(rst), .Y(b0_d0_r0));
  zith_th22n_1 r0_b0_d1 (.A(b0_d1), .B(ko1), .RST(rst), .Y(b0_d1_r0));
  zith_th22n_1 r0_b1_d0 (.A(b1_d0), .B(ko1), .RST(rst), .Y(b1_d0_r0));
  zith_th22n_1 r0_b1_d1 (.A(b1_d1), .B(ko1), .RST(rst), .Y(b1_d1_r0));
  zith_th22n_1 r0_b2_d0 (.A(b2_d0), .B(ko1), .RST(rst), .Y(b2_d0_r0));
  zith_th22n_1 r0_b2_d1 (.A(b2_d1), .B(ko1), .RST(rst), .Y(b2_d1_r0));
  zith_th22n_1 r0_b3_d0 (.A(b3_d0), .B(ko1), .RST(rst), .Y(b3_d0_r0));
  zith_th22n_1 r0_b3_d1 (.A(b3_d1), .B(ko1), .RST(rst), .Y(b3_d1_r0));
  zith_th22n_1 r0_ci_d0 (.A(ci_d0), .B(ko1), .RST(rst), .Y(ci_d0_r0));
  zith_th22n_1 r0_ci_d1 (.A(ci_d1), .B(ko1), .RST(rst), .Y(ci_d1_r0));
  sg13g2_or2_1 cd0_a0 (.A(a0_d0_r0), .B(a0_d1_r0), .X(cd0_a0_v));
  sg13g2_or2_1 cd0_a1 (.A(a1_d0_r0), .B(a1_d1_r0), .X(cd0_a1_v));
  sg13g2_or2_1 cd0_a2 (.A(a2_d0_r0), .B(a2_d1_r0), .X(cd0_a2_v));
  sg13g2_or2_1 cd0_a3 (.A(a3_d0_r0), .B(a3_d1_r0), .X(cd0_a3_v));
  sg13g2_or2_1 cd0_b0 (.A(b0_d0_r0), .B(b0_d1_r0), .X(cd0_b0_v));
  sg13g2_or2_1 cd0_b1 (.A(b1_d0_r0), .B(b1_d1_r0), .X(cd0_b1_v));
  sg13g2_or2_1 cd0_b2 (.A(b2_d0_r0), .B(b2_d1_r0), .X(cd0_b2_v));
  sg13g2_or2_1 cd0_b3 (.A(b3_d0_r0), .B(b3_d1_r0), .X(cd0_b3_v));
  sg13g2_or2_1 cd0_ci (.A(ci_d0_r0), .B(ci_d1_r0), .X(cd0_ci_v));
  zith_th22_1 cd0_c00 (.A(cd0_a0_v), .B(cd0_a1_v), .Y(cd0_t00));
  zith_th22_1 cd0_c01 (.A(cd0_a2_v), .B(cd0_a3_v), .Y(cd0_t01));
  zith_th22_1 cd0_c02 (.A(cd0_b0_v), .B(cd0_b1_v), .Y(cd0_t02));
  zith_th22_1 cd0_c03 (.A(cd0_b2_v), .B(cd0_b3_v), .Y(cd0_t03));
  zith_th22_1 cd0_c10 (.A(cd0_t00), .B(cd0_t01), .Y(cd0_t10));
  zith_th22_1 cd0_c11 (.A(cd0_t02), .B(cd0_t03), .Y(cd0_t11));
  zith_th22_1 cd0_c20 (.A(cd0_t10), .B(cd0_t11), .Y(cd0_t20));
  zith_th22_1 cd0_c30 (.A(cd0_t20), .B(cd0_ci_v), .Y(cd0_t30));
  sg13g2_inv_1 cd0_ack (.A(cd0_t30), .Y(ko));
  // ---- stage 1: bits 0 and 1
  zith_th23_1 fa0_co0 (.A(a0_d0_r0), .B(b0_d0_r0), .C(ci_d0_r0), .Y(c1_d0));
  zith_th23_1 fa0_co1 (.A(a0_d1_r0), .B(b0_d1_r0), .C(ci_d1_r0), .Y(c1_d1));
  sg13g2_or3_1 fa0_s0_or (.A(a0_d0_r0), .B(b0_d0_r0), .C(ci_d0_r0), .X(fa0_s0_any));
  zith_a32oi_1 fa0_s0_set (.A1(a0_d0_r0), .A2(b0_d0_r0), .A3(ci_d0_r0), .B1(c1_d1), .B2(fa0_s0_any), .Y(fa0_s0_set_n));
  sg13g2_o21ai_1 fa0_s0_hold (.A1(c1_d1), .A2(fa0_s0_any), .B1(s0_d0_f1), .Y(fa0_s0_hold_n));
  sg13g2_nand2_1 fa0_s0 (.A(fa0_s0_set_n), .B(fa0_s0_hold_n), .Y(s0_d0_f1));
  sg13g2_or3_1 fa0_s1_or (.A(a0_d1_r0), .B(b0_d1_r0), .C(ci_d1_r0), .X(fa0_s1_any));
  zith_a32oi_1 fa0_s1_set (.A1(a0_d1_r0), .A2(b0_d1_r0), .A3(ci_d1_r0), .B1(c1_d0), .B2(fa0_s1_any), .Y(fa0_s1_set_n));
  sg13g2_o21ai_1 fa0_s1_hold (.A1(c1_d0), .A2(fa0_s1_any), .B1(s0_d1_f1), .Y(fa0_s1_hold_n));
  sg13g2_nand2_1 fa0_s1 (.A(fa0_s1_set_n), .B(fa0_s1_hold_n), .Y(s0_d1_f1));
  zith_th23_1 fa1_co0 (.A(a1_d0_r0), .B(b1_d0_r0), .C(c1_d0), .Y(c2_d0_f1));
  zith_th23_1 fa1_co1 (.A(a1_d1_r0), .B(b1_d1_r0), .C(c1_d1), .Y(c2_d1_f1));
  sg13g2_or3_1 fa1_s0_or (.A(a1_d0_r0), .B(b1_d0_r0), .C(c1_d0), .X(fa1_s0_any));
  zith_a32oi_1 fa1_s0_set (.A1(a1_d0_r0), .A2(b1_d0_r0), .A3(c1_d0), .B1(c2_d1_f1), .B2(fa1_s0_any), .Y(fa1_s0_set_n));
  sg13g2_o21ai_1 fa1_s0_hold (.A1(c2_d1_f1), .A2(fa1_s0_any), .B1(s1_d0_f1), .Y(fa1_s0_hold_n));
  sg13g2_nand2_1 fa1_s0 (.A(fa1_s0_set_n), .B(fa1_s0_hold_n), .Y(s1_d0_f1));
  sg13g2_or3_1 fa1_s1_or (.A(a1_d1_r0), .B(b1_d1_r0), .C(c1_d1), .X(fa1_s1_any));
  zith_a32oi_1 fa1_s1_set (.A1(a1_d1_r0), .A2(b1_d1_r0), .A3(c1_d1), .B1(c2_d0_f1), .B2(fa1_s1_any), .Y(fa1_s1_set_n));
  sg13g2_o21ai_1 fa1_s1_hold (.A1(c2_d0_f1), .A2(fa1_s1_any), .B1(s1_d1_f1), .Y(fa1_s1_hold_n));
  sg13g2_nand2_1 fa1_s1 (.A(fa1_s1_set_n), .B(fa1_s1_hold_n), .Y(s1_d1_f1));
  // ---- register 1: sums 0-1, carry 2, operand bits 2-3; acknowledged by register 2's completion
  zith_th22n_1 r1_s0_d0 (.A(s0_d0_f1), .B(ko2), .RST(rst), .Y(s0_d0_r1));
  zith_th22n_1 r1_s0_d1 (.A(s0_d1_f1), .B(ko2), .RST(rst), .Y(s0_d1_r1));
  zith_th22n_1 r1_s1_d0 (.A(s1_d0_f1), .B(ko2), .RST(rst), .Y(s1_d0_r1));
  zith_th22n_1 r1_s1_d1 (.A(s1_d1_f1), .B(ko2), .RST(rst), .Y(s1_d1_r1));
  zith_th22n_1 r1_c2_d0 (.A(c2_d0_f1), .B(ko2), .RST(rst), .Y(c2_d0_r1));
  zith_th22n_1 r1_c2_d1 (.A(c2_d1_f1), .B(ko2), .RST(rst), .Y(c2_d1_r1));
  zith_th22n_1 r1_a2_d0 (.A(a2_d0_r0), .B(ko2), .RST(rst), .Y(a2_d0_r1));
  zith_th22n_1 r1_a2_d1 (.A(a2_d1_r0), .B(ko2), .RST(rst), .Y(a2_d1_r1));
  zith_th22n_1 r1_a3_d0 (.A(a3_d0_r0), .B(ko2), .RST(rst), .Y(a3_d0_r1));
  zith_th22n_1 r1_a3_d1 (.A(a3_d1_r0), .B(ko2), .RST(rst), .Y(a3_d1_r1));
  zith_th22n_1 r1_b2_d0 (.A(b2_d0_r0), .B(ko2), .RST(rst), .Y(b2_d0_r1));
  zith_th22n_1 r1_b2_d1 (.A(b2_d1_r0), .B(ko2), .RST(rst), .Y(b2_d1_r1));
  zith_th22n_1 r1_b3_d0 (.A(b3_d0_r0), .B(ko2), .RST(rst), .Y(b3_d0_r1));
  zith_th22n_1 r1_b3_d1 (.A(b3_d1_r0), .B(ko2), .RST(rst), .Y(b3_d1_r1));
  sg13g2_or2_1 cd1_s0 (.A(s0_d0_r1), .B(s0_d1_r1), .X(cd1_s0_v));
  sg13g2_or2_1 cd1_s1 (.A(s1_d0_r1), .B(s1_d1_r1), .X(cd1_s1_v));
  sg13g2_or2_1 cd1_c2 (.A(c2_d0_r1), .B(c2_d1_r1), .X(cd1_c2_v));
  sg13g2_or2_1 cd1_a2 (.A(a2_d0_r1), .B(a2_d1_r1), .X(cd1_a2_v));
  sg13g2_or2_1 cd1_a3 (.A(a3_d0_r1), .B(a3_d1_r1), .X(cd1_a3_v));
  sg13g2_or2_1 cd1_b2 (.A(b2_d0_r1), .B(b2_d1_r1), .X(cd1_b2_v));
  sg13g2_or2_1 cd1_b3 (.A(b3_d0_r1), .B(b3_d1_r1), .X(cd1_b3_v));
  zith_th22_1 cd1_c00 (.A(cd1_s0_v), .B(cd1_s1_v), .Y(cd1_t00));
  zith_th22_1 cd1_c01 (.A(cd1_c2_v), .B(cd1_a2_v), .Y(cd1_t01));
  zith_th22_1 cd1_c02 (.A(cd1_a3_v), .B(cd1_b2_v), .Y(cd1_t02));
  zith_th22_1 cd1_c10 (.A(cd1_t00), .B(cd1_t01), .Y(cd1_t10));
  zith_th22_1 cd1_c11 (.A(cd1_t02), .B(cd1_b3_v), .Y(cd1_t11));
  zith_th22_1 cd1_c20 (.A(cd1_t10), .B(cd1_t11), .Y(cd1_t20));
  sg13g2_inv_2 cd1_ack (.A(cd1_t20), .Y(ko1));
  // ---- stage 2: bits 2 and 3
  zith_th23_1 fa2_co0 (.A(a2_d0_r1), .B(b2_d0_r1), .C(c2_d0_r1), .Y(c3_d0));
  zith_th23_1 fa2_co1 (.A(a2_d1_r1), .B(b2_d1_r1), .C(c2_d1_r1), .Y(c3_d1));
  sg13g2_or3_1 fa2_s0_or (.A(a2_d0_r1), .B(b2_d0_r1), .C(c2_d0_r1), .X(fa2_s0_any));
  zith_a32oi_1 fa2_s0_set (.A1(a2_d0_r1), .A2(b2_d0_r1), .A3(c2_d0_r1), .B1(c3_d1), .B2(fa2_s0_any), .Y(fa2_s0_set_n));
  sg13g2_o21ai_1 fa2_s0_hold (.A1(c3_d1), .A2(fa2_s0_any), .B1(s2_d0_f2), .Y(fa2_s0_hold_n));
  sg13g2_nand2_1 fa2_s0 (.A(fa2_s0_set_n), .B(fa2_s0_hold_n), .Y(s2_d0_f2));
  sg13g2_or3_1 fa2_s1_or (.A(a2_d1_r1), .B(b2_d1_r1), .C(c2_d1_r1), .X(fa2_s1_any));
  zith_a32oi_1 fa2_s1_set (.A1(a2_d1_r1), .A2(b2_d1_r1), .A3(c2_d1_r1), .B1(c3_d0), .B2(fa2_s1_any), .Y(fa2_s1_set_n));
  sg13g2_o21ai_1 fa2_s1_hold (.A1(c3_d0), .A2(fa2_s1_any), .B1(s2_d1_f2), .Y(fa2_s1_hold_n));
  sg13g2_nand2_1 fa2_s1 (.A(fa2_s1_set_n), .B(fa2_s1_hold_n), .Y(s2_d1_f2));
  zith_th23_1 fa3_co0 (.A(a3_d0_r1), .B(b3_d0_r1), .C(c3_d0), .Y(co_d0_f2));
  zith_th23_1 fa3_co1 (.A(a3_d1_r1), .B(b3_d1_r1), .C(c3_d1), .Y(co_d1_f2));
  sg13g2_or3_1 fa3_s0_or (.A(a3_d0_r1), .B(b3_d0_r1), .C(c3_d0), .X(fa3_s0_any));
  zith_a32oi_1 fa3_s0_set (.A1(a3_d0_r1), .A2(b3_d0_r1), .A3(c3_d0), .B1(co_d1_f2), .B2(fa3_s0_any), .Y(fa3_s0_set_n));
  sg13g2_o21ai_1 fa3_s0_hold (.A1(co_d1_f2), .A2(fa3_s0_any), .B1(s3_d0_f2), .Y(fa3_s0_hold_n));
  sg13g2_nand2_1 fa3_s0 (.A(fa3_s0_set_n), .B(fa3_s0_hold_n), .Y(s3_d0_f2));
  sg13g2_or3_1 fa3_s1_or (.A(a3_d1_r1), .B(b3_d1_r1), .C(c3_d1), .X(fa3_s1_any));
  zith_a32oi_1 fa3_s1_set (.A1(a3_d1_r1), .A2(b3_d1_r1), .A3(c3_d1), .B1(co_d0_f2), .B2(fa3_s1_any), .Y(fa3_s1_set_n));
  sg13g2_o21ai_1 fa3_s1_hold (.A1(co_d0_f2), .A2(fa3_s1_any), .B1(s3_d1_f2), .Y(fa3_s1_hold_n));
  sg13g2_nand2_1 fa3_s1 (.A(fa3_s1_set_n), .B(fa3_s1_hold_n), .Y(s3_d1_f2));
  // ---- register 2: the sum and the carry out; acknowledged by the consumer (ki)
  zith_th22n_1 r2_s0_d0 (.A(s0_d0_r1), .B(ki), .RST(rst), .Y(s0_d0));
  zith_th22n_1 r2_s0_d1 (.A(s0_d1_r1), .B(ki), .RST(rst), .Y(s0_d1));
  zith_th22n_1 r2_s1_d0 (.A(s1_d0_r1), .B(ki), .RST(rst), .Y(s1_d0));
  zith_th22n_1 r2_s1_d1 (.A(s1_d1_r1), .B(ki), .RST(rst), .Y(s1_d1));
  zith_th22n_1 r2_s2_d0 (.A(s2_d0_f2), .B(ki), .RST(rst), .Y(s2_d0));
  zith_th22n_1 r2_s2_d1 (.A(s2_d1_f2), .B(ki), .RST(rst), .Y(s2_d1));
  zith_th22n_1 r2_s3_d0 (.A(s3_d0_f2), .B(ki), .RST(rst), .Y(s3_d0));
  zith_th22n_1 r2_s3_d1 (.A(s3_d1_f2), .B(ki), .RST(rst), .Y(s3_d1));
  zith_th22n_1 r2_co_d0 (.A(co_d0_f2), .B(ki), .RST(rst), .Y(co_d0));
  zith_th22n_1 r2_co_d1 (.A(co_d1_f2), .B(ki), .RST(rst), .Y(co_d1));
  sg13g2_or2_1 cd2_s0 (.A(s0_d0), .B(s0_d1), .X(cd2_s0_v));
  sg13g2_or2_1 cd2_s1 (.A(s1_d0), .B(s1_d1), .X(cd2_s1_v));
  sg13g2_or2_1 cd2_s2 (.A(s2_d0), .B(s2_d1), .X(cd2_s2_v));
  sg13g2_or2_1 cd2_s3 (.A(s3_d0), .B(s3_d1), .X(cd2_s3_v));
  sg13g2_or2_1 cd2_co (.A(co_d0), .B(co_d1), .X(cd2_co_v));
  zith_th22_1 cd2_c00 (.A(cd2_s0_v), .B(cd2_s1_v), .Y(cd2_t00));
  zith_th22_1 cd2_c01 (.A(cd2_s2_v), .B(cd2_s3_v), .Y(cd2_t01));
  zith_th22_1 cd2_c10 (.A(cd2_t00), .B(cd2_t01), .Y(cd2_t10));
  zith_th22_1 cd2_c20 (.A(cd2_t10), .B(cd2_co_v), .Y(cd2_t20));
  sg13g2_inv_2 cd2_ack (.A(cd2_t20), .Y(ko2));
endmodule
