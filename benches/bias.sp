OSSAD reference start-up into its three loads
* ==============================================================================
* bias.sp : reference start-up from the EN edge and from a supply ramp
* ==============================================================================
* The reference alone, each sink into a copy of the mirror input that it feeds
* in the op-amp, the trim DAC and the latch: the diode, the other gates on its
* line as one device of their summed width, and the pull-up that EN releases.
* Two transients as in startup.sp: EN rising with the supply up, and the
* supply ramping from 0 V in 100 ns with EN tied high through its kit buffer,
* each 7 us long, with SU averaged over the last microsecond.

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------
VDDA   vdda 0 pwl(0 {vdda_frac*vdd} 0.5u {vdda_frac*vdd} 0.6u {vdd})
VENI   eni  0 pwl(0 {en_frac*vdd} 1u {en_frac*vdd} 1.0002u {vdd})
XBEN   eni  0 0 vdda vdda en sky130_fd_sc_hd__buf_2
.param vdda_frac = 1 en_frac = 0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
XBIAS  vdda 0 en opa_s dac_s lat_s ossad_bias
VMOPA  iopa opa_s 0
VMDAC  idac dac_s 0
VMLAT  ilat lat_s 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* op-amp: diode, five tail and twelve output units of 20/1
XOPD   iopa iopa vdda vdda sky130_fd_pr__pfet_01v8 w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XOPG   vdda iopa vdda vdda sky130_fd_pr__pfet_01v8 w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58 m=17
XOPU   iopa en   vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* trim DAC: 60 diode units and 72 array units of 0.42/6
XDAD   idac idac vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6   ad=0.122 as=0.122 pd=1.42  ps=1.42  m=60
XDAG   vdda idac vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=6   ad=0.122 as=0.122 pd=1.42  ps=1.42  m=72
XDAU   idac en   vdda vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* latch: diode and tail of 20/1
XLAD   ilat ilat vdda vdda sky130_fd_pr__pfet_01v8 w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XLAG   vdda ilat vdda vdda sky130_fd_pr__pfet_01v8 w=20  l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XLAU   ilat en   vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12  as=0.12  pd=1.42  ps=1.42

* Gear integration, as in startup.sp
.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdda) v(en) v(xbias.su) i(VMOPA) i(VMDAC) i(VMLAT)

* enable edge with the supply up
tran 1n 7u
let en     = v(en)
let s_iopa = i(VMOPA)
let s_idac = i(VMDAC)
let s_ilat = i(VMLAT)
meas tran su_en avg v(xbias.su) from=6u to=7u
set su_first = $&su_en
wrdata startup_en.dat en s_iopa s_idac s_ilat
meas tran iopa_end avg i(VMOPA) from=6u to=7u
meas tran idac_end avg i(VMDAC) from=6u to=7u
meas tran ilat_end avg i(VMLAT) from=6u to=7u
let iopa_ua = 1e6 * iopa_end
let idac_ua = 1e6 * idac_end
let ilat_ua = 1e6 * ilat_end
echo "iopa_ua = $&iopa_ua"
echo "idac_ua = $&idac_ua"
echo "ilat_ua = $&ilat_ua"

* supply ramp from 0 V with EN high
alterparam vdda_frac = 0
alterparam en_frac = 1
reset
tran 1n 7u uic
let vdda   = v(vdda)
let s_iopa = i(VMOPA)
let s_idac = i(VMDAC)
let s_ilat = i(VMLAT)
wrdata startup_ramp.dat vdda s_iopa s_idac s_ilat
meas tran su_ramp avg v(xbias.su) from=6u to=7u
let su_mv = 1e3 * max($su_first, su_ramp)
echo "su_mv = $&su_mv"
.endc
.end
