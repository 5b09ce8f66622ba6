// =============================================================================
//  ossad_cal_cosim_tb.sv
//  Bit order of the d_cosim wrapper
// =============================================================================
`timescale 1ns/1ps

module ossad_cal_cosim_tb;

  logic        clk = 1'b0;
  logic        en  = 1'b0;
  logic        cmp = 1'b0;
  logic [19:0] outputs;
  logic        bias_en, trk, cal, fb, zero, half, strobe, ready;
  logic [5:0]  b, trim;

  ossad_cal_cosim wrapper (.inputs({clk, en, cmp}), .outputs(outputs));
  ossad_cal       direct  (.*);

  int errors = 0;
  int checks = 0;

  // First net of the d_cosim instance line first
  always @(negedge clk or posedge clk) begin
    #1 checks++;
    if (outputs !== {bias_en, trk, cal, fb, zero, b, half, strobe, ready, trim}) begin
      errors++;
      if (errors <= 10)
        $display("FAIL %.3f ns: wrapper gives %b", $realtime, outputs);
    end
  end

  // Fixed pattern on CMP, so the two copies decide alike
  always @(negedge clk) cmp <= ~cmp ^ b[2];

  initial begin
    repeat (3) begin
      #130 en = 1'b1;
      repeat (90) #50 clk = ~clk;
      #20 en = 1'b0;
      repeat (6) #50 clk = ~clk;
    end

    if (errors == 0 && checks > 250)
      $display("PASS cosim checks=%0d", checks);
    else
      $display("FAIL cosim errors=%0d checks=%0d", errors, checks);
    $finish;
  end

endmodule
