OSSAD active supply current, logic as kit-cell transistors
* ==============================================================================
* supply.sp : VDDA plus VDDD while EN is 1, search and tracking
* ==============================================================================
* The logic is its synthesised sky130_fd_sc_hd netlist, simulated as
* transistors, so the logic's own current counts.

.include variant.inc
.include benches/whole_circuit.inc
.include build/rtl/ossad_cal.spice

VENB   enb  0 pwl(0 {vdd} 20n {vdd} 22n 0)
VSRC   src  0 {vhi}

XCAL   vddd 0 clk en cmp bias_en trk cal fb zero b5 b4 b3 b2 b1 b0 half strobe
+      ready trim5 trim4 trim3 trim2 trim1 trim0 ossad_cal

* At the default reltol of 1e-3 the transistor flops latched wrongly once the
* kit inverter drove CLK, and the search stopped in its first INTEGRATE.
.option reltol=1e-4 klu bypass=1
.control
set num_threads=1
save v(en) v(clk) v(cal) v(trk) i(VDDA) i(VDDD)

* EN rises 30 ns before the first clock edge and the run ends 6 whole cycles
* into tracking, and KLU, bypass and steps of up to 10 ns between clock edges
* speed it up. The search window keeps its 34 cycles, and active_ua came to
* 248.85 uA at tt against 248.86 uA from the former 5.6 us run at 1 ns steps.
tran 1n 4.36u 0 10n

let en     = v(en)
let clk    = v(clk)
let cal    = v(cal)
let trk    = v(trk)
let i_vdda = -i(VDDA)
let i_vddd = -i(VDDD)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata supply.dat en clk cal trk i_vdda i_vddd
.endc
.end
