// Edge-sensitive paths with data sources
module parse_edge_paths (input clk, input d, input rst, output q, output qn);
  specify
    (posedge clk => (q : d)) = 5;
    (posedge clk => (q +: d)) = 6;
    (negedge clk => (qn -: d)) = 7;
    (negedge rst *> q) = 8;
  endspecify
endmodule
