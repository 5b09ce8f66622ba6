* ==============================================================================
* logic_cosim.inc : calibration logic in Icarus through d_cosim
* ==============================================================================

* One threshold, because an unknown band would give Icarus two rising edges
* per clock.
AIN    [clk en cmp] [clk_d en_d cmp_d] tologic
.model tologic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
ACAL   [clk_d en_d cmp_d]
+      [bias_en_d trk_d cal_d fb_d zero_d b5_d b4_d b3_d b2_d b1_d b0_d half_d strobe_d
+       ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration
.model calibration d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/rtl/ossad_cal_cosim.vvp"]
AOUT   [bias_en_d trk_d cal_d fb_d zero_d b5_d b4_d b3_d b2_d b1_d b0_d half_d strobe_d
+       ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+      [bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe
+       ready trim5 trim4 trim3 trim2 trim1 trim0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
