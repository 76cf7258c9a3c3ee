// Test case: point_075_10.sdf describing another pad of the kit
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "pad_ring")
  (VOLTAGE 1.8:1.8:1.8)
  (PROCESS "tt")
  (TEMPERATURE 25:25:25)
  // reference point: input transition 0.75 ns, PAD load 10 pF external, 10.634681 pF total
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sky130_fd_io__top_gpio_ovtv2")
    (INSTANCE gpiov2)
    (DELAY
      (ABSOLUTE
        (COND OE_N==1'b0 & DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OUT PAD (2.817) (2.872)))
        (COND DM[2]==1'b1 & DM[1]==1'b1 & DM[0]==1'b0 & SLOW==1'b0 (IOPATH OE_N PAD () () (1.486) (2.827) (1.251) (3.124)))
      )
    )
  )
)
