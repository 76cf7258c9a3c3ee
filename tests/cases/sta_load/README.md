# Captured OpenSTA output

dcalc_5pf.txt is the whole output of one OpenSTA 3.1.0 run of sta/total_load.tcl on the committed written library
lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib with sta/pad_ring.v, `set_load 5` on the PAD net and 0.01 ns
on OUT, as tests/sta_load_test.cpp starts it. The folder names in it were made relative to the repository. The
StaLoadParse and StaLoadCheck tests read it and change single lines of it.
