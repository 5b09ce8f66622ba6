OSSAD active supply current, logic as kit-cell transistors
* ==============================================================================
* supply.sp : VDDA plus VDDD while EN is 1, search and tracking
* ==============================================================================
* The logic is its synthesised sky130_fd_sc_hd netlist, simulated as
* transistors, so the logic's own current counts.

.include spice/ossad_top.spice
.include build/rtl/ossad_cal.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}

* ------------------------------------------------------------------------------
* Clock, enable and pixel
* ------------------------------------------------------------------------------
VCLKB  clkb 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
XICLK  clkb 0 0 vddd vddd clk sky130_fd_sc_hd__clkinv_1
VENB   enb  0 pwl(0 {vdd} 0.52u {vdd} 0.522u 0)
XIEN   enb  0 0 vddd vddd en  sky130_fd_sc_hd__inv_1
VSRC   src  0 0.6
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 0.4
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
* off-chip decoupling of VCAL
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer, load and logic
* ------------------------------------------------------------------------------
XTOP   vdda 0 vddd 0 vin vcal vout
+      bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe cmp ossad_top
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50
XCAL   vddd 0 clk en cmp bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe
+      ready trim5 trim4 trim3 trim2 trim1 trim0 ossad_cal

.control
set num_threads=1
save v(en) v(cal) v(trk) i(VDDA) i(VDDD)
tran 1n 5.6u
let en     = v(en)
let cal    = v(cal)
let trk    = v(trk)
let i_vdda = -i(VDDA)
let i_vddd = -i(VDDD)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata supply.dat en cal trk i_vdda i_vddd
.endc
.end
