* ==============================================================================
* ossad_bias.spice : beta-multiplier reference with start-up and sinks
* ==============================================================================

.subckt ossad_bias VDDA VSSA EN IOPA IDAC ILAT

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMIP   ENB  EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN   ENB  EN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* both gate lines to their rails when off
XMPEN  PB   EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNEN  NA   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
* 5 uA a branch. K = 4 sets the drop on RS.
XMP1   NA   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=10  l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58
XMP2   PB   PB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=10  l=1   ad=2.9  as=2.9  pd=20.58 ps=20.58
XMN1   NA   NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A  PB   NA   RSN  VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2B  PB   NA   RSN  VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2C  PB   NA   RSN  VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2D  PB   NA   RSN  VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
* RS sets the current as 1/(mu R^2)
XRS    RSN  VSSA VSSA sky130_fd_pr__res_high_po w=1 l=40

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* XMS1 sources 1.6 to 4.4 uA into SU, and XMS2, a copy of the core branch,
* sinks the core's current. While the core runs below XMS1's current, SU is
* high and XMS3 pulls PB to VSSA, which turns the PMOS mirror fully on. XMS3
* must not return PB to NA: at ss_cold an NMOS Vgs plus a PMOS |Vt| exceeds
* 1.62 V, and that clamp held the core near 0.2 uA. Once the core runs above
* XMS1's current, SU falls and XMS3 turns off.
XMS1   SU   ENB  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2   SU   NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4    l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3   PB   SU   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4   SU   ENB  VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Sinks
* ------------------------------------------------------------------------------
* 10 uA each, twice the core branch
XMO1A  IOPA NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B  IOPA NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2A  IDAC NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B  IDAC NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3A  ILAT NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO3B  ILAT NA   VSSA VSSA sky130_fd_pr__nfet_01v8 w=4   l=2   ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWNA   NA   VSSA 60f
CWPB   PB   VSSA 20f

.ends ossad_bias
