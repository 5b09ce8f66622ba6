OSSAD offset against trim code in TRACK, and switch resistance
* ==============================================================================
* trim.sp : input offset at each trim code, and S1 on resistance
* ==============================================================================
* The model bench adds one operating point for each code below the marker
* line, setting the bit sources by alter.

.include spice/ossad_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 0.4
VREF   vcal 0 0.4

* ------------------------------------------------------------------------------
* Buffer in TRACK, code and half cell from sources
* ------------------------------------------------------------------------------
VB5    b5   0 0
VB4    b4   0 0
VB3    b3   0 0
VB2    b2   0 0
VB1    b1   0 0
VB0    b0   0 0
VHALF  half 0 0
XTOP   vdda 0 vddd 0 vin vcal vout vout
+      vddd vddd 0 vddd 0 b5 b4 b3 b2 b1 b0 half 0 cmp ossad_top
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

* ------------------------------------------------------------------------------
* S1 alone, on, with 1 uA drawn from its INP side
* ------------------------------------------------------------------------------
XSW    vin vcal swp swn swo vdda 0 vdda 0 0 ossad_calsw
ITEST  swp 0 1u
VSWO   swo 0 0.4

.option reltol=1e-6
.control
set num_threads=1
* operating points
.endc
.end
