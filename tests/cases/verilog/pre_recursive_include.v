// A file that includes itself
`include "pre_recursive_include.v"
