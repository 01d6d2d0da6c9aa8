// Fill slice
`timescale 1ns/10ps
`celldefine
module iface_fill_2 ();
endmodule
`endcelldefine
