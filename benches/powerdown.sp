OSSAD power-down current after a wake-up
* ==============================================================================
* powerdown.sp : VDDA current once EN has fallen
* ==============================================================================
* A whole wake-up runs first, so every node starts power-down from the state
* that tracking leaves, and EN falls while CLK keeps running.

.include variant.inc
.include benches/whole_circuit.inc
.include benches/logic_cosim.inc

VENB   enb  0 pwl(0 {vdd} 0.52u {vdd} 0.522u 0 5u 0 5.002u {vdd})
VSRC   src  0 {vhi}

.control
set num_threads=1
save v(en) i(VDDA)
tran 0.5n 8u
let en     = v(en)
let i_vdda = -i(VDDA)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata powerdown.dat en i_vdda
.endc
.end
