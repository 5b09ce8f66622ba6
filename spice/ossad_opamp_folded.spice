* ==============================================================================
* ossad_opamp_folded.spice : folded-cascode op-amp, NMOS input pair
* ==============================================================================
* Every NMOS is an enclosed gate (square ring, drain inside) in a p+ guard ring
* at VSSA. Its W and L are those Magic extracts from the drawn ring; the
* ring's drawn inner side a and gate length L are given beside it.

.subckt ossad_opamp_folded VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMIP   ENB  EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84    l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
* ring a 0.28, L 0.15
XMIN   ENB  EN    VSSA VSSA sky130_fd_pr__nfet_01v8     w=1.72    l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* PMOS gate lines to VDDA when off
XMPEN  IBIAS EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1       l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPEC  VBP  EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=1       l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* NMOS gate lines to VSSA when off; rings a 0.28, L 0.15
XMNEN  X1   ENB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=1.72    l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
XMNET  NB   ENB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=1.72    l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24
XMNEC  VBN  ENB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=1.72    l=0.15 ad=0.078 as=0.966 pd=1.12  ps=7.24

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* 10 uA diode, the base op-amp's unit. The folding and output sources copy it.
XM8    IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8    w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* tail gate line
XM9    NB   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
* ring a 4, L 2
XM10   NB   NB    VSSA VSSA sky130_fd_pr__nfet_01v8     w=25.85   l=2    ad=16    as=9.573 pd=16    ps=66.6

* PMOS cascode gate. The lvt diode's Vsg exceeds the lvt cascodes' by 0.30 V
* (ss_cold) to 0.56 V (ff_hot), which is the folding sources' Vsd. A
* standard-threshold cascode would put VBP near 0.2 V at ss_cold, at the edge
* of its sink. Sink ring a 0.28, L 2, about 3.7 uA.
XMBP1  VBP  NB    VSSA VSSA sky130_fd_pr__nfet_01v8     w=9.185   l=2    ad=0.078 as=5.258 pd=1.12  ps=36.84
XMBP2  VBP  VBP   VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1       l=4    ad=0.29  as=0.29  pd=2.58  ps=2.58

* NMOS cascode gate, about 5.4 uA. The drop on RBN sets LD1 and LD2 from
* 0.23 V (ss_cold) to 0.41 V (ff_hot), tracking the reference current, which
* keeps the mirror about 0.1 V over its Vdsat at every corner.
XMBN1  VBN  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=10      l=1    ad=2.9   as=2.9   pd=20.58 ps=20.58
* ring a 0.28, L 4
XMBN2  VBN  VBN   RBN  VSSA sky130_fd_pr__nfet_01v8     w=17.185  l=4    ad=0.078 as=9.898 pd=1.12  ps=68.84
XRBN   RBN  VSSA  VSSA sky130_fd_pr__res_high_po w=0.69 l=150

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
* 4 x 10 uA, rings a 4, L 2. W/L 52 holds Vdsat near 60 mV at ss_cold,
* where VIN = 1.0 V leaves the tail about 0.26 V.
XM5A   TAIL NB    VSSA VSSA sky130_fd_pr__nfet_01v8     w=25.85   l=2    ad=16    as=9.573 pd=16    ps=66.6
XM5B   TAIL NB    VSSA VSSA sky130_fd_pr__nfet_01v8     w=25.85   l=2    ad=16    as=9.573 pd=16    ps=66.6
XM5C   TAIL NB    VSSA VSSA sky130_fd_pr__nfet_01v8     w=25.85   l=2    ad=16    as=9.573 pd=16    ps=66.6
XM5D   TAIL NB    VSSA VSSA sky130_fd_pr__nfet_01v8     w=25.85   l=2    ad=16    as=9.573 pd=16    ps=66.6

* INP drives the folding node on the output side, so OUT follows INP.
* 2 rings a side, a 1, L 2.5. W/L 11.5 a side gives gm/Id of 20 at ss_cold,
* which holds the DAC's reach near 24 mV there. Magic's W for this ring is
* 56% over the field solution, so silicon would sit at lower gm/Id and a
* wider reach.
XM1A   F2   INN   TAIL VSSA sky130_fd_pr__nfet_01v8     w=14.425  l=2.5  ad=1     as=7.253 pd=4     ps=50.6
XM1B   F2   INN   TAIL VSSA sky130_fd_pr__nfet_01v8     w=14.425  l=2.5  ad=1     as=7.253 pd=4     ps=50.6
XM2A   F1   INP   TAIL VSSA sky130_fd_pr__nfet_01v8     w=14.425  l=2.5  ad=1     as=7.253 pd=4     ps=50.6
XM2B   F1   INP   TAIL VSSA sky130_fd_pr__nfet_01v8     w=14.425  l=2.5  ad=1     as=7.253 pd=4     ps=50.6

