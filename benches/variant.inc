* ==============================================================================
* variant.inc : base variant, pixel levels and cells under test
* ==============================================================================
* Every deck includes variant.inc from its own folder. The decks of
* benches/folded are links to these, so one deck serves both tops.

.include spice/ossad_top.spice

* ------------------------------------------------------------------------------
* Pixel levels and VCAL
* ------------------------------------------------------------------------------
.param vlo  = 0.2
.param vmid = 0.4
.param vhi  = 0.6
.param vcal = 0.4

* ------------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------------
.subckt ossad_dut VDDA VSSA VDDD VSSD VIN VCAL VOUT FBIN
+ BIAS_EN TRK CAL FB ZERO B5 B4 B3 B2 B1 B0 HALF STROBE CMP
XTOP   VDDA VSSA VDDD VSSD VIN VCAL VOUT FBIN
+      BIAS_EN TRK CAL FB ZERO B5 B4 B3 B2 B1 B0 HALF STROBE CMP ossad_top
.ends ossad_dut

.subckt ossad_dut_opamp VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN
XAMP   VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN ossad_opamp
.ends ossad_dut_opamp

* switch controls active high
.subckt ossad_dut_calsw VDDA VSSA VIN VCAL INP INN OUT TRK CAL FB ZERO
XSW    VIN VCAL INP INN OUT TRK CAL FB ZERO VSSA ossad_calsw
.ends ossad_dut_calsw

.subckt ossad_dut_latch VDDA VSSA INP INN IBIAS STROBE EN Q
XLAT   VDDA VSSA INP INN IBIAS STROBE EN Q ossad_latch
.ends ossad_dut_latch
