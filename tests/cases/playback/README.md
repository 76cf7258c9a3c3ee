# Captured iverilog output

Each file holds the whole output of one run of Icarus Verilog 13.0 as `vetrace playback` starts it for the mode
DM=110 SLOW=0, with the cut first:

    iverilog -gspecify -o build/playback/tt_tt_025C_1v80_3v30/DM110_SLOW0/tb.vvp \
        build/playback/sky130_fd_io__top_gpiov2.v build/playback/tt_tt_025C_1v80_3v30/DM110_SLOW0/tb.v

The cut is the output of `vetrace cut`, and tb.v is the committed template with its placeholders filled. The tests
in tests/playback_test.cpp sort these lines with `classify_iverilog`.

| file | changed before the run | iverilog exit |
| --- | --- | --- |
| cut_unbound.txt | `assign IN = NO_SUCH_INSTANCE.NET;` before the cut's endmodule | 2 |
| testbench_unbound.txt | `assign NO_SUCH = tb.NOPE.X;` at line 66 of tb.v | 2 |
| cut_and_testbench_unbound.txt | both of the above | 4 |
| testbench_unterminated.txt | tb.v of the one line `module tb; initial $display(1);`, with no endmodule | 2 |
| cut_missing.txt | no cut on disk | 1 |
