// Fill slice
`timescale 1ns/10ps
`celldefine
module iface_fill_4 ();
endmodule
`endcelldefine
