// Sample: copy of build/sdf/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.sdf of a development run of the tree of this commit on 6 workers, which the CI stage 'written files against the committed samples' holds equal to each clean-clone run
// SDF written by vetrace sdf from build/lib/tt_tt_025C_1v80_3v30/sky130_fd_io__top_gpiov2.lib
// Description: pads/sky130_fd_io__top_gpiov2.toml
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "pad_ring")
  (VOLTAGE 1.8:1.8:1.8)
  (PROCESS "tt")
  (TEMPERATURE 25:25:25)
  // reference point: input transition 0.01 ns, PAD load 5 pF external, 5.634681 pF total
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_io__top_gpiov2")
    (INSTANCE gpiov2)
    (DELAY
      (ABSOLUTE
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OUT PAD (2.817) (2.872)))
        (COND DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OE_N PAD () () () (2.827) () (3.124)))
      )
    )
  )
)
