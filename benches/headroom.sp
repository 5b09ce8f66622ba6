OSSAD op-amp headroom and operating point in TRACK
* ==============================================================================
* headroom.sp : pair, tail and output-stage operating point
* ==============================================================================
* Run with --schematic: the figures probe device names of the schematic.
* Conductances are in uS; the output node's total is gds of the CS stage and
* the output source, the first stage's is gds of the pair and the load.

.include spice/ossad_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 {vin}
VREF   vcal 0 0.4

XTOP   vdda 0 vddd 0 vin vcal out out
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_top
XRS    out  samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.control
set num_threads=1
op

* ------------------------------------------------------------------------------
* Stage instances
* ------------------------------------------------------------------------------
* Every stage is summed over the instances named here, which must be exactly
* the parallel units of spice/ossad_opamp.spice (tests/test_headroom_units.py).
set reference_units  = ( xm8 )
set tail_units       = ( xm5a xm5b xm5c xm5d xm5e )
set pair_diode_units = ( xm1 )
set pair_cs_units    = ( xm2 )
set load_units       = ( xm4 )
set cs_units         = ( xm6a xm6b xm6c xm6d )
set source_units     = ( xm7a xm7b xm7c xm7d xm7e xm7f xm7g xm7h xm7i xm7j xm7k xm7l )

* ------------------------------------------------------------------------------
* Stage sums
* ------------------------------------------------------------------------------
* {$unit} needs its braces, because ngspice takes the dot after $unit into the
* variable's name and the probe then reads an empty instance.
let i_ref_ua = 0
foreach unit $reference_units
  let i_ref_ua = i_ref_ua + 1e6*abs(@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8[id])
end

let i_tail_ua = 0
foreach unit $tail_units
  let i_tail_ua = i_tail_ua + 1e6*abs(@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8[id])
end

let i_pair_ua = 0
foreach unit $pair_diode_units
  let i_pair_ua = i_pair_ua + 1e6*abs(@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8_lvt[id])
end

let i_pair_cs_ua = 0
let gm_pair_us   = 0
let gds_pair_us  = 0
foreach unit $pair_cs_units
  let i_pair_cs_ua = i_pair_cs_ua + 1e6*abs(@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8_lvt[id])
  let gm_pair_us   = gm_pair_us   + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gds_pair_us  = gds_pair_us  + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8_lvt[gds]
end
let i_pair_ua = i_pair_ua + i_pair_cs_ua

let gds_load_us = 0
foreach unit $load_units
  let gds_load_us = gds_load_us + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__nfet_01v8_lvt[gds]
end

let i_out_ua  = 0
let gm_cs_us  = 0
let gds_cs_us = 0
foreach unit $cs_units
  let i_out_ua  = i_out_ua  + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm_cs_us  = gm_cs_us  + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds_cs_us = gds_cs_us + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__nfet_01v8_lvt[gds]
end

let i_src_ua   = 0
let gds_src_us = 0
foreach unit $source_units
  let i_src_ua   = i_src_ua   + 1e6*abs(@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8[id])
  let gds_src_us = gds_src_us + 1e6*@m.xtop.xamp.{$unit}.msky130_fd_pr__pfet_01v8[gds]
end

* ------------------------------------------------------------------------------
* Current checks
* ------------------------------------------------------------------------------
* TAIL and OUT have no other DC path, so each balance reads near zero, and a
* unit missing from a list shows as a whole unit's current. i_other_ua is the
* bias, DAC and latch share of VDDA, which does not move with VIN.
let tail_balance_na = 1e3*(i_tail_ua - i_pair_ua)
let out_balance_na  = 1e3*(i_src_ua - i_out_ua)
let i_vdda_ua  = -1e6*i(vdda)
let i_other_ua = i_vdda_ua - i_ref_ua - i_tail_ua - i_src_ua

* ------------------------------------------------------------------------------
* Headroom and gain
* ------------------------------------------------------------------------------
let pair_vsd_mv  = 1000*(v(xtop.xamp.tail) - v(xtop.ld1))
let pair_vsat_mv = 1000*@m.xtop.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_vsd_mv  = 1000*(v(vdda) - v(xtop.xamp.tail))
let tail_vsat_mv = 1000*@m.xtop.xamp.xm5a.msky130_fd_pr__pfet_01v8[vdsat]
let cs_vds_mv    = 1000*v(out)
let cs_vsat_mv   = 1000*@m.xtop.xamp.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let src_vsd_mv   = 1000*(v(vdda) - v(out))
let src_vsat_mv  = 1000*@m.xtop.xamp.xm7a.msky130_fd_pr__pfet_01v8[vdsat]
let pair_gm_id   = gm_pair_us/i_pair_cs_ua
let gain1_db = db(gm_pair_us/(gds_pair_us + gds_load_us))
let gain2_db = db(gm_cs_us/(gds_cs_us + gds_src_us))

print pair_vsd_mv pair_vsat_mv tail_vsd_mv tail_vsat_mv cs_vds_mv cs_vsat_mv src_vsd_mv src_vsat_mv pair_gm_id i_tail_ua i_out_ua
print gm_pair_us gds_pair_us gds_load_us gm_cs_us gds_cs_us gds_src_us gain1_db gain2_db
print i_pair_ua tail_balance_na i_src_ua out_balance_na i_ref_ua i_vdda_ua i_other_ua
.endc
.end
