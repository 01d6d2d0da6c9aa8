// clamp-low isolation slice
// Written by char/verilog.py from lib/iface_typ_1p20V_3p30V_25C.lib, typical corner, at a 50 ps input edge into 10 fF
`timescale 1ns/1ps
`celldefine
module iface_isolo_1 (X, A, ISO);

	output X;
	input A;
	input ISO;

	// Function

	assign X = A&~ISO;

	// Timing

	specify
		(A => X) = (0.146, 0.146);
		(ISO => X) = (0.222, 0.199);
	endspecify

endmodule
`endcelldefine
