`include "pre_leaf.v"
