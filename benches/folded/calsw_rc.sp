OSSAD near-supply variant: switch resistance from an RC step
* ==============================================================================
* calsw_rc.sp : S1's on-resistance from the time constant it makes with 10 pF
* ==============================================================================
* An independent measure of the calsw bench's DC figure: VIN steps by 10 mV
* at the level {vin}, S1 charges 10 pF on INP, and the 10-to-90% rise of
* 2.197 RC gives R. The switch's own capacitance on INP (some tens of fF)
* adds under 1% to the 10 pF. Design-review bench, run with
* signoff sim signoff/ossad_folded.toml calsw_rc --corner ss_cold --at vdd=1.98

.include variant.inc

VDDA   vdda 0 {vdd}
VSRC   vin  0 pwl(0 {vin} 10n {vin} 10.01n {vin + 0.01})
VOUT   out  0 {vin}
VREF   vcal 0 {vin}

* S1 and S3 closed, S2 and S4 open
XSW    vdda 0 vin vcal inp inn out vdda 0 vdda 0 ossad_dut_calsw
CL     inp  0 10p

* INP above its starting level, for the measures
VBASE  base 0 {vin}
EDIF   dif  0 inp base 1

.option reltol=1e-6
.control
set num_threads=1
tran 1p 150n
meas tran t10 when v(dif)=1m rise=1
meas tran t90 when v(dif)=9m rise=1
let rc_ron_ohm = (t90 - t10) / (2.1972 * 10p)
print rc_ron_ohm
.endc
.end
