OSSAD near-supply variant: folding nodes through a 0.4 V step
* ==============================================================================
* fold.sp : folding-node excursion and recovery of the folded op-amp
* ==============================================================================
* The step bench's circuit (0.4 V pixel step, TRACK at code 32, 500 ohm and
* 2 pF load), with the op-amp's folding nodes F1 and F2 and its PMOS cascode
* currents printed. Fault V4 of the plan's review: a folding source that
* carries less than the tail lets a full steer of the tail pull its node down
* until the cascode cuts off, and the recovery adds to the settling time.
*
* Figures, worst of the rising and falling step:
*   fold_min_v      lowest folding-node voltage
*   casc_min_ua     least current in either PMOS cascode (0 means cut off)
*   fold_recover_ns time from the step until F1 and F2 are back within 5 mV
*                   of their settled values (taken 0.1 us before the next
*                   edge)

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}

VSRC   src  0 pwl(0 {vlo} 1u {vlo} 1.002u {vhi} 4u {vhi} 4.002u {vlo})
XRSRC  src  vin  0 sky130_fd_pr__res_high_po w=1 l=2
XCSRC  vin  0    sky130_fd_pr__cap_mim_m3_1 w=30 l=50
VREF   ref  0 {vcal}
XRREF  ref  vcal 0 sky130_fd_pr__res_high_po w=1 l=2
CREF   vcal 0 100n

XDUT   vdda 0 vddd 0 vin vcal vout vout
+      vddd vddd 0 vddd 0 vddd 0 0 0 0 0 0 0 cmp ossad_dut

XRS    vout samp 0 sky130_fd_pr__res_high_po w=2 l=1.85
XCS    samp 0    sky130_fd_pr__cap_mim_m3_1 w=20 l=50

.option reltol=1e-5
.control
set num_threads=1
save v(src) v(xdut.xtop.xamp.f1) v(xdut.xtop.xamp.f2)
+ @m.xdut.xtop.xamp.xm11.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xtop.xamp.xm12.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 7u
let f1 = v(xdut.xtop.xamp.f1)
let f2 = v(xdut.xtop.xamp.f2)
let i11 = abs(@m.xdut.xtop.xamp.xm11.msky130_fd_pr__pfet_01v8_lvt[id])
let i12 = abs(@m.xdut.xtop.xamp.xm12.msky130_fd_pr__pfet_01v8_lvt[id])

* -- recovery measure (tests/cases/fold_known.sp holds the same lines) --
* settled values, 0.1 us before each next edge
meas tran f1_hi find f1 at=3.9u
meas tran f2_hi find f2 at=3.9u
meas tran f1_lo find f1 at=6.9u
meas tran f2_lo find f2 at=6.9u

* windows after the rising and the falling edge
let wr = (time gt 1.002u) * (time lt 3.9u)
let wf = (time gt 4.002u) * (time lt 6.9u)

* last time out of the 5 mV band, after each edge
let outr = ((abs(f1 - f1_hi) gt 5m) + (abs(f2 - f2_hi) gt 5m)) gt 0
let outf = ((abs(f1 - f1_lo) gt 5m) + (abs(f2 - f2_lo) gt 5m)) gt 0
let tr = vecmax(time * outr * wr) - 1.002u
let tf = vecmax(time * outf * wf) - 4.002u
let fold_recover_rise_ns = 1e9 * tr
let fold_recover_fall_ns = 1e9 * tf
let fold_recover_ns = fold_recover_rise_ns
if fold_recover_fall_ns > fold_recover_rise_ns
  let fold_recover_ns = fold_recover_fall_ns
end
* -- end of recovery measure --

* lowest folding node and least cascode current over both windows
let wa = wr + wf
let fmin = vecmin(f1 * wa + 9 * (1 - wa))
let fmin2 = vecmin(f2 * wa + 9 * (1 - wa))
let imin = vecmin(i11 * wa + 1 * (1 - wa))
let imin2 = vecmin(i12 * wa + 1 * (1 - wa))
let fold_min_v = fmin
if fmin2 < fmin
  let fold_min_v = fmin2
end
let casc_min_ua = 1e6 * imin
if imin2 < imin
  let casc_min_ua = 1e6 * imin2
end

echo "fold_min_v = $&fold_min_v"
echo "casc_min_ua = $&casc_min_ua"
echo "fold_recover_ns = $&fold_recover_ns"
echo "fold_recover_rise_ns = $&fold_recover_rise_ns"
echo "fold_recover_fall_ns = $&fold_recover_fall_ns"
echo "f1_settled_v = $&f1_hi"
echo "f2_settled_v = $&f2_hi"
.endc
.end
