OSSAD residual offset with every NMOS threshold lowered 60 mV
* ==============================================================================
* tid.sp : residual offset after a total-dose threshold shift
* ==============================================================================
* Deck template of the tid command bench (python -m ossad_meas.tid), which
* puts the threshold shifts where the control block marks them. The shift is
* added to each instance's own delvto, which holds its corner and mismatch
* draw. The start-up node SU is printed, because a lowered threshold could
* leave XMS3, whose gate it is, pulling on the reference.

.include variant.inc
.include benches/whole_circuit.inc
.include benches/logic_cosim.inc

VENB   enb  0 pwl(0 {vdd} 0.52u {vdd} 0.522u 0)
VSRC   src  0 pwl(0 {vmid} 5.9u {vmid} 5.902u {vlo} 7.1u {vlo} 7.102u {vhi})

.option reltol=1e-5
.control
set num_threads=1
save v(en) v(ready) v(src) v(samp) v(xdut.xtop.xbias.su)
* threshold shifts
* Internal steps of at most 5 ns, as in offset.sp
tran 0.5n 8.3u 0 5n
let vin      = v(src)
let vsamp    = v(samp)
let en       = v(en)
let ready    = v(ready)
meas tran startup_su avg v(xdut.xtop.xbias.su) from=6u to=8u
let startup_su_mv = 1e3*startup_su
print startup_su_mv
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tid.dat en ready vin vsamp
.endc
.end
