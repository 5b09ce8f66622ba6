OSSAD VIN input capacitance in TRACK at code 32
* ==============================================================================
* vincap.sp : VIN capacitance, small-signal and over a 0.4 V step
* ==============================================================================
* VIN is driven by an ideal source, so its current is the charge that the
* pixel must deliver: S1, INP's wiring and the pair's gate, which the loop
* bootstraps below crossover.

.include spice/ossad_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 DC {vin} AC 1 pwl(0 0.2 1u 0.2 1.002u 0.6 2.5u 0.6 2.502u 0.2)
VREF   ref  0 0.4
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer held in TRACK at code 32, sampling load
* ------------------------------------------------------------------------------
XTOP   vdda 0 vddd 0 vin vcal vout vout
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_top
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.control
set num_threads=1

* small-signal at the bias point, at 100 kHz and 10 MHz
ac dec 1 1e5 1e7
let iin = -vsrc#branch
let c_100k_pf = imag(iin[0]) / (2 * pi * 1e5) * 1e12
let c_10m_pf = imag(iin[2]) / (2 * pi * 1e7) * 1e12
print c_100k_pf c_10m_pf

* charge drawn over each edge of a 0.2 to 0.6 V step
tran 0.5n 4u
meas tran q_up integ i(vsrc) from=0.9u to=2.4u
meas tran q_down integ i(vsrc) from=2.4u to=3.9u
let c_step_up_pf = -q_up / 0.4 * 1e12
let c_step_down_pf = q_down / 0.4 * 1e12
print c_step_up_pf c_step_down_pf
.endc
.end
