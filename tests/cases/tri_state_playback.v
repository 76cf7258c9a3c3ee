// Tri-state playback of the gpiov2 functional model
`timescale 1ns/1ps
module tri_state_playback;
  reg OUT, OE_N, SLOW;
  reg [2:0] DM;
  wire PAD;
  reg previous;
  reg armed;
  realtime edge_time;

  sky130_fd_io__top_gpiov2 pad_cell (.OUT(OUT), .OE_N(OE_N), .DM(DM), .SLOW(SLOW), .PAD(PAD));

  // Print each PAD change as its transition and delay
  always @(PAD) begin
    if (armed) $display("playback %b%b %.3f", previous, PAD, $realtime - edge_time);
    previous = PAD;
  end

  // Move OUT or OE_N, one at a time, 10 ns apart
  task step(input out_value, input oe_n_value);
    begin
      #10;
      edge_time = $realtime;
      OUT = out_value;
      OE_N = oe_n_value;
    end
  endtask

  initial begin
    armed = 1'b0;
    DM = 3'b110;
    SLOW = 1'b0;
    OUT = 1'b1;
    OE_N = 1'b1;
    #5 armed = 1'b1;

    // Walk z1, 1z, z0, 0z through OE_N, then 01 and 10 through OUT
    step(1'b1, 1'b0);
    step(1'b1, 1'b1);
    step(1'b0, 1'b1);
    step(1'b0, 1'b0);
    step(1'b0, 1'b1);
    step(1'b0, 1'b0);
    step(1'b1, 1'b0);
    step(1'b0, 1'b0);
    #10 $finish;
  end
endmodule
