// Test case for the SDF reader: the first delay is written with an exponent.
(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "pad_ring")
  (VOLTAGE 1.8:1.8:1.8)
  (PROCESS "tt")
  (TEMPERATURE 25:25:25)
  // reference point: input transition 0.01 ns, PAD load 5 pF external, 6 pF total
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "sdf_pad")
    (INSTANCE pad)
    (DELAY
      (ABSOLUTE
        (COND OE_N==1'b0 & MODE==1'b1 (IOPATH OUT PAD (1e999) (2.222)))
        (COND MODE==1'b1 (IOPATH OE_N PAD () () (3.333) (4.444) (5.555) (6.666)))
      )
    )
  )
)
