* ==============================================================================
* whole_circuit.inc : supplies, sources, buffer and load
* ==============================================================================
* Decks that include this file include variant.inc ahead of it, drive VSRC
* (the pixel, node src) and VENB (the enable, inverted by a kit cell into node
* en), and add the logic, either logic_cosim.inc or the synthesised netlist.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}

* ------------------------------------------------------------------------------
* Clock and enable through kit inverters
* ------------------------------------------------------------------------------
VCLKB  clkb 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
XICLK  clkb 0 0 vddd vddd clk sky130_fd_sc_hd__clkinv_1
XIEN   enb  0 0 vddd vddd en  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Pixel source impedance and reference
* ------------------------------------------------------------------------------
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 {vcal}
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
* off-chip decoupling of VCAL
CREF   vcal 0 100n

* ------------------------------------------------------------------------------
* Buffer and sampling load
* ------------------------------------------------------------------------------
XDUT   vdda 0 vddd 0 vin vcal vout vout
+      bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe cmp ossad_dut
XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50
