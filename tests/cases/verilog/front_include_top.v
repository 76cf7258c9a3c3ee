// Module whose body comes from an included file with a syntax error
`timescale 1ns/1ps
module include_top (a, y);
`include "front_include_body.vh"
endmodule
