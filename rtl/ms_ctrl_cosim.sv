// Maystim controller for d_cosim

`timescale 1ns/1ps

// Each port stays within 32 bits because the Icarus shim of d_cosim (ivlng) holds a port in one
// 32-bit word. The ports concatenate to din[47:0] and dout[41:0], so the A-device lists the same
// nodes in the same order as for one input and one output vector.
module ms_ctrl_cosim (
  input  [15:0] din_high,
  input  [31:0] din_low,
  output [9:0]  dout_high,
  output [31:0] dout_low
);

  wire [47:0] din = {din_high, din_low};
  wire [41:0] dout;

  assign {dout_high, dout_low} = dout;

  ms_ctrl controller (
    .RST_N    (din[47]),
    .CLK      (din[46]),
    .STIM     (din[45]),
    .CAL_EN   (din[44]),
    .UP       (din[43]),
    .SP       (din[42]),
    .SN       (din[41]),
    .UN       (din[40]),
    .CATH_CODE(din[39:32]),
    .ANOD_CODE(din[31:24]),
    .PW       (din[23:16]),
    .IPG      (din[15:8]),
    .BAL_CODE (din[7:4]),
    .BURST    (din[3:0]),
    .D        (dout[41:34]),
    .EN_C     (dout[33]),
    .EN_A     (dout[32]),
    .B        (dout[31:28]),
    .PUSH     (dout[27]),
    .PULL     (dout[26]),
    .STROBE   (dout[25]),
    .TRIM     (dout[24:16]),
    .COUNT    (dout[15:4]),
    .SAFE     (dout[3]),
    .CAL_DONE (dout[2]),
    .BUSY     (dout[1]),
    .FAULT    (dout[0])
  );

endmodule
