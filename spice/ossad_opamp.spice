* ==============================================================================
* ossad_opamp.spice : two-stage Miller op-amp, PMOS-lvt input pair
* ==============================================================================

.subckt ossad_opamp VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* ENB drives the hold-down switch only, so a minimum inverter serves.
XMIP   ENB  EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN   ENB  EN    VSSA VSSA sky130_fd_pr__nfet_01v8     w=3.2  l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98

* bias line to VDDA when off
XMPEN  IBIAS EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CS gate to VSSA when off (enclosed-gate width)
XMNEN  LD1  ENB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=3.2  l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* 10 uA reference diode. Standard Vt, so every off path holds a standard
* device; W/L 20 because its |Vt| is near 1 V and ss_cold has 1.62 V.
XM8    IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8    w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58

* tail, 4 x 10 uA, repeated units for matching to the diode
XM5A   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XM5B   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XM5C   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58
XM5D   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Input pair and load
* ------------------------------------------------------------------------------
* INN is on the diode side, INP on the CS side. LD1 is the first-stage output,
* LD2 the diode node; current into LD1 lowers OUT.
* Pair W/L 200 for gm/Id near 17 at tt and Vsd,sat near 0.1 V at ff_hot.
* L = 1.5 for first-stage gain. N-well at VDDA, whose body effect lifts the
* tail at VIN = 0.2 V and keeps the pair saturated at ff_hot.
* Load and CS stage stay lvt: a standard-Vt load raised LD1 by 0.11 V and
* put the pair into triode at 0.2 V, ff_hot.
XM1    LD2  INN   TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=300  l=1.5  ad=87   as=87   pd=600.6 ps=600.6
XM2    LD1  INP   TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=300  l=1.5  ad=87   as=87   pd=600.6 ps=600.6

* Load L = 1.5 for gain; its mirror pole sets the phase margin, so no longer
XM3    LD2  LD2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=120  l=1.5  ad=34.8 as=34.8 pd=240.6 ps=240.6
XM4    LD1  LD2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=120  l=1.5  ad=34.8 as=34.8 pd=240.6 ps=240.6

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* CS stage W/L 400 at 80 uA holds Vov near 0.08 V at the ff_hot current, so
* the gain holds at VOUT = 0.2 V. L = 2 for gain. It runs at 0.7 times the
* load's current density, a systematic offset of about 0.5 mV that the trim
* removes.
XM6A   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=160  l=2    ad=46.4 as=46.4 pd=320.6 ps=320.6
XM6B   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=160  l=2    ad=46.4 as=46.4 pd=320.6 ps=320.6
XM6C   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=160  l=2    ad=46.4 as=46.4 pd=320.6 ps=320.6
XM6D   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=160  l=2    ad=46.4 as=46.4 pd=320.6 ps=320.6
XM6E   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=160  l=2    ad=46.4 as=46.4 pd=320.6 ps=320.6

* output source, 8 x 10 uA: Cc and load slewing need about 40 uA at ss_cold
XM7    OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20   l=1    m=8  ad=5.8  as=5.8  pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Cc 4 pF. Rz of about 2.9 kohm, well above 1/gm6, puts the zero in the left
* half-plane near 20 MHz, where it offsets the load mirror's pole.
XRZ    LD1  CCT   VSSA sky130_fd_pr__res_high_po w=1 l=8
XCC    CCT  OUT   sky130_fd_pr__cap_mim_m3_1 w=40 l=50

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
CWOUT  OUT   VSSA 40f
CWLD1  LD1   VSSA 15f
CWLD2  LD2   VSSA 10f
CWTAIL TAIL  VSSA 10f
CWPB   IBIAS VSSA 30f

.ends ossad_opamp
