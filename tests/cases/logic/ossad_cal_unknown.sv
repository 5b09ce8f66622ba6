// =============================================================================
//  ossad_cal_unknown.sv
//  Stand-in for ossad_cal with unknown outputs after reset
// =============================================================================
`timescale 1ns/1ps

// READY floats and TRIM is never assigned, so seven output bits are unknown
module ossad_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       bias_en,
  output logic       trk,
  output logic       cal,
  output logic       fb,
  output logic       zero,
  output logic [5:0] b,
  output logic       half,
  output logic       strobe,
  output wire        ready,
  output logic [5:0] trim
);

  assign bias_en = en;
  assign {trk, cal, fb, zero, half, strobe} = '0;
  assign b = '0;
  assign ready = 1'bz;

endmodule
