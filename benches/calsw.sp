OSSAD signal switch on-resistance
* ==============================================================================
* calsw.sp : S1 and S3 on-resistance at one input level
* ==============================================================================

.include variant.inc

VDDA   vdda 0 {vdd}
VSRC   vin  0 {vin}
VOUT   out  0 {vin}

* VCAL sits at the same level, so that the open S2 and S4 carry no current.
VREF   vcal 0 {vin}

* S1 and S3 closed, S2 and S4 open
XSW    vdda 0 vin vcal inp inn out vdda 0 vdda 0 ossad_dut_calsw

* ------------------------------------------------------------------------------
* Test currents
* ------------------------------------------------------------------------------
* Each source pushes its current into the switch's far side.
IS1    0 inp dc 0
IS3    0 inn dc 0

.option reltol=1e-6 vntol=1e-9 abstol=1e-15
.control
set num_threads=1
let itest = 1e-6

* Drops are carried between the runs as small numbers, not as node voltages,
* so that the printed digits of a variable do not limit the resolution.

* current into INP and INN
alter IS1 dc = $&itest
alter IS3 dc = $&itest
op
let drop_s1 = v(inp) - v(vin)
let drop_s3 = v(inn) - v(out)
set up_s1 = $&drop_s1
set up_s3 = $&drop_s3

* current out of INP and INN
let isink = -itest
alter IS1 dc = $&isink
alter IS3 dc = $&isink
op
let ron_s1_ohm = ($up_s1 - (v(inp) - v(vin))) / (2 * $&itest)
let ron_s3_ohm = ($up_s3 - (v(inn) - v(out))) / (2 * $&itest)
let ron_ohm = ron_s1_ohm
if ron_s3_ohm > ron_s1_ohm
  let ron_ohm = ron_s3_ohm
end
print ron_s1_ohm ron_s3_ohm ron_ohm
.endc
.end
