module pre_missing_name;
  `ifdef
  `endif
endmodule
