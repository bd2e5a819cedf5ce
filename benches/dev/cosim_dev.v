// Modulator and behavioural divider in one co-simulation, for loop development
`timescale 1ns / 1ps
module cosim_dev(input [7:0] in, output [5:0] out);
  wire ring = in[0];
  wire clock = in[1];
  wire reset_n = in[2];
  wire dither = in[3];
  wire [3:0] setting = in[7:4];

  nundax_mash_cosim modulator(.in({dither, reset_n, clock}), .out(out[4:0]));
  divider_model divider(.in({setting, ring}), .out(out[5]));
endmodule
