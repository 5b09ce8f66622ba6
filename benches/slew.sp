OSSAD slew in TRACK at code 32, 0.4 V step from a stiff source
* ==============================================================================
* slew.sp : output slope for a 0.4 V input step
* ==============================================================================

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The model bench runs this deck for the base alone, whose levels (0.2 to
* 0.6 V, VCAL 0.4 V) and slope thresholds it writes as numbers; it takes the
* top from variant.inc like every other deck.

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 pwl(0 0.2 0.5u 0.2 0.502u 0.6 1.5u 0.6 1.502u 0.2)
VREF   ref  0 0.4
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer held in TRACK at code 32, sampling load
* ------------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vin vcal vout vout
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_dut
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.option reltol=1e-5
.control
set num_threads=1
save v(vout)
tran 0.1n 2.5u
* mean slope from 20% to 60% of each transition
meas tran rise_20 when v(vout)=0.28 rise=1
meas tran rise_60 when v(vout)=0.44 rise=1
meas tran fall_20 when v(vout)=0.52 fall=1
meas tran fall_60 when v(vout)=0.36 fall=1
let slew_up   = 0.16 / (rise_60 - rise_20)
let slew_down = 0.16 / (fall_60 - fall_20)
print slew_up slew_down
.endc
.end
