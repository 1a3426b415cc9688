// spine: a three-stage Muller pipeline ring, the smallest block that exercises a C-element cell
// through the flow. Stage i holds s_i = C(s_{i-1}, not s_{i+1}); `go` gates the token into stage 0.

module spine (
    input  go,
    output s0,
    output s1,
    output s2
);
  wire a0, nb0, nb1, nb2;

  sg13g2_and2_1 gate0 (.A(go), .B(s2), .X(a0));
  sg13g2_inv_1  inv0  (.A(s1), .Y(nb0));
  sg13g2_inv_1  inv1  (.A(s2), .Y(nb1));
  sg13g2_inv_1  inv2  (.A(s0), .Y(nb2));

  zith_th22_1 c0 (.A(a0), .B(nb0), .Y(s0));
  zith_th22_1 c1 (.A(s0), .B(nb1), .Y(s1));
  zith_th22_1 c2 (.A(s1), .B(nb2), .Y(s2));
endmodule
