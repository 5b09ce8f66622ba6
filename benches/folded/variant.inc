* ==============================================================================
* variant.inc : near-supply variant, pixel levels and cells under test
* ==============================================================================

.include spice/ossad_top_folded.spice

* ------------------------------------------------------------------------------
* Pixel levels and VCAL
* ------------------------------------------------------------------------------
.param vlo  = 1.0
.param vmid = 1.2
.param vhi  = 1.4
.param vcal = 1.2

* ------------------------------------------------------------------------------
* Cells under test
* ------------------------------------------------------------------------------
.subckt ossad_dut VDDA VSSA VDDD VSSD VIN VCAL VOUT FBIN
+ BIAS_EN TRK CAL FB ZERO B5 B4 B3 B2 B1 B0 HALF STROBE CMP
XTOP   VDDA VSSA VDDD VSSD VIN VCAL VOUT FBIN
+      BIAS_EN TRK CAL FB ZERO B5 B4 B3 B2 B1 B0 HALF STROBE CMP ossad_top_folded
.ends ossad_dut

.subckt ossad_dut_opamp VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN
XAMP   VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN ossad_opamp_folded
.ends ossad_dut_opamp

* The benches drive the switch controls active high, and these switches close
* on a low gate, so each control is taken from VDDA.
.subckt ossad_dut_calsw VDDA VSSA VIN VCAL INP INN OUT TRK CAL FB ZERO
ETRK   TRKN  VSSA VDDA TRK  1
ECAL   CALN  VSSA VDDA CAL  1
EFB    FBN   VSSA VDDA FB   1
EZERO  ZERON VSSA VDDA ZERO 1
XSW    VIN VCAL INP INN OUT TRKN CALN FBN ZERON VSSA VDDA ossad_calsw_pmos
.ends ossad_dut_calsw

.subckt ossad_dut_latch VDDA VSSA INP INN IBIAS STROBE EN Q
XLAT   VDDA VSSA INP INN IBIAS STROBE EN Q ossad_latch_nmos
.ends ossad_dut_latch
