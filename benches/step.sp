OSSAD step settling in TRACK at code 32
* ==============================================================================
* step.sp : 0.4 V step settling on the sampling capacitor
* ==============================================================================

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}

* ------------------------------------------------------------------------------
* Pixel and reference
* ------------------------------------------------------------------------------
VSRC   src  0 pwl(0 {vlo} 1u {vlo} 1.002u {vhi} 4u {vhi} 4.002u {vlo})
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 {vcal}
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
* off-chip decoupling of VCAL
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer held in TRACK at code 32
* ------------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vin vcal vout vout
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_dut

* ------------------------------------------------------------------------------
* Sampling load
* ------------------------------------------------------------------------------
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.option reltol=1e-5
.control
set num_threads=1
save v(src) v(samp)
tran 0.2n 7u
let vin   = v(src)
let vsamp = v(samp)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.dat vin vsamp
.endc
.end
