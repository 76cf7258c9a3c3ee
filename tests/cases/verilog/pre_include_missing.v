module pre_include_missing;
  wire before;
  `include "pre_absent.v"
endmodule
