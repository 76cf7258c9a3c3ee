// String specparams beside a numeric one
module front_string_specparam (input a, output y);
  buf (y, a);
  specify
    specparam CELL_NAME = "front_cell";
    specparam t_rise = 0.25;
    (a => y) = t_rise;
  endspecify
endmodule
