// `define FROM_LINE_COMMENT
/* `define FROM_BLOCK_COMMENT
   `undefined_in_comment */
initial $display("`define FROM_STRING `endif \" `ifdef");
`ifdef FROM_LINE_COMMENT
from_line_comment
`endif
`ifdef FROM_BLOCK_COMMENT
from_block_comment
`endif
`ifdef FROM_STRING
from_string
`endif
`ifdef NEVER_DEFINED
initial $display("`endif");
`endif
wire a; /* note */ wire b;
