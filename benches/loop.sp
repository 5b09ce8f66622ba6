OSSAD loop gain in TRACK, loop broken between OUT and S3
* ==============================================================================
* loop.sp : loop gain and phase margin, Middlebrook voltage injection
* ==============================================================================
* The blocks are wired as in ossad_top, except that the op-amp output (OUT)
* reaches S3 (FBIN) through the injection source. The source sits where the
* impedance into S3 and the input pair is far above the op-amp's output
* impedance, so -v(out)/v(fbin) is the loop gain.

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   src  0 {vin}
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 0.4
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
* off-chip decoupling of VCAL
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Blocks, TRACK at code 32
* ------------------------------------------------------------------------------
XBIAS  vdda 0 vdda iopa idac ilat ossad_bias
XAMP   vdda 0 inp inn out ld1 ld2 iopa vdda ossad_opamp
XDAC   vdda 0 idac vddd 0 0 0 0 0 0 vddd vddd vddd vddd vddd 0 vddd vdda ld1 ld2 ossad_trimdac
XSW    vin vcal inp inn fbin vddd 0 vddd 0 0 ossad_calsw
XLAT   vdda 0 out vcal ilat 0 0 q ossad_latch
VINJ   fbin out 0 AC 1

* ------------------------------------------------------------------------------
* Sampling load
* ------------------------------------------------------------------------------
XRS    out  samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.control
set num_threads=1
save out fbin
ac dec 40 1 1e9
let lg = -v(out)/v(fbin)
let lg_db = db(lg)
let lg_ph = 180/pi*cph(lg)
meas ac gain_db find lg_db at=1
meas ac ugf_hz when lg_db=0 fall=1
meas ac phase_ugf find lg_ph when lg_db=0 fall=1
let pm_deg = 180 + phase_ugf
print gain_db ugf_hz pm_deg
.endc
.end
