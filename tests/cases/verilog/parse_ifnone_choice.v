// Ifnone below the conditional delays
module parse_ifnone_choice (input a, input s, input t, output y);
  specify
    if (s) (a => y) = 2;
    if (t) (a => y) = 3;
    ifnone (a => y) = 1;
  endspecify
endmodule
