// One to twelve delay values, triples and specparam names
module parse_delay_counts (input a, output y1, output y2, output y3, output y6, output y12, output t1, output t2,
                           output n2);
  specify
    specparam tRise = 21;
    specparam tFall = 22;
    (a => y1) = 1;
    (a => y2) = (2, 3);
    (a => y3) = (4, 5, 6);
    (a => y6) = (11, 12, 13, 14, 15, 16);
    (a => y12) = (31, 32, 33, 34, 35, 36, 37, 38, 39, 40, 41, 42);
    (a => t1) = 7:8:9;
    (a => t2) = (1:2:3, 4:5:6);
    (a => n2) = (tRise, tFall);
  endspecify
endmodule
