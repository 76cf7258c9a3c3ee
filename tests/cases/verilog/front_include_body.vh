// Body with a misplaced token on its fourth line
input a;
output y;
specify (a => y) = = 2; endspecify
