// Pulls in a file from the folder below
module pre_include;
`include "pre_nested/pre_included.v"
endmodule
