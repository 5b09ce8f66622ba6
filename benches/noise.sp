OSSAD noise in TRACK at code 32
* ==============================================================================
* noise.sp : output noise on the sampling capacitor, and input density
* ==============================================================================
* ngspice has no periodic noise analysis, so the search phase is estimated
* from the TRACK density (see the datasheet). A points-per-summary of 1 puts
* every device's integrated output noise in the noise2 plot, which the post
* ranks by block.

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   src  0 {vin} AC 1
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 {vcal}
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer held in TRACK at code 32, sampling load
* ------------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vin vcal vout vout
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_dut
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.control
set num_threads=1
noise v(samp) vsrc dec 20 10 1e9 1
setplot noise1
* 20 points a decade from 10 Hz, so index 100 is 1 MHz
let spot_hz = real(frequency[100])
let in_1mhz_nv = inoise_spectrum[100] * 1e9
print spot_hz in_1mhz_nv
let onoise = real(onoise_spectrum)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata noise.dat onoise
setplot noise2
let track_uv = onoise_total * 1e6
print track_uv
print all > noise_summary.txt
.endc
.end
