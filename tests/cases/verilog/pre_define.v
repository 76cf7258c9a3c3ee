// Object macros, one of them continued over two lines
`define PAD_BITS 8
`define RESET_VALUE 8'h00 // this comment is not part of the body
`define PAD_SUM a + \
            b
module pre_define (input [`PAD_BITS-1:0] a, input [`PAD_BITS-1:0] b, output [`PAD_BITS-1:0] y);
  assign y = `PAD_SUM;
  initial y = `RESET_VALUE;
endmodule
