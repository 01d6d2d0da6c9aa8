// Tap slice
`timescale 1ns/10ps
`celldefine
module iface_tap ();
endmodule
`endcelldefine
