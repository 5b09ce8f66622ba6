OSSAD latch block bench
* ==============================================================================
* latch.sp : latch kickback, resolution, offset and supply current
* ==============================================================================

.include variant.inc
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.options reltol=1e-5 method=gear

* ------------------------------------------------------------------------------
* Stimulus parameters
* ------------------------------------------------------------------------------
.param ten     = 100n
.param toff    = 1
.param tstb    = 1u
.param tper    = 400n
.param thigh   = 100n
.param vdiff   = 0
.param asquare = 0
.param aramp   = 0
.param tramp   = 10u
.csparam half = {vdd / 2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdda  vdda  0  {vdd}
vddd  vddd  0  {vdd}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* INP through about 700 ohm of kit poly with 2 pF, for the op-amp output and
* the sampling load. Its source is a DC level, a square wave that flips sign
* halfway through every reset, and a ramp up and back down, in series.
vinp_dc  inp_a  0      {vcal + vdiff}
vinp_sq  inp_b  inp_a  pulse({-asquare} {asquare} {tstb + tper - 150n} 1n 1n {tper - 1n} {2 * tper})
vinp_rp  inp_c  inp_b  pwl(0 {-aramp} {tstb} {-aramp} {tstb + tramp} {aramp} {tstb + 2 * tramp} {-aramp})
xrinp    inp_c  inp    0  sky130_fd_pr__res_high_po w=2.85 l=5
cinp     inp    0      2p

* INN: VCAL through 1 kohm with 100 nF
vcal     cal    0      {vcal}
rinn     cal    inn    1k
cinn     inn    0      100n

* Bias sink, on only while EN is high as the reference's is
iref     ibias  0      pwl(0 0 {ten} 0 {ten + 1n} 10u {toff} 10u {toff + 1n} 0)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
vstb_n   stb_n  0      pulse({vdd} 0 {tstb} 0.2n 0.2n {thigh} {tper})
xstb     stb_n  0 0 vddd vddd  strobe  sky130_fd_sc_hd__inv_1
ven_n    en_n   0      pwl(0 {vdd} {ten} {vdd} {ten + 0.2n} 0 {toff} 0 {toff + 0.2n} {vdd})
xen      en_n   0 0 vddd vddd  en      sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xdut     vdda 0 inp inn ibias strobe en q  ossad_dut_latch
xload    q      0 0 vddd vddd  q_n     sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(inp) v(inn) v(strobe) v(q) i(vdda)

* ------------------------------------------------------------------------------
* Offset
* ------------------------------------------------------------------------------
* 10 MHz strobe against a 20 mV ramp each way, 0.2 mV a strobe. The decision
* that flips Q is taken at the last strobe edge before the flip.
alterparam tper  = 100n
alterparam thigh = 50n
alterparam tstb  = 1.05u
alterparam aramp = 10m
reset
tran 0.1n 21.1u 0 0.5n
meas tran q_first find v(q) at=1.09u
meas tran q_top   find v(q) at=10.99u
meas tran q_end   find v(q) at=20.99u
if q_first > half | q_top < half | q_end > half
  echo "the offset lies outside the ramp"
  quit 3
end
meas tran t_up   when v(q)=half rise=1
meas tran t_down when v(q)=half fall=1
let edge_up   = 1.05u + floor((t_up - 1.05u) / 100n) * 100n
let edge_down = 1.05u + floor((t_down - 1.05u) / 100n) * 100n
meas tran p_up   find v(inp) at=$&edge_up
meas tran n_up   find v(inn) at=$&edge_up
meas tran p_down find v(inp) at=$&edge_down
meas tran n_down find v(inn) at=$&edge_down
let offset = ((p_up - n_up) + (p_down - n_down)) / 2
set offset_v  = "$&offset"
let offset_mv = 1000 * offset
set offset_mv = "$&offset_mv"
let offset_abs_mv = abs(offset_mv)
set offset_abs_mv = "$&offset_abs_mv"

* ------------------------------------------------------------------------------
* Resolution
* ------------------------------------------------------------------------------
* Plus and minus 0.5 mV about the measured offset, alternating, so Q toggles
* at every strobe after the first
alterparam tper    = 400n
alterparam thigh   = 100n
alterparam tstb    = 1u
alterparam aramp   = 0
alterparam asquare = 0.5m
alterparam vdiff   = $offset_v
reset
tran 0.1n 2.75u 0 0.2n
meas tran s1 when v(strobe)=half rise=2
meas tran s2 when v(strobe)=half rise=3
meas tran s3 when v(strobe)=half rise=4
meas tran s4 when v(strobe)=half rise=5
meas tran q1 when v(q)=half rise=1
meas tran q2 when v(q)=half fall=1
meas tran q3 when v(q)=half rise=2
meas tran q4 when v(q)=half fall=2
let r12 = ((q1 - s1) + (q2 - s2) + abs((q1 - s1) - (q2 - s2))) / 2
let r34 = ((q3 - s3) + (q4 - s4) + abs((q3 - s3) - (q4 - s4))) / 2
let resolve_ns = 1e9 * (r12 + r34 + abs(r12 - r34)) / 2
set resolve_ns = "$&resolve_ns"

* ------------------------------------------------------------------------------
* Kickback and supply current
* ------------------------------------------------------------------------------
* INP 2 mV above INN, five search strobes, then power-down from 3 us
alterparam asquare = 0
alterparam vdiff   = 2m
alterparam toff    = 3u
reset
tran 0.1n 5u 0 0.2n
let kick  = 0
let index = 0
while index < 4
  let t_edge = 1.4u + index * 400n
  let t_base = t_edge - 10n
  let t_end  = t_edge + 150n
  meas tran base   find v(inp) at=$&t_base
  meas tran peak   max  v(inp) from=$&t_edge to=$&t_end
  meas tran trough min  v(inp) from=$&t_edge to=$&t_end
  let rise_dev = peak - base
  let fall_dev = base - trough
  let worst = (rise_dev + fall_dev + abs(rise_dev - fall_dev)) / 2
  let kick  = (kick + worst + abs(kick - worst)) / 2
  let index = index + 1
end
let kick_mv = 1000 * kick
meas tran i_on  avg i(vdda) from=1.4u to=2.6u
* The window opens 1 us after EN falls. Floating nodes are still discharging
* there, so the figure reads about 1 nA above the settled leakage.
meas tran i_off avg i(vdda) from=4u   to=5u
let i_on_ua  = -1e6 * i_on
let i_off_ua = -1e6 * i_off

echo "kick_mv = $&kick_mv"
echo "resolve_ns = $resolve_ns"
echo "offset_mv = $offset_mv"
echo "offset_abs_mv = $offset_abs_mv"
echo "i_on_ua = $&i_on_ua"
echo "i_off_ua = $&i_off_ua"
.endc

.end
