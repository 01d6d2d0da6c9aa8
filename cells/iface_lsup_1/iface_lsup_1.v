// DCVSL up-shifter
`timescale 1ns/10ps
`celldefine
module iface_lsup_1 (X, A);

	output X;
	input A;

	// Function

	buf (X, A);

endmodule
`endcelldefine
