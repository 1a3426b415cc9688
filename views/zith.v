// Zith cells: Verilog models. Written by zith.views.verilog from zith_tt_1p20V_27C.lib; do not edit.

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
		(A => Y) = (0.216, 0.228);
		(B => Y) = (0.209, 0.224);
	endspecify

endmodule
`endcelldefine
