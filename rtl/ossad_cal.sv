// =============================================================================
//  ossad_cal.sv
//  Wake-up sequencer and offset-trim SAR search
// =============================================================================
`timescale 1ns/1ps

module ossad_cal #(
  parameter int WAKE_CYCLES       = 11,
  parameter int RESET_CYCLES      = 1,
  parameter int LATE_RESET_CYCLES = 1,
  parameter int LATE_BITS         = 3,
  parameter int INTEGRATE_CYCLES  = 3,
  parameter int SETTLE_CYCLES     = 3
) (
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
  output logic       ready,
  output logic [5:0] trim
);

  localparam int COUNT_BITS =
      $clog2(WAKE_CYCLES + LATE_RESET_CYCLES + INTEGRATE_CYCLES + SETTLE_CYCLES + 1);

  typedef enum logic [1:0] {
    WAKE      = 2'd0,
    RESET     = 2'd1,
    INTEGRATE = 2'd2,
    TRACK     = 2'd3
  } phase_t;

  // ---------------------------------------------------------------------------
  //  EN synchroniser
  // ---------------------------------------------------------------------------
  logic [1:0] sync;
  logic       awake;
  logic       gate;

  always_ff @(posedge clk or negedge en)
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};

  assign awake = sync[1];

  // EN is ANDed in as well. In silicon this only repeats the clear of sync,
  // but in simulation it keeps the outputs at 0 rather than X when EN starts
  // low, because the clear then sees no falling edge.
  assign gate = awake & en;

  // ---------------------------------------------------------------------------
  //  Phase sequencer and SAR register
  // ---------------------------------------------------------------------------
  phase_t                phase,     phase_next;
  logic [COUNT_BITS-1:0] count,     count_next;
  logic [5:0]            code,      code_next;
  logic [5:0]            trial_bit, trial_bit_next;
  logic [COUNT_BITS-1:0] reset_last;

  // The last bits can get a longer RESET, since their trial offsets are small
  // and what the previous INTEGRATE left on VOUT would weigh on the decision.
  // The loop settles that within one cycle at every corner, so both are one.
  assign reset_last = trial_bit < (6'd1 << LATE_BITS) ? COUNT_BITS'(LATE_RESET_CYCLES - 1)
                                                      : COUNT_BITS'(RESET_CYCLES - 1);

  always_comb begin
    phase_next     = phase;
    count_next     = count + 1'b1;
    code_next      = code;
    trial_bit_next = trial_bit;

    case (phase)
      WAKE:
        if (count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
          phase_next = RESET;
          count_next = '0;
        end

      RESET:
        if (count == reset_last) begin
          phase_next = INTEGRATE;
          count_next = '0;
        end

      INTEGRATE:
        if (count == COUNT_BITS'(INTEGRATE_CYCLES - 1)) begin
          count_next = '0;

          // A higher code lowers VOUT, so CMP = 1 keeps the trial bit
          code_next = (code & ~trial_bit) | (cmp ? trial_bit : 6'd0)
                    | (trial_bit >> 1);
          trial_bit_next = trial_bit >> 1;

          if (trial_bit == 6'b000001) phase_next = TRACK;
          else                        phase_next = RESET;
        end

      TRACK:
        if (count == COUNT_BITS'(SETTLE_CYCLES))
          count_next = count;

      default: ;
    endcase
  end

  // ---------------------------------------------------------------------------
  //  State and output registers
  // ---------------------------------------------------------------------------
  logic trk_q, cal_q, fb_q, zero_q, half_q, ready_q, strobe_q;

  // Clearing leaves the registers at the first WAKE cycle. The outputs are
  // gated off while awake is 0, so WAKE starts on the edge that sets awake.
  always_ff @(posedge clk)
    if (!awake) begin
      phase     <= WAKE;
      count     <= '0;
      code      <= 6'b100000;
      trial_bit <= 6'b100000;
      trk_q     <= 1'b0;
      cal_q     <= 1'b1;
      fb_q      <= 1'b1;
      zero_q    <= 1'b0;
      half_q    <= 1'b1;
      ready_q   <= 1'b0;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      code      <= code_next;
      trial_bit <= trial_bit_next;
      trk_q     <= phase_next == TRACK;
      cal_q     <= phase_next != TRACK;
      fb_q      <= phase_next != INTEGRATE;
      zero_q    <= phase_next == INTEGRATE;
      half_q    <= phase_next != TRACK;
      ready_q   <= phase_next == TRACK && count_next == COUNT_BITS'(SETTLE_CYCLES);
    end

  // Strobe on the falling edge of the last INTEGRATE cycle, half a cycle away
  // from every switch edge. It falls on the next falling edge, after the
  // rising edge that registers CMP.
  always_ff @(negedge clk)
    strobe_q <= awake && phase == INTEGRATE
                      && count == COUNT_BITS'(INTEGRATE_CYCLES - 1);

  // TRIM register, cleared with the other state
  logic [5:0] trim_q;

  always_ff @(posedge clk)
    if (!awake)
      trim_q <= '0;
    else if (phase != TRACK && phase_next == TRACK)
      trim_q <= code_next;

  // ---------------------------------------------------------------------------
  //  Output gating
  // ---------------------------------------------------------------------------
  assign bias_en = gate;
  assign trk     = trk_q    & gate;
  assign cal     = cal_q    & gate;
  assign fb      = fb_q     & gate;
  assign zero    = zero_q   & gate;
  assign half    = half_q   & gate;
  assign strobe  = strobe_q & gate;
  assign ready   = ready_q  & gate;
  assign b       = code     & {6{gate}};
  assign trim    = trim_q   & {6{gate}};

endmodule
