// DCVSL up-shifter, twice the output drive of iface_lsup_1
// Written by char/verilog.py from lib/iface_typ_1p20V_3p30V_25C.lib, typical corner, at a 50 ps input edge into 10 fF
`timescale 1ns/1ps
`celldefine
module iface_lsup_2 (X, A);

	output X;
	input A;

	// Function

	buf (X, A);

	// Timing

	specify
		(A => X) = (0.272, 0.397);
	endspecify

endmodule
`endcelldefine
