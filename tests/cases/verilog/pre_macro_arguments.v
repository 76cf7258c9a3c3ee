// Macros with arguments are refused
  `define LARGER(a, b) ((a) > (b) ? (a) : (b))
