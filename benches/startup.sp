OSSAD bias start-up from the zero state
* ==============================================================================
* startup.sp : reference, DAC gate line and op-amp bias start-up
* ==============================================================================
* Two transients: EN rising with the supply up, and the supply ramping from
* 0 V in 100 ns with EN tied high through its kit buffer. Zero-volt sources
* in the bias lines read the sink currents. Each run lasts 7 us, at least
* 6 us past the EN edge or the ramp, so that a ripple which never dies shows
* against the mean of the last microsecond, over which SU, the start-up
* branch's gate, is also averaged.

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
VDDA   vdda 0 pwl(0 {vdda_frac*vdd} 0.5u {vdda_frac*vdd} 0.6u {vdd})
VENI   eni  0 pwl(0 {en_frac*vdd} 1u {en_frac*vdd} 1.0002u {vdd})
XBEN   eni  0 0 vdda vdda en sky130_fd_sc_hd__buf_2
.param vdda_frac = 1 en_frac = 0

* ------------------------------------------------------------------------------
* Reference, DAC, op-amp and latch bias
* ------------------------------------------------------------------------------
XBIAS  vdda 0 en opa_s dac_s lat_s ossad_bias
VMOPA  iopa opa_s 0
VMDAC  idac dac_s 0
VMLAT  ilat lat_s 0
XOPAMP vdda 0 vin out out ld1 ld2 iopa en ossad_dut_opamp
XDAC   vdda 0 idac vdda 0 0 0 0 0 0 vdda vdda vdda vdda vdda vdda 0 en ld1 ld2 ossad_trimdac
XLATCH vdda 0 out vcal ilat 0 en q ossad_dut_latch
VIN    vin  0 {vmid}
VCAL   vcal 0 {vcal}

* Gear integration: trapezoidal ringing showed as a +-3% alternation in the
* sink currents read through the zero-volt sources.
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdda) v(en) v(xbias.su) v(idac) i(VMOPA) i(VMDAC) i(VMLAT) v(xopamp.xamp.tail)

* enable edge with the supply up
tran 1n 7u
let en     = v(en)
let s_iopa = i(VMOPA)
let s_idac = i(VMDAC)
let s_ilat = i(VMLAT)
let s_vdacgate = v(idac)
let s_vtail = v(xopamp.xamp.tail)
meas tran su_en avg v(xbias.su) from=6u to=7u
set su_first = $&su_en
wrdata startup_en.dat en s_iopa s_idac s_ilat s_vdacgate s_vtail

* supply ramp from 0 V with EN high
alterparam vdda_frac = 0
alterparam en_frac = 1
reset
tran 1n 7u uic
let vdda   = v(vdda)
let s_iopa = i(VMOPA)
let s_idac = i(VMDAC)
let s_ilat = i(VMLAT)
let s_vdacgate = v(idac)
let s_vtail = v(xopamp.xamp.tail)
wrdata startup_ramp.dat vdda s_iopa s_idac s_ilat s_vdacgate s_vtail
meas tran su_ramp avg v(xbias.su) from=6u to=7u
let su_mv = 1e3 * max($su_first, su_ramp)
echo "su_mv = $&su_mv"
.endc
.end
