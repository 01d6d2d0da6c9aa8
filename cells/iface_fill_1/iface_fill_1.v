// Fill slice
`timescale 1ns/10ps
`celldefine
module iface_fill_1 ();
endmodule
`endcelldefine
