OSSAD op-amp headroom and operating point in TRACK
* ==============================================================================
* headroom.sp : pair, tail and output-stage operating point
* ==============================================================================
* Run with --schematic: the figures probe device names of the schematic.

VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 {vin}
VREF   vcal 0 0.4

XBIAS  vdda 0 vdda iopa idac ilat ossad_bias
XAMP   vdda 0 inp inn out ld1 ld2 iopa vdda ossad_opamp
XDAC   vdda 0 idac vddd 0 0 0 0 0 0 vddd vddd vddd vddd vddd 0 vddd vdda ld1 ld2 ossad_trimdac
XSW    vin vcal inp inn out vddd 0 vddd 0 0 ossad_calsw
XLAT   vdda 0 out vcal ilat 0 0 q ossad_latch
XRS    out  samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.control
set num_threads=1
op
let pair_vsd_mv  = 1000*(v(xamp.tail) - v(ld1))
let pair_vsat_mv = 1000*@m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_vsd_mv  = 1000*(v(vdda) - v(xamp.tail))
let tail_vsat_mv = 1000*@m.xamp.xm5a.msky130_fd_pr__pfet_01v8[vdsat]
let cs_vds_mv    = 1000*v(out)
let cs_vsat_mv   = 1000*@m.xamp.xm6a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_gm_id   = @m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_tail_ua = 2e6*abs(@m.xamp.xm2.msky130_fd_pr__pfet_01v8_lvt[id])
let i_out_ua  = 5e6*@m.xamp.xm6a.msky130_fd_pr__nfet_01v8_lvt[id]
print pair_vsd_mv pair_vsat_mv tail_vsd_mv tail_vsat_mv cs_vds_mv cs_vsat_mv pair_gm_id i_tail_ua i_out_ua
.endc
.end
