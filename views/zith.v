// Zith cells: Verilog models. Written by zith.views.verilog from zith_tt_1p20V_27C.lib; do not edit.

`timescale 1ns/1ps
`celldefine
// zith_a31oi_1: A31OI: 3-input AND into a 2-input NOR with B1, Y = !((A1&A2&A3)|B1); pin names as the kit's a21oi
module zith_a31oi_1 (Y, A1, A2, A3, B1);

	output Y;
	input A1, A2, A3, B1;

	// Function
	assign Y = ~((A1&A2&A3)|B1);  // !((A1&A2&A3)|B1)

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		(A1 -=> Y) = (0.212, 0.226);
		(A2 -=> Y) = (0.222, 0.233);
		(A3 -=> Y) = (0.228, 0.236);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0) (B1 -=> Y) = (0.216, 0.109);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1) (B1 -=> Y) = (0.208, 0.109);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0) (B1 -=> Y) = (0.166, 0.108);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1) (B1 -=> Y) = (0.198, 0.108);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0) (B1 -=> Y) = (0.158, 0.108);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1) (B1 -=> Y) = (0.159, 0.108);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b0) (B1 -=> Y) = (0.146, 0.108);
		ifnone (B1 -=> Y) = (0.216, 0.109);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
// zith_a32oi_1: A32OI: 3-input AND and 2-input AND into a 2-input NOR, Y = !((A1&A2&A3)|(B1&B2)); pin names as the kit's a21oi and a221oi
module zith_a32oi_1 (Y, A1, A2, A3, B1, B2);

	output Y;
	input A1, A2, A3, B1, B2;

	// Function
	assign Y = ~((A1&A2&A3)|(B1&B2));  // !((A1&A2&A3)|(B1&B2))

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b0) (A1 -=> Y) = (0.233, 0.238);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b1) (A1 -=> Y) = (0.222, 0.237);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b0) (A1 -=> Y) = (0.186, 0.244);
		ifnone (A1 -=> Y) = (0.233, 0.244);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b0) (A2 -=> Y) = (0.242, 0.245);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b1) (A2 -=> Y) = (0.230, 0.244);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b0) (A2 -=> Y) = (0.192, 0.250);
		ifnone (A2 -=> Y) = (0.242, 0.250);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0) (A3 -=> Y) = (0.248, 0.247);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1) (A3 -=> Y) = (0.238, 0.246);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0) (A3 -=> Y) = (0.197, 0.254);
		ifnone (A3 -=> Y) = (0.248, 0.254);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B2 == 1'b1) (B1 -=> Y) = (0.224, 0.163);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B2 == 1'b1) (B1 -=> Y) = (0.216, 0.163);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B2 == 1'b1) (B1 -=> Y) = (0.172, 0.162);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B2 == 1'b1) (B1 -=> Y) = (0.206, 0.162);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B2 == 1'b1) (B1 -=> Y) = (0.165, 0.162);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B2 == 1'b1) (B1 -=> Y) = (0.165, 0.162);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b0 && B2 == 1'b1) (B1 -=> Y) = (0.151, 0.161);
		ifnone (B1 -=> Y) = (0.224, 0.163);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1) (B2 -=> Y) = (0.233, 0.166);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1) (B2 -=> Y) = (0.225, 0.166);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1) (B2 -=> Y) = (0.178, 0.166);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1) (B2 -=> Y) = (0.215, 0.165);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1) (B2 -=> Y) = (0.171, 0.165);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1) (B2 -=> Y) = (0.172, 0.165);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1) (B2 -=> Y) = (0.157, 0.165);
		ifnone (B2 -=> Y) = (0.233, 0.166);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
