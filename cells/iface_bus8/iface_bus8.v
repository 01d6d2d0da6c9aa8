// bus block of 8 bits
// Written by char/verilog.py from lib/iface_typ_1p20V_3p30V_25C.lib, typical corner, at a 50 ps input edge into 10 fF
`timescale 1ns/1ps
`celldefine
module iface_bus8 (X0, X1, X2, X3, X4, X5, X6, X7, A0, A1, A2, A3, A4, A5, A6, A7, ISO);

	output X0;
	output X1;
	output X2;
	output X3;
	output X4;
	output X5;
	output X6;
	output X7;
	input A0;
	input A1;
	input A2;
	input A3;
	input A4;
	input A5;
	input A6;
	input A7;
	input ISO;

	// Function

	assign X0 = (A0)&~ISO;
	assign X1 = (A1)&~ISO;
	assign X2 = (A2)&~ISO;
	assign X3 = (A3)&~ISO;
	assign X4 = (A4)&~ISO;
	assign X5 = (A5)&~ISO;
	buf (X6, A6);
	buf (X7, A7);

	// Timing

	specify
		(A0 => X0) = (0.413, 0.541);
		(ISO => X0) = (0.222, 0.197);
		(A1 => X1) = (0.410, 0.539);
		(ISO => X1) = (0.222, 0.197);
		(A2 => X2) = (0.410, 0.539);
		(ISO => X2) = (0.222, 0.197);
		(A3 => X3) = (0.402, 0.534);
		(ISO => X3) = (0.221, 0.196);
		(A4 => X4) = (0.402, 0.534);
		(ISO => X4) = (0.222, 0.197);
		(A5 => X5) = (0.402, 0.534);
		(ISO => X5) = (0.221, 0.196);
		(A6 => X6) = (0.087, 0.371);
		(A7 => X7) = (0.087, 0.371);
	endspecify

endmodule
`endcelldefine
