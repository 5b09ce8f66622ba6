* ==============================================================================
* whole_circuit.inc : supplies, sources, buffer, load and logic
* ==============================================================================
* Decks that include this file drive VSRC (the pixel, node src) and VENB (the
* enable, inverted by a kit cell into node en).

.include spice/ossad_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}

* ------------------------------------------------------------------------------
* Clock and enable through kit inverters
* ------------------------------------------------------------------------------
VCLKB  clkb 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
XICLK  clkb 0 0 vddd vddd clk sky130_fd_sc_hd__clkinv_1
XIEN   enb  0 0 vddd vddd en  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Pixel source impedance and reference
* ------------------------------------------------------------------------------
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 0.4
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
* off-chip decoupling of VCAL
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer and sampling load
* ------------------------------------------------------------------------------
XTOP   vdda 0 vddd 0 vin vcal vout
+      bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe cmp ossad_top
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------
* one threshold: an unknown band would give Icarus two rising edges per clock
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
