// Module cut off inside its specify block
module parse_truncated (input a, output y);
  specify
    (a => y) = 5;
