  wire from_included;
`include "pre_leaf.v" // found beside this file, not beside the top
