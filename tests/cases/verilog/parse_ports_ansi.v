// ANSI port list
module parse_ports_ansi (input [2:0] DM, input wire OE_N, input [1:0] SLOW, HLD, output [0:3] y, inout PAD);
endmodule
