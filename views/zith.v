// Zith cells: Verilog models. Written by zith.views.verilog from zith_tt_1p20V_27C.lib; do not edit.

`timescale 1ns/1ps
`celldefine
// zith_a32oi_1: A32OI: 3-input AND and 2-input AND into a 2-input NOR, Y = !((A1&A2&A3)|(B1&B2)); pin names as the kit's a21oi and a221oi
module zith_a32oi_1 (Y, A1, A2, A3, B1, B2);

	output Y;
	input A1, A2, A3, B1, B2;

	// Function
	assign Y = ~((A1&A2&A3)|(B1&B2));  // !((A1&A2&A3)|(B1&B2))

	// Timing: cell_rise/cell_fall of zith_tt_1p20V_27C.lib at index point (1, 1) (input slew 0.0966 ns, load 0.0234 pF)
	specify
		(A1 -=> Y) = (0.233, 0.244);
		(A2 -=> Y) = (0.242, 0.250);
		(A3 -=> Y) = (0.248, 0.254);
		(B1 -=> Y) = (0.225, 0.163);
		(B2 -=> Y) = (0.233, 0.166);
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
	specify
		(A +=> Y) = (0.314, 0.232);
		(B +=> Y) = (0.308, 0.229);
		(RST -=> Y) = (0.220, 0.117);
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
	specify
		(A +=> Y) = (0.227, 0.286);
		(B +=> Y) = (0.247, 0.300);
		(C +=> Y) = (0.236, 0.296);
	endspecify

endmodule
`endcelldefine
