module pre_open_comment;
  wire a; /* this comment
  is never closed
endmodule
