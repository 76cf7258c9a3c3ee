`timescale 1ns / 1ps
`celldefine
`default_nettype none
`resetall
`unconnected_drive pull1
`nounconnected_drive
`ifdef NEVER_DEFINED
`timescale 1ps / 1fs
`celldefine
`endif
module pre_passthrough;
endmodule
`endcelldefine
