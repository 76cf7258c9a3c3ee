`ifndef PRE_IFNDEF_V
`define PRE_IFNDEF_V
wire guarded;
`endif
`ifndef PRE_IFNDEF_V
wire second_copy;
`endif