// zith_a33oi_1: A33OI: two 3-input ANDs into a 2-input NOR, Y = !((A1&A2&A3)|(B1&B2&B3)); pin names as the kit's a22oi
module zith_a33oi_1 (Y, A1, A2, A3, B1, B2, B3);

	output Y;
	input A1, A2, A3, B1, B2, B3;

	// Function
	assign Y = ~((A1&A2&A3)|(B1&B2&B3));  // !((A1&A2&A3)|(B1&B2&B3))

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b1 && B3 == 1'b0) (A1 -=> Y) = (0.249, 0.245);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && B3 == 1'b1) (A1 -=> Y) = (0.239, 0.245);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && B3 == 1'b0) (A1 -=> Y) = (0.198, 0.252);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (A1 -=> Y) = (0.229, 0.244);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && B3 == 1'b0) (A1 -=> Y) = (0.191, 0.251);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && B3 == 1'b1) (A1 -=> Y) = (0.191, 0.251);
		if (A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && B3 == 1'b0) (A1 -=> Y) = (0.179, 0.257);
		ifnone (A1 -=> Y) = (0.249, 0.257);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b1 && B3 == 1'b0) (A2 -=> Y) = (0.257, 0.252);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && B3 == 1'b1) (A2 -=> Y) = (0.247, 0.252);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && B3 == 1'b0) (A2 -=> Y) = (0.205, 0.259);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (A2 -=> Y) = (0.237, 0.251);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && B3 == 1'b0) (A2 -=> Y) = (0.197, 0.258);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && B3 == 1'b1) (A2 -=> Y) = (0.197, 0.258);
		if (A1 == 1'b1 && A3 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && B3 == 1'b0) (A2 -=> Y) = (0.184, 0.264);
		ifnone (A2 -=> Y) = (0.257, 0.264);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b1 && B3 == 1'b0) (A3 -=> Y) = (0.264, 0.259);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && B3 == 1'b1) (A3 -=> Y) = (0.254, 0.254);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0 && B3 == 1'b0) (A3 -=> Y) = (0.210, 0.261);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (A3 -=> Y) = (0.245, 0.258);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1 && B3 == 1'b0) (A3 -=> Y) = (0.202, 0.260);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && B3 == 1'b1) (A3 -=> Y) = (0.203, 0.260);
		if (A1 == 1'b1 && A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && B3 == 1'b0) (A3 -=> Y) = (0.189, 0.267);
		ifnone (A3 -=> Y) = (0.264, 0.267);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.232, 0.223);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.223, 0.223);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.178, 0.222);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.213, 0.222);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.170, 0.221);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.171, 0.221);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b0 && B2 == 1'b1 && B3 == 1'b1) (B1 -=> Y) = (0.157, 0.221);
		ifnone (B1 -=> Y) = (0.232, 0.223);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.240, 0.229);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.231, 0.229);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.183, 0.228);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.221, 0.228);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.176, 0.228);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.176, 0.228);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B3 == 1'b1) (B2 -=> Y) = (0.161, 0.227);
		ifnone (B2 -=> Y) = (0.240, 0.229);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.247, 0.233);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.240, 0.232);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.189, 0.232);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.230, 0.232);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.181, 0.231);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.182, 0.231);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (B3 -=> Y) = (0.166, 0.230);
		ifnone (B3 -=> Y) = (0.247, 0.233);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
// zith_nand5_1: NAND5: 5-input NAND, Y = !(A&B&C&D&E); pin names as the kit's nand4
module zith_nand5_1 (Y, A, B, C, D, E);

	output Y;
	input A, B, C, D, E;

	// Function
	assign Y = ~(A&B&C&D&E);  // !(A&B&C&D&E)

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	specify
		(A -=> Y) = (0.128, 0.324);
		(B -=> Y) = (0.131, 0.339);
		(C -=> Y) = (0.135, 0.357);
		(D -=> Y) = (0.137, 0.354);
		(E -=> Y) = (0.138, 0.368);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
// zith_nor5_1: NOR5: 5-input NOR, Y = !(A|B|C|D|E); pin names as the kit's nor4
module zith_nor5_1 (Y, A, B, C, D, E);

	output Y;
	input A, B, C, D, E;

	// Function
	assign Y = ~(A|B|C|D|E);  // !(A|B|C|D|E)

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	specify
		(A -=> Y) = (0.517, 0.121);
		(B -=> Y) = (0.518, 0.121);
		(C -=> Y) = (0.507, 0.119);
		(D -=> Y) = (0.488, 0.116);
		(E -=> Y) = (0.455, 0.113);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
