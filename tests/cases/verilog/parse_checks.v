// Timing checks with limits, notifier and conditions
module parse_checks (input clk, input d, input en, input rst, input clr, output q);
  reg notifier;
  wire dclk, dd;
  specify
    specparam tSU = 2;
    $setup(d, posedge clk, tSU);
    $hold(posedge clk, d, 1);
    $setuphold(posedge clk, d &&& en, 3, 4, notifier, rst, !clr, dclk, dd);
    $width(negedge clk, 5, 1);
    $period(posedge clk, 9:10:11);
    $recovery(posedge rst, posedge clk, 6);
  endspecify
endmodule
