// Row end slice
`timescale 1ns/10ps
`celldefine
module iface_end ();
endmodule
`endcelldefine
