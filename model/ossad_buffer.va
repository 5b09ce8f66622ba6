// =============================================================================
//  ossad_buffer.va
//  Behavioural model of the OSSAD buffer
// =============================================================================
`include "disciplines.vams"
`include "constants.vams"

module ossad_buffer(vdda, vssa, vin, vcal, vout, fbin, bias_en, trk, cal, fb,
                    zero, b5, b4, b3, b2, b1, b0, half, strobe, cmp);
  inout vdda, vssa, vin, vcal, vout, fbin;
  input bias_en, trk, cal, fb, zero, b5, b4, b3, b2, b1, b0, half, strobe;
  output cmp;
  electrical vdda, vssa, vin, vcal, vout, fbin, bias_en, trk, cal, fb, zero;
  electrical b5, b4, b3, b2, b1, b0, half, strobe, cmp;
  electrical inp, inn, stage1, pole, slope, held;

  // ---------------------------------------------------------------------------
  //  Op-amp
  // ---------------------------------------------------------------------------
  parameter real a0        = 6000    from (1:inf);     // DC gain (V/V)
  parameter real gbw       = 9e6     from (0:inf);     // gain-bandwidth (Hz)
  parameter real f2        = 20e6    from (0:inf);     // non-dominant pole pair (Hz)
  parameter real q2        = 1.2     from (0:inf);     // its quality factor
  parameter real slew_up   = 7e6     from (0:inf);     // rising slew (V/s)
  parameter real slew_down = 8e6     from (0:inf);     // falling slew (V/s)
  parameter real vos       = 0       from (-1:1);      // input offset at mid-code (V)
  parameter real vmid      = 0.4;                      // output at which vos holds (V)
  parameter real vout_low  = 0.02;                     // output swing above VSSA (V)
  parameter real vout_high = 0.15;                     // output swing below VDDA (V)
  parameter real rout      = 10      from (0:inf);     // output resistance in the loop (ohm)
  parameter real cin       = 0.2e-12 from [0:inf);     // input capacitance (F)
  parameter real iq        = 210e-6  from [0:inf);     // analog supply current (A)

  // ---------------------------------------------------------------------------
  //  Trim DAC
  // ---------------------------------------------------------------------------
  parameter real lsb      = 0.6e-3 from (0:inf);       // offset per code (V)
  parameter real half_lsb = 0.5;                       // half cell (LSB)
  parameter real e5 = 0, e4 = 0, e3 = 0, e2 = 0, e1 = 0, e0 = 0;  // bit weight errors

  // ---------------------------------------------------------------------------
  //  Latch and switches
  // ---------------------------------------------------------------------------
  parameter real vos_latch = 0       from (-1:1);      // latch offset (V)
  parameter real ron       = 1e3     from (0:inf);     // switch on resistance (ohm)
  parameter real roff      = 1e12    from (0:inf);     // switch off resistance (ohm)
  parameter real vlogic    = 0.9;                      // control threshold (V)
  parameter real vsoft     = 0.03    from (0:inf);     // control transition width (V)

  // Internal nodes carry volts through unit conductances scaled by gscale
  localparam real gscale = 1e-3;
  localparam real gclamp = 100;
  localparam real vclamp = 5e-3;

  real on_en, on_trk, on_cal, on_fb, on_zero, on_half, on_strobe;
  real code, trim, diff, drive, wu, w2, limit_up, limit_down;
  real over, under, hi, lo, decision;

  analog function real on;
    input v, vth, w;
    real v, vth, w;
    on = 0.5 * (1 + tanh((v - vth) / w));
  endfunction

  // Smooth max(z, 0), linear above 30 to avoid overflow
  analog function real softplus;
    input z;
    real z;
    softplus = z > 30 ? z : ln(1 + exp(z));
  endfunction

  analog begin
    on_en     = on(V(bias_en, vssa), vlogic, vsoft);
    on_trk    = on(V(trk,     vssa), vlogic, vsoft);
    on_cal    = on(V(cal,     vssa), vlogic, vsoft);
    on_fb     = on(V(fb,      vssa), vlogic, vsoft);
    on_zero   = on(V(zero,    vssa), vlogic, vsoft);
    on_half   = on(V(half,    vssa), vlogic, vsoft);
    on_strobe = on(V(strobe,  vssa), vlogic, vsoft);

    // Switches S1 to S4
    I(vin,  inp) <+ V(vin,  inp) * (on_trk  / ron + 1 / roff);
    I(vcal, inp) <+ V(vcal, inp) * (on_cal  / ron + 1 / roff);
    I(fbin, inn) <+ V(fbin, inn) * (on_fb   / ron + 1 / roff);
    I(vcal, inn) <+ V(vcal, inn) * (on_zero / ron + 1 / roff);
    I(inp, vssa) <+ cin * ddt(V(inp, vssa));
    I(inn, vssa) <+ cin * ddt(V(inn, vssa));

    // Trim: each bit steers 2^k units, weight error e_k, about mid-code 31.5
    code = (on(V(b5, vssa), vlogic, vsoft) - 0.5) * 32 * (1 + e5)
         + (on(V(b4, vssa), vlogic, vsoft) - 0.5) * 16 * (1 + e4)
         + (on(V(b3, vssa), vlogic, vsoft) - 0.5) *  8 * (1 + e3)
         + (on(V(b2, vssa), vlogic, vsoft) - 0.5) *  4 * (1 + e2)
         + (on(V(b1, vssa), vlogic, vsoft) - 0.5) *  2 * (1 + e1)
         + (on(V(b0, vssa), vlogic, vsoft) - 0.5) *  1 * (1 + e0);

    // A higher code lowers the output; the half cell takes half an LSB off
    trim = -lsb * (code - half_lsb * on_half);

    // First stage: slew from a tanh-limited drive, integrated at gbw
    diff       = V(inp, inn) + vos + trim;
    wu         = `M_TWO_PI * gbw;
    limit_up   = slew_up / wu;
    limit_down = slew_down / wu;
    if (diff >= 0)
      drive = limit_up * tanh(diff / limit_up);
    else
      drive = limit_down * tanh(diff / limit_down);

    // Dominant pole at gbw / a0; soft clamps hold the swing
    hi    = V(vdda, vssa) - vout_high;
    lo    = vout_low;
    over  = vclamp * softplus((V(stage1, vssa) - hi) / vclamp);
    under = vclamp * softplus((lo - V(stage1, vssa)) / vclamp);
    I(stage1, vssa) <+ gscale * (ddt(V(stage1, vssa)) / wu - on_en * drive
                                 + (V(stage1, vssa) - vmid) / a0
                                 + gclamp * (over - under)
                                 + (1 - on_en) * V(stage1, vssa));

    // Non-dominant pole pair: x'' / w2^2 + x' / (q2 w2) + x = stage1
    w2 = `M_TWO_PI * f2;
    I(pole)  <+ gscale * (ddt(V(pole, vssa)) / w2 - V(slope));
    I(slope) <+ gscale * (ddt(V(slope)) / w2 - V(stage1, pole) + V(slope) / q2);

    // Output, high impedance in power-down
    I(vout, vssa) <+ on_en * V(vout, pole) / rout + 1e-12 * V(vout, vssa);
    I(vdda, vssa) <+ on_en * iq;

    // ---------------------------------------------------------------------------
    //  Latch: tracks VOUT - VCAL while STROBE is low, holds it while high
    // ---------------------------------------------------------------------------
    I(held) <+ gscale * (1e-9 * ddt(V(held))
                         + (1 - on_strobe + 1e-6)
                           * (V(held) - (V(vout, vcal) - vos_latch)));
    decision = on(V(held), 0, 1e-4);
    I(cmp, vssa) <+ 1e-2 * (V(cmp, vssa) - on_en * decision * V(vdda, vssa));
  end

endmodule
