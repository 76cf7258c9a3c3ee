// Least delay of the conditions that hold
module parse_least_s_first_s_small (input a, input s, input t, output y);
  specify
    if (s) (a => y) = 4;
    if (t) (a => y) = 7;
  endspecify
endmodule

module parse_least_s_first_s_large (input a, input s, input t, output y);
  specify
    if (s) (a => y) = 7;
    if (t) (a => y) = 4;
  endspecify
endmodule

module parse_least_t_first_s_small (input a, input s, input t, output y);
  specify
    if (t) (a => y) = 7;
    if (s) (a => y) = 4;
  endspecify
endmodule

module parse_least_t_first_s_large (input a, input s, input t, output y);
  specify
    if (t) (a => y) = 4;
    if (s) (a => y) = 7;
  endspecify
endmodule

module parse_least_crossed (input a, input s, input t, output y);
  specify
    if (s) (a => y) = (4, 9);
    if (t) (a => y) = (7, 3);
  endspecify
endmodule
