OSSAD residual offset after trim across the input range
* ==============================================================================
* offset.sp : offset before and after trim, whole circuit
* ==============================================================================
* After READY, VIN steps through the middle, bottom and top of the range. The offset before trim is
* the op-amp's own at zero net trim (code 35.5, the pedestal counted). WAKE
* holds code 32 with the half cell on, 8 units below zero net trim, and the
* cycle before the first INTEGRATE and the trimmed code at 0.4 V give the two
* points that take that offset to zero net trim.

.include variant.inc
.include benches/whole_circuit.inc
.include benches/logic_cosim.inc

VENB   enb  0 pwl(0 {vdd} 0.52u {vdd} 0.522u 0)
VSRC   src  0 pwl(0 {vmid} 5.9u {vmid} 5.902u {vlo} 7.1u {vlo} 7.102u {vhi})

.option reltol=1e-5
.control
set num_threads=1
save v(en) v(ready) v(src) v(samp) v(vout) v(vcal) v(zero) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(half)
* Internal steps of at most 5 ns rather than the 0.5 ns print step. They gave
* the same residual and offset before trim at tt, 0.407 mV and
* -0.154 mV, in 173 s against 295 s.
tran 0.5n 8.3u 0 5n
let vin      = v(src)
let vsamp    = v(samp)
let vout     = v(vout)
let vcal     = v(vcal)
let en       = v(en)
let ready    = v(ready)
let wake_end = v(zero)
let b5       = v(b5)
let b4       = v(b4)
let b3       = v(b3)
let b2       = v(b2)
let b1       = v(b1)
let b0       = v(b0)
let half     = v(half)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata offset.dat en ready vin vsamp vout vcal wake_end b5 b4 b3 b2 b1 b0 half
.endc
.end
