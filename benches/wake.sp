OSSAD wake-up, trim and pixel tracking
* ==============================================================================
* wake.sp : whole circuit with the calibration logic in d_cosim
* ==============================================================================
* VIN holds the pixel's reset level (the top of the range) from before EN
* rises, and steps to its signal level (50 mV above the bottom) at 6 us, after
* READY.

.include variant.inc
.include benches/whole_circuit.inc
.include benches/logic_cosim.inc

VENB   enb  0 pwl(0 {vdd} 0.52u {vdd} 0.522u 0)
VSRC   src  0 pwl(0 {vhi} 6u {vhi} 6.002u {vlo + 0.05})

.option reltol=1e-5
.control
set num_threads=1
save v(en) v(ready) v(src) v(samp) v(vout) v(vcal) v(zero) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
* Internal steps of at most 5 ns rather than the 0.5 ns print step. They gave
* the same wake_us and error_mv at tt in 160 s against 234 s.
tran 0.5n 7u 0 5n
let vin   = v(src)
let vsamp = v(samp)
let en    = v(en)
let ready = v(ready)
let vout  = v(vout)
let vcal  = v(vcal)
let zero  = v(zero)
let b5 = v(b5)
let b4 = v(b4)
let b3 = v(b3)
let b2 = v(b2)
let b1 = v(b1)
let b0 = v(b0)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wake.dat en ready vin vsamp vout vcal zero b5 b4 b3 b2 b1 b0
.endc
.end