* ------------------------------------------------------------------------------
* Folding sources and cascodes
* ------------------------------------------------------------------------------
* 6 x 10 uA a side, 1.5 times the tail. The rising 0.4 V step charges the tail
* node through the INP side, so that side briefly carries more than the tail.
* At 1.25 times the tail the output-side cascode cut off for about 14 ns at
* ss_cold; at 1.5 times it keeps about 2 uA.
XM3A   F1   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM3B   F1   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM3C   F1   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM3D   F1   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM3E   F1   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM3F   F1   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM4A   F2   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM4B   F2   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM4C   F2   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM4D   F2   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM4E   F2   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM4F   F2   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

XM11   X1   VBP   F1   VDDA sky130_fd_pr__pfet_01v8_lvt w=10      l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58
XM12   X2   VBP   F2   VDDA sky130_fd_pr__pfet_01v8_lvt w=10      l=0.5  ad=2.9   as=2.9   pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* Cascode mirror
* ------------------------------------------------------------------------------
* LD1 and LD2 are the cascodes' sources, where the DAC injects; current into
* LD1 lowers OUT. Cascodes 2 rings each, a 1, L 1.
XM13A  X1   VBN   LD1  VSSA sky130_fd_pr__nfet_01v8     w=8.425   l=1    ad=1     as=3.773 pd=4     ps=26.6
XM13B  X1   VBN   LD1  VSSA sky130_fd_pr__nfet_01v8     w=8.425   l=1    ad=1     as=3.773 pd=4     ps=26.6
XM14A  X2   VBN   LD2  VSSA sky130_fd_pr__nfet_01v8     w=8.425   l=1    ad=1     as=3.773 pd=4     ps=26.6
XM14B  X2   VBN   LD2  VSSA sky130_fd_pr__nfet_01v8     w=8.425   l=1    ad=1     as=3.773 pd=4     ps=26.6

* mirror, one ring each, a 2, L 2
XM15   LD2  X2    VSSA VSSA sky130_fd_pr__nfet_01v8     w=16.925  l=2    ad=4     as=7.253 pd=8     ps=50.6
XM16   LD1  X2    VSSA VSSA sky130_fd_pr__nfet_01v8     w=16.925  l=2    ad=4     as=7.253 pd=8     ps=50.6

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* 4 rings, a 1.5, L 1.5, about 26 uA a ring. OUT stays at 1.0 V or more, so
* the stage has no Vdsat limit at the bottom and short rings keep X1 light.
XM6A   OUT  X1    VSSA VSSA sky130_fd_pr__nfet_01v8     w=12.675  l=1.5  ad=2.25  as=5.513 pd=6     ps=38.6
XM6B   OUT  X1    VSSA VSSA sky130_fd_pr__nfet_01v8     w=12.675  l=1.5  ad=2.25  as=5.513 pd=6     ps=38.6
XM6C   OUT  X1    VSSA VSSA sky130_fd_pr__nfet_01v8     w=12.675  l=1.5  ad=2.25  as=5.513 pd=6     ps=38.6
XM6D   OUT  X1    VSSA VSSA sky130_fd_pr__nfet_01v8     w=12.675  l=1.5  ad=2.25  as=5.513 pd=6     ps=38.6

* output source, 10 x 10 uA. At 1.4 V out and 1.62 V it keeps 0.13 V over
* Vdsat at ss_cold and 0.07 V at ff, 85 C.
XM7A   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7B   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7C   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7D   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7E   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7F   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7G   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7H   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7I   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7J   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Miller Cc of about 3 pF with Rz of 3 squares. Cc into LD1 (indirect) was
* tried first: the loop gain levelled out near -5 dB above crossover, at gm1
* over the cascode's gm, and left 10.5 dB of gain margin at tt. With Rz the
* floor sits near gm1 Rz, about 20 dB under unity.
XRZ    X1   CCT   VSSA sky130_fd_pr__res_high_po w=1 l=3
XCC    CCT  OUT   sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends ossad_opamp_folded
