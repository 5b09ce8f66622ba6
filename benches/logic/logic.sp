OSSAD calibration logic against the buffer model
* ==============================================================================
* logic.sp : logic in d_cosim around the Verilog-A model
* ==============================================================================
* ossad_meas.logic fills the fields marked with a dollar sign for each case.

.include $params
.include ./root/model/ossad_top.spice

* ------------------------------------------------------------------------------
* Supply, reference and pixel
* ------------------------------------------------------------------------------
VDDA   vdda 0 $vdd
VREF   vcal 0 0.4
VSRC   vin  0 $vin

* ------------------------------------------------------------------------------
* Clock and enable
* ------------------------------------------------------------------------------
VCLK   clk 0 pwl(
$clk
+ )
VEN    en  0 pwl(
$en
+ )

* ------------------------------------------------------------------------------
* Buffer and sampling load
* ------------------------------------------------------------------------------
XTOP   vdda 0 vdda 0 vin vcal vout vout
+      bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe cmp ossad_top
RLOAD  vout samp 500
CLOAD  samp 0 2p

* ------------------------------------------------------------------------------
* Logic and monitor
* ------------------------------------------------------------------------------
* One threshold, because an unknown band would give Icarus two edges per
* crossing. Every bridge delay is set, because the 1 ns default would move
* the switch edges against CLK.
AIN    [clk en cmp] [clk_d en_d cmp_d] tologic
.model tologic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
ACAL   [clk_d en_d cmp_d]
+      [bias_en_d trk_d cal_d fb_d zero_d b5_d b4_d b3_d b2_d b1_d b0_d half_d strobe_d
+       ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] calibration
.model calibration d_cosim simulation="ivlng" delay=100p
+ sim_args=["./logic_cosim.vvp" "+case_$case" "+trim_$trim" "+stop_ns_$summary"]
AOUT   [bias_en_d trk_d cal_d fb_d zero_d b5_d b4_d b3_d b2_d b1_d b0_d half_d strobe_d
+       ready_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+      [bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe
+       ready trim5 trim4 trim3 trim2 trim1 trim0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high=$vdd out_undef=0 t_rise=100p t_fall=100p)

* A residual of half an LSB is about 0.5 mV on 0.4 V
.option reltol=1e-5
.control
set num_threads=1
pre_osdi ./ossad_buffer.osdi
tran 0.5n $stop
let vin  = v(vin)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata $data vin vout
.endc
.end
