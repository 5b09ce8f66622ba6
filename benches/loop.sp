OSSAD loop gain in TRACK by double injection, loop broken between OUT and S3
* ==============================================================================
* loop.sp : loop gain, margins and closed-loop response
* ==============================================================================
* The pair's gate capacitance behind S3 brings the impedance into FBIN down to
* the op-amp's output impedance near 10 MHz, so a lone voltage injection
* overstates the margin. The loop is measured by voltage and then current
* injection at the break and combined by Middlebrook's formula in
* ossad_meas.loop; a third run drives VIN with the loop closed.

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   src  0 DC {vin} AC 0
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 {vcal}
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
* off-chip decoupling of VCAL
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer held in TRACK at code 32, loop broken at FBIN
* ------------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vin vcal vout fbin
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_dut

* injection: VINJ's current runs from FBIN into the op-amp's output
VINJ   fbin vout DC 0 AC 1
IINJ   0    fbin DC 0 AC 0

* ------------------------------------------------------------------------------
* Sampling load
* ------------------------------------------------------------------------------
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.control
set num_threads=1
save vout fbin vin xdut.xtop.inp xdut.xtop.inn vinj#branch

* voltage injection, current injection, closed loop
ac dec 40 1 1e9
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1 1e9
alter iinj acmag = 0
alter vsrc acmag = 1
ac dec 40 1 1e9

let tv = -ac1.vout / ac1.fbin
let ti = ac2.vinj#branch / (1 - ac2.vinj#branch)
let cl = ac3.vout / ac3.vin
let fb = ac3.xdut.xtop.inn / ac3.xdut.xtop.inp
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
let cl_re = real(cl)
let cl_im = imag(cl)
let fb_re = real(fb)
let fb_im = imag(fb)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat tv_re tv_im ti_re ti_im cl_re cl_im fb_re fb_im
.endc
.end
