// =============================================================================
//  logic_reset_tb.sv
//  Outputs of ossad_cal after EN = 0 and two edges
// =============================================================================
`timescale 1ns/1ps

module logic_reset_tb;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       cmp = 1'bx;
  logic       bias_en, trk, cal, fb, zero, half, strobe, ready;
  logic [5:0] b, trim;

  ossad_cal dut (.*);

  // The latch is idle, so CMP stays unknown
  initial begin
    repeat (2) begin
      #50 clk = 1'b1;
      #50 clk = 1'b0;
    end
    #1 $display("outputs after reset: %b",
                {bias_en, trk, cal, fb, zero, b, half, strobe, ready, trim});
    $finish;
  end

endmodule