// zith_o31ai_1: O31AI: 3-input OR into a 2-input NAND with B1, Y = !((A1|A2|A3)&B1); pin names as the kit's o21ai
module zith_o31ai_1 (Y, A1, A2, A3, B1);

	output Y;
	input A1, A2, A3, B1;

	// Function
	assign Y = ~((A1|A2|A3)&B1);  // !((A1|A2|A3)&B1)

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		(A1 -=> Y) = (0.322, 0.178);
		(A2 -=> Y) = (0.319, 0.174);
		(A3 -=> Y) = (0.306, 0.167);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b1) (B1 -=> Y) = (0.121, 0.123);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0) (B1 -=> Y) = (0.122, 0.137);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1) (B1 -=> Y) = (0.122, 0.130);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0) (B1 -=> Y) = (0.122, 0.171);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1) (B1 -=> Y) = (0.122, 0.131);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0) (B1 -=> Y) = (0.122, 0.165);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1) (B1 -=> Y) = (0.122, 0.157);
		ifnone (B1 -=> Y) = (0.122, 0.171);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
`celldefine
// zith_o32ai_1: O32AI: 3-input OR and 2-input OR into a 2-input NAND, Y = !((A1|A2|A3)&(B1|B2)); pin names as the kit's o21ai
module zith_o32ai_1 (Y, A1, A2, A3, B1, B2);

	output Y;
	input A1, A2, A3, B1, B2;

	// Function
	assign Y = ~((A1|A2|A3)&(B1|B2));  // !((A1|A2|A3)&(B1|B2))

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		if (A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (A1 -=> Y) = (0.342, 0.159);
		if (A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b0) (A1 -=> Y) = (0.339, 0.194);
		if (A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b0 && B2 == 1'b1) (A1 -=> Y) = (0.336, 0.186);
		ifnone (A1 -=> Y) = (0.342, 0.194);
		if (A1 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (A2 -=> Y) = (0.339, 0.155);
		if (A1 == 1'b0 && A3 == 1'b0 && B1 == 1'b1 && B2 == 1'b0) (A2 -=> Y) = (0.335, 0.189);
		if (A1 == 1'b0 && A3 == 1'b0 && B1 == 1'b0 && B2 == 1'b1) (A2 -=> Y) = (0.332, 0.180);
		ifnone (A2 -=> Y) = (0.339, 0.189);
		if (A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1 && B2 == 1'b1) (A3 -=> Y) = (0.324, 0.149);
		if (A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1 && B2 == 1'b0) (A3 -=> Y) = (0.321, 0.181);
		if (A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b1) (A3 -=> Y) = (0.318, 0.172);
		ifnone (A3 -=> Y) = (0.324, 0.181);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b1 && B2 == 1'b0) (B1 -=> Y) = (0.211, 0.131);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B2 == 1'b0) (B1 -=> Y) = (0.212, 0.147);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B2 == 1'b0) (B1 -=> Y) = (0.211, 0.139);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B2 == 1'b0) (B1 -=> Y) = (0.213, 0.184);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B2 == 1'b0) (B1 -=> Y) = (0.211, 0.140);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B2 == 1'b0) (B1 -=> Y) = (0.213, 0.178);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B2 == 1'b0) (B1 -=> Y) = (0.211, 0.168);
		ifnone (B1 -=> Y) = (0.213, 0.184);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0) (B2 -=> Y) = (0.206, 0.127);
		if (A1 == 1'b1 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b0) (B2 -=> Y) = (0.208, 0.142);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b0) (B2 -=> Y) = (0.206, 0.135);
		if (A1 == 1'b1 && A2 == 1'b0 && A3 == 1'b0 && B1 == 1'b0) (B2 -=> Y) = (0.208, 0.179);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b1 && B1 == 1'b0) (B2 -=> Y) = (0.206, 0.135);
		if (A1 == 1'b0 && A2 == 1'b1 && A3 == 1'b0 && B1 == 1'b0) (B2 -=> Y) = (0.208, 0.171);
		if (A1 == 1'b0 && A2 == 1'b0 && A3 == 1'b1 && B1 == 1'b0) (B2 -=> Y) = (0.207, 0.161);
		ifnone (B2 -=> Y) = (0.208, 0.179);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
primitive zith_th22_1_udp (q, a, b);
	output q;
	reg q;
	input a, b;

	table
	//  a b : q : q+
		0 0 : ? : 0;
		0 1 : ? : -;
		0 x : 0 : -;
		1 0 : ? : -;
		1 1 : ? : 1;
		1 x : 1 : -;
		x 0 : 0 : -;
		x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
// zith_th22_1: TH22: 2-input NCL threshold gate with hysteresis (Muller C-element), static form
module zith_th22_1 (Y, A, B);

	output Y;
	input A, B;

	// Function
	wire int_fwire_IQ;

	zith_th22_1_udp (int_fwire_IQ, A, B);
	buf (Y, int_fwire_IQ);

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	specify
		(A +=> Y) = (0.216, 0.228);
		(B +=> Y) = (0.209, 0.223);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
primitive zith_th22d_1_udp (q, a, b, rst);
	output q;
	reg q;
	input a, b, rst;

	table
	//  a b rst : q : q+
		0 0 0 : ? : 0;
		0 0 1 : ? : 1;
		0 1 0 : ? : -;
		0 1 1 : ? : 1;
		0 1 x : 1 : -;
		0 x 0 : 0 : -;
		0 x 1 : ? : 1;
		1 0 0 : ? : -;
		1 0 1 : ? : 1;
		1 0 x : 1 : -;
		1 1 0 : ? : 1;
		1 1 1 : ? : 1;
		1 1 x : ? : 1;
		1 x 0 : 1 : -;
		1 x 1 : ? : 1;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : ? : 1;
		x 1 0 : 1 : -;
		x 1 1 : ? : 1;
		x 1 x : 1 : -;
		x x 1 : ? : 1;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
// zith_th22d_1: TH22d: TH22 with a reset input that forces Y to 1 (DATA), static form
module zith_th22d_1 (Y, A, B, RST);

	output Y;
	input A, B, RST;

	// Function
	wire int_fwire_IQ;

	zith_th22d_1_udp (int_fwire_IQ, A, B, RST);
	buf (Y, int_fwire_IQ);

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		(A +=> Y) = (0.224, 0.302);
		(B +=> Y) = (0.219, 0.293);
		if (A == 1'b1 && B == 1'b0) (RST +=> Y) = (0.169, 0.266);  // fall: the default group's, the case's group has no fall table
		if (A == 1'b0 && B == 1'b1) (RST +=> Y) = (0.165, 0.266);  // fall: the default group's, the case's group has no fall table
		if (A == 1'b0 && B == 1'b0) (RST +=> Y) = (0.165, 0.266);
		ifnone (RST +=> Y) = (0.169, 0.266);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
primitive zith_th22n_1_udp (q, a, b, rst);
	output q;
	reg q;
	input a, b, rst;

	table
	//  a b rst : q : q+
		0 0 0 : ? : 0;
		0 0 1 : ? : 0;
		0 0 x : ? : 0;
		0 1 0 : ? : -;
		0 1 1 : ? : 0;
		0 1 x : 0 : -;
		0 x 0 : 0 : -;
		0 x 1 : ? : 0;
		0 x x : 0 : -;
		1 0 0 : ? : -;
		1 0 1 : ? : 0;
		1 0 x : 0 : -;
		1 1 0 : ? : 1;
		1 1 1 : ? : 0;
		1 x 0 : 1 : -;
		1 x 1 : ? : 0;
		x 0 0 : 0 : -;
		x 0 1 : ? : 0;
		x 0 x : 0 : -;
		x 1 0 : 1 : -;
		x 1 1 : ? : 0;
		x x 1 : ? : 0;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
// zith_th22n_1: TH22n: TH22 with a reset input that forces Y to 0 (NULL), static form
module zith_th22n_1 (Y, A, B, RST);

	output Y;
	input A, B, RST;

	// Function
	wire int_fwire_IQ;

	zith_th22n_1_udp (int_fwire_IQ, A, B, RST);
	buf (Y, int_fwire_IQ);

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		(A +=> Y) = (0.314, 0.232);
		(B +=> Y) = (0.308, 0.229);
		if (A == 1'b1 && B == 1'b1) (RST -=> Y) = (0.220, 0.117);
		if (A == 1'b1 && B == 1'b0) (RST -=> Y) = (0.220, 0.117);  // rise: the default group's, the case's group has no rise table
		if (A == 1'b0 && B == 1'b1) (RST -=> Y) = (0.220, 0.117);  // rise: the default group's, the case's group has no rise table
		ifnone (RST -=> Y) = (0.220, 0.117);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
primitive zith_th23_1_udp (q, a, b, c);
	output q;
	reg q;
	input a, b, c;

	table
	//  a b c : q : q+
		0 0 0 : ? : 0;
		0 0 1 : ? : -;
		0 0 x : 0 : -;
		0 1 0 : ? : -;
		0 1 1 : ? : 1;
		0 1 x : 1 : -;
		0 x 0 : 0 : -;
		0 x 1 : 1 : -;
		1 0 0 : ? : -;
		1 0 1 : ? : 1;
		1 0 x : 1 : -;
		1 1 0 : ? : 1;
		1 1 1 : ? : 1;
		1 1 x : ? : 1;
		1 x 0 : 1 : -;
		1 x 1 : ? : 1;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : 1 : -;
		x 1 0 : 1 : -;
		x 1 1 : ? : 1;
		x 1 x : 1 : -;
		x x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
// zith_th23_1: TH23: 3-input NCL threshold gate with hysteresis (2 of 3), static form
module zith_th23_1 (Y, A, B, C);

	output Y;
	input A, B, C;

	// Function
	wire int_fwire_IQ;

	zith_th23_1_udp (int_fwire_IQ, A, B, C);
	buf (Y, int_fwire_IQ);

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	// An input with side-input cases: one `if (<sdf_cond>)` path per case timing group, `ifnone` from the default group (the slowest case at every point).
	specify
		if (B == 1'b1 && C == 1'b0) (A +=> Y) = (0.228, 0.286);  // fall: the default group's, the case's group has no fall table
		if (B == 1'b0 && C == 1'b1) (A +=> Y) = (0.227, 0.286);  // fall: the default group's, the case's group has no fall table
		ifnone (A +=> Y) = (0.228, 0.286);
		if (A == 1'b1 && C == 1'b0) (B +=> Y) = (0.228, 0.300);  // fall: the default group's, the case's group has no fall table
		if (A == 1'b0 && C == 1'b1) (B +=> Y) = (0.247, 0.300);  // fall: the default group's, the case's group has no fall table
		ifnone (B +=> Y) = (0.247, 0.300);
		if (A == 1'b1 && B == 1'b0) (C +=> Y) = (0.228, 0.296);  // fall: the default group's, the case's group has no fall table
		if (A == 1'b0 && B == 1'b1) (C +=> Y) = (0.236, 0.296);  // fall: the default group's, the case's group has no fall table
		ifnone (C +=> Y) = (0.236, 0.296);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/1ps
primitive zith_th33_1_udp (q, a, b, c);
	output q;
	reg q;
	input a, b, c;

	table
	//  a b c : q : q+
		0 0 0 : ? : 0;
		0 0 1 : ? : -;
		0 0 x : 0 : -;
		0 1 0 : ? : -;
		0 1 1 : ? : -;
		0 1 x : ? : -;
		0 x 0 : 0 : -;
		0 x 1 : ? : -;
		0 x x : 0 : -;
		1 0 0 : ? : -;
		1 0 1 : ? : -;
		1 0 x : ? : -;
		1 1 0 : ? : -;
		1 1 1 : ? : 1;
		1 1 x : 1 : -;
		1 x 0 : ? : -;
		1 x 1 : 1 : -;
		1 x x : 1 : -;
		x 0 0 : 0 : -;
		x 0 1 : ? : -;
		x 0 x : 0 : -;
		x 1 0 : ? : -;
		x 1 1 : 1 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : -;
		x x 1 : 1 : -;
	endtable
endprimitive

`timescale 1ns/1ps
`celldefine
// zith_th33_1: TH33: 3-input NCL threshold gate with hysteresis (3 of 3), static form
module zith_th33_1 (Y, A, B, C);

	output Y;
	input A, B, C;

	// Function
	wire int_fwire_IQ;

	zith_th33_1_udp (int_fwire_IQ, A, B, C);
	buf (Y, int_fwire_IQ);

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	specify
		(A +=> Y) = (0.259, 0.292);
		(B +=> Y) = (0.262, 0.301);
		(C +=> Y) = (0.256, 0.295);
	endspecify

endmodule
`endcelldefine
