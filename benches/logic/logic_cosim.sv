// =============================================================================
//  logic_cosim.sv
//  Calibration logic and its checker for d_cosim
// =============================================================================
`timescale 1ns/1ps

// Same vectors and bit order as ossad_cal_cosim, so the instance line reads
//
//   a1 [clk en cmp]
//   +  [bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe ready
//   +   trim5 trim4 trim3 trim2 trim1 trim0] logic_cosim

module logic_cosim (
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

  logic_monitor monitor (
    .clk     (inputs[2]),
    .en      (inputs[1]),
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
