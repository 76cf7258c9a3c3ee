// Playback testbench of sky130_fd_io__top_gpiov2
//
// vetrace playback fills @DM@, @SLOW@, @MODE@ and @SLICE@ and compiles this file with the build's cut of the pad.
// The lines between "playback start" and "playback end" are read back, so print nothing else there.
`timescale 1ns / 1ps
module tb;
  reg OUT, OE_N, SLOW;
  reg [2:0] DM;
  wire PAD, IN, IN_H, TIE_HI_ESD, TIE_LO_ESD;
  wire PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H, AMUXBUS_A, AMUXBUS_B;

  // supplies and grounds
  supply1 VDDA, VSWITCH, VDDIO_Q, VCCHIB, VDDIO, VCCD;
  supply0 VSSA, VSSIO, VSSD, VSSIO_Q;

  sky130_fd_io__top_gpiov2 gpiov2 (
    .IN_H(IN_H), .PAD_A_NOESD_H(PAD_A_NOESD_H), .PAD_A_ESD_0_H(PAD_A_ESD_0_H), .PAD_A_ESD_1_H(PAD_A_ESD_1_H),
    .PAD(PAD), .DM(DM), .HLD_H_N(1'b1), .IN(IN), .INP_DIS(1'b0), .IB_MODE_SEL(1'b0), .ENABLE_H(1'b1),
    .ENABLE_VDDA_H(1'b1), .ENABLE_INP_H(1'b0), .OE_N(OE_N), .TIE_HI_ESD(TIE_HI_ESD), .TIE_LO_ESD(TIE_LO_ESD),
    .SLOW(SLOW), .VTRIP_SEL(1'b0), .HLD_OVR(1'b0), .ANALOG_EN(1'b0), .ANALOG_SEL(1'b0), .ENABLE_VDDIO(1'b1),
    .ENABLE_VSWITCH_H(1'b0), .ANALOG_POL(1'b0), .OUT(OUT), .AMUXBUS_A(AMUXBUS_A), .AMUXBUS_B(AMUXBUS_B),
    .VSSA(VSSA), .VDDA(VDDA), .VSWITCH(VSWITCH), .VDDIO_Q(VDDIO_Q), .VCCHIB(VCCHIB), .VDDIO(VDDIO), .VCCD(VCCD),
    .VSSIO(VSSIO), .VSSD(VSSD), .VSSIO_Q(VSSIO_Q));

  // print each PAD change
  reg started;
  always @(PAD)
    if (started) $display("edge %0.3f PAD %b", $realtime, PAD);

  // move one input and print it
  task drive(input oe_n_value, input out_value);
    begin
      #100;
      OE_N = oe_n_value;
      OUT = out_value;
      $display("input %0.3f OE_N %b OUT %b", $realtime, OE_N, OUT);
    end
  endtask

  initial begin
    $sdf_annotate("@SLICE@", tb);
    started = 1'b0;
    DM = 3'b@DM@;
    SLOW = 1'b@SLOW@;
    OE_N = 1'b1;
    OUT = 1'b0;

    // settle with the driver off
    #50;
    $display("playback mode @MODE@");
    $display("playback start %0.3f OE_N %b OUT %b PAD %b", $realtime, OE_N, OUT, PAD);
    started = 1'b1;

    // Z0, 01, 1Z, Z1, 10, 0Z
    drive(1'b0, 1'b0);
    drive(1'b0, 1'b1);
    drive(1'b1, 1'b1);
    drive(1'b0, 1'b1);
    drive(1'b0, 1'b0);
    drive(1'b1, 1'b0);

    #100;
    $display("playback end %0.3f PAD %b", $realtime, PAD);
    $finish;
  end
endmodule
