OSSAD trim reach about zero net trim
* ==============================================================================
* span.sp : input-referred trim reach each side of zero net trim
* ==============================================================================
* The buffer follows VIN at mid-range in TRACK; VOUT - VIN at each code is the
* input-referred offset. Zero net trim is code 36 with the half cell on: 36
* units on LD1 against 27 + 8 + 1 on LD2, the eight being the DAC's pedestal.
* Codes 0 and 63 are taken with the half cell off, as the search leaves them.

.include variant.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

VDDA   vdda 0 {vdd}
VDDD   vddd 0 {vdd}
VSRC   vin  0 {vmid}
VREF   vcal 0 {vcal}

XDUT   vdda 0 vddd 0 vin vcal out out
+      vddd vddd 0 vddd 0 b5 b4 b3 b2 b1 b0 half 0 cmp ossad_dut

* code and half cell as one word, levels set in the control block
VB5 b5 0 0
VB4 b4 0 0
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
VH  half 0 0

.option reltol=1e-6
.control
set num_threads=1

* code 0
op
let os_code0_mv = 1000*(v(out) - v(vin))
print os_code0_mv
set code0 = $&os_code0_mv

* code 63
foreach bit VB5 VB4 VB3 VB2 VB1 VB0
  alter $bit dc = $&v(vddd)
end
op
let os_code63_mv = 1000*(v(out) - v(vin))
print os_code63_mv
set code63 = $&os_code63_mv

* zero net trim, code 36 (100100) with the half cell
foreach bit VB4 VB3 VB1 VB0
  alter $bit dc = 0
end
alter VH dc = $&v(vddd)
op
let os_zero_mv = 1000*(v(out) - v(vin))
let lsb_mv = ($code0 - $code63)/63
print os_zero_mv lsb_mv

* reach each side of zero net trim; span is the smaller
let reach_low_mv  = $code0 - os_zero_mv
let reach_high_mv = os_zero_mv - $code63
let span_mv = reach_low_mv
if reach_high_mv < reach_low_mv
  let span_mv = reach_high_mv
end
print reach_low_mv reach_high_mv span_mv
.endc
.end
