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
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OUT PAD (1.111) (2.222)))
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b1 (IOPATH OUT PAD (1.234) (2.345)))
        (COND DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b1 (IOPATH OE_N PAD () () (3.456) (4.567) (5.678) (6.789)))
        (COND DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OE_N PAD () () (3.333) (4.444) (5.555) (6.666)))
      )
    )
  )
)
