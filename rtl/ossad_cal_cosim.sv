// =============================================================================
//  ossad_cal_cosim.sv
//  ossad_cal with one input and one output vector
// =============================================================================
`timescale 1ns/1ps

// d_cosim (ivlng) maps the nets of its instance line to each vector from the
// most significant bit down, so the first net listed is inputs[2] and
// outputs[19]. The instance line therefore reads
//
//   a1 [clk en cmp]
//   +  [bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe ready
//   +   trim5 trim4 trim3 trim2 trim1 trim0] ossad_cal_cosim

module ossad_cal_cosim (
  input  logic [2:0]  inputs,
  output logic [19:0] outputs
);

  ossad_cal core (
    .clk     (inputs[2]),
    .en      (inputs[1]),
    .cmp     (inputs[0]),
    .bias_en (outputs[19]),
    .trk     (outputs[18]),
    .cal     (outputs[17]),
    .fb      (outputs[16]),
    .zero    (outputs[15]),
    .b       (outputs[14:9]),
    .half    (outputs[8]),
    .strobe  (outputs[7]),
    .ready   (outputs[6]),
    .trim    (outputs[5:0])
  );

endmodule
