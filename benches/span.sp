OSSAD trim span at codes 0 and 63
* ==============================================================================
* span.sp : input-referred offset of the trim DAC's end codes
* ==============================================================================
* The op-amp follows VIN = 0.4 V in TRACK; VOUT - VIN at each code is the
* input-referred offset that the code adds, less the op-amp's own.

VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 0.4
VREF   vcal 0 0.4

XBIAS  vdda 0 vdda iopa idac ilat ossad_bias
XAMP   vdda 0 inp inn out ld1 ld2 iopa vdda ossad_opamp
XDAC   vdda 0 idac b5 b4 b3 b2 b1 b0 bn5 bn4 bn3 bn2 bn1 bn0 half halfn vdda ld1 ld2 ossad_trimdac
XSW    vin vcal inp inn out vddd 0 vddd 0 0 ossad_calsw
XLAT   vdda 0 out vcal ilat 0 0 q ossad_latch

* code and half cell as one word, levels set in the control block
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
EBN5 bn5 0 vddd b5 1
EBN4 bn4 0 vddd b4 1
EBN3 bn3 0 vddd b3 1
EBN2 bn2 0 vddd b2 1
EBN1 bn1 0 vddd b1 1
EBN0 bn0 0 vddd b0 1
VH   half 0 0
EHN  halfn 0 vddd half 1

.option reltol=1e-6
.control
set num_threads=1
op
let os_code0_mv = 1000*(v(out) - v(vin))
print os_code0_mv
set code0 = $&os_code0_mv
foreach bit VB5 VB4 VB3 VB2 VB1 VB0
  alter $bit dc = $&v(vddd)
end
op
let os_code63_mv = 1000*(v(out) - v(vin))
print os_code63_mv
set code63 = $&os_code63_mv
foreach bit VB4 VB3 VB2 VB1 VB0
  alter $bit dc = 0
end
alter VH dc = $&v(vddd)
op
let os_mid_mv = 1000*(v(out) - v(vin))
let lsb_mv = ($code0 - $code63)/63
print os_mid_mv lsb_mv
.endc
.end
