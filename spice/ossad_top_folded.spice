* ==============================================================================
* ossad_top_folded.spice : OSSAD near-supply buffer, blocks and cells
* ==============================================================================
* The kit's sky130_fd_sc_hd cells are included by the deck that uses this file.

* FBIN is S3's side of the feedback path. Every deck ties it to VOUT except the
* loop bench, which breaks the loop there.
.subckt ossad_top_folded VDDA VSSA VDDD VSSD VIN VCAL VOUT FBIN
+ BIAS_EN TRK CAL FB ZERO B5 B4 B3 B2 B1 B0 HALF STROBE CMP

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
XBIAS  VDDA VSSA ENA IOPA IDAC ILAT ossad_bias
XAMP   VDDA VSSA INP INN VOUT LD1 LD2 IOPA ENA ossad_opamp_folded
XDAC   VDDA VSSA IDAC BA5 BA4 BA3 BA2 BA1 BA0 BNA5 BNA4 BNA3 BNA2 BNA1 BNA0
+      HALFA HALFNA ENA LD1 LD2 ossad_trimdac
XSW    VIN VCAL INP INN FBIN TRKN CALN FBN ZERON VSSA VDDA ossad_calsw_pmos
XLAT   VDDA VSSA VOUT VCAL ILAT STROBEA CALA Q ossad_latch_nmos

* ------------------------------------------------------------------------------
* Enable and strobe
* ------------------------------------------------------------------------------
XIEN   BIAS_EN VSSD VSSD VDDD VDDD ENA     sky130_fd_sc_hd__buf_2
XISTB  STROBE  VSSD VSSD VDDD VDDD STROBEA sky130_fd_sc_hd__buf_1
XICMP  Q       VSSD VSSD VDDD VDDD CMP     sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* The PMOS switches close on a low gate. A switch closes one buffer delay
* after its request and opens at once, so every opening switch leads every
* closing one (break before make). CALA enables the comparator, as in the
* base.
XDTRK  TRK  VSSD VSSD VDDD VDDD TRKD  sky130_fd_sc_hd__buf_1
XGTRK  TRK  TRKD  VSSD VSSD VDDD VDDD TRKN  sky130_fd_sc_hd__nand2_1
XDCAL  CAL  VSSD VSSD VDDD VDDD CALD  sky130_fd_sc_hd__buf_1
XGCAL  CAL  CALD  VSSD VSSD VDDD VDDD CALN  sky130_fd_sc_hd__nand2_1
XICAL  CALN VSSD VSSD VDDD VDDD CALA  sky130_fd_sc_hd__inv_1
XDFB   FB   VSSD VSSD VDDD VDDD FBD   sky130_fd_sc_hd__buf_1
XGFB   FB   FBD   VSSD VSSD VDDD VDDD FBN   sky130_fd_sc_hd__nand2_1
XDZER  ZERO VSSD VSSD VDDD VDDD ZEROD sky130_fd_sc_hd__buf_1
XGZER  ZERO ZEROD VSSD VSSD VDDD VDDD ZERON sky130_fd_sc_hd__nand2_1

* ------------------------------------------------------------------------------
* DAC drivers
* ------------------------------------------------------------------------------
* complement first, true value one inverter later
XNB5   B5   VSSD VSSD VDDD VDDD BNA5  sky130_fd_sc_hd__inv_1
XPB5   BNA5 VSSD VSSD VDDD VDDD BA5   sky130_fd_sc_hd__inv_1
XNB4   B4   VSSD VSSD VDDD VDDD BNA4  sky130_fd_sc_hd__inv_1
XPB4   BNA4 VSSD VSSD VDDD VDDD BA4   sky130_fd_sc_hd__inv_1
XNB3   B3   VSSD VSSD VDDD VDDD BNA3  sky130_fd_sc_hd__inv_1
XPB3   BNA3 VSSD VSSD VDDD VDDD BA3   sky130_fd_sc_hd__inv_1
XNB2   B2   VSSD VSSD VDDD VDDD BNA2  sky130_fd_sc_hd__inv_1
XPB2   BNA2 VSSD VSSD VDDD VDDD BA2   sky130_fd_sc_hd__inv_1
XNB1   B1   VSSD VSSD VDDD VDDD BNA1  sky130_fd_sc_hd__inv_1
XPB1   BNA1 VSSD VSSD VDDD VDDD BA1   sky130_fd_sc_hd__inv_1
XNB0   B0   VSSD VSSD VDDD VDDD BNA0  sky130_fd_sc_hd__inv_1
XPB0   BNA0 VSSD VSSD VDDD VDDD BA0   sky130_fd_sc_hd__inv_1
XNHF   HALF   VSSD VSSD VDDD VDDD HALFNA sky130_fd_sc_hd__inv_1
XPHF   HALFNA VSSD VSSD VDDD VDDD HALFA  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWOUT  VOUT VSSA 60f
CWINP  INP  VSSA 20f
CWINN  INN  VSSA 20f
CWLD1  LD1  VSSA 30f
CWLD2  LD2  VSSA 30f
CWIOPA IOPA VSSA 30f
CWIDAC IDAC VSSA 30f
CWILAT ILAT VSSA 30f
CWENA  ENA  VSSA 40f

.ends ossad_top_folded
