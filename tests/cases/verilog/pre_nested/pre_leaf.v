  wire from_leaf;
