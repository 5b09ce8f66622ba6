* ==============================================================================
* ossad_opamp.spice : two-stage Miller op-amp, PMOS-lvt input pair
* ==============================================================================
* Every NMOS is an enclosed gate (square ring, drain inside) in a p+ guard ring
* at VSSA. Its W and L are those Magic extracts from the drawn ring; the
* ring's drawn inner side a and gate length L are given beside it.

.subckt ossad_opamp VDDA VSSA INP INN OUT LD1 LD2 IBIAS EN

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
* ENB drives the hold-down switch only, so a minimum inverter serves.
XMIP   ENB  EN    VDDA VDDA sky130_fd_pr__pfet_01v8     w=0.84    l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
* 2 rings, a 0.28, L 0.15
XMIN   ENB  EN    VSSA VSSA sky130_fd_pr__nfet_01v8     w=3.44    l=0.15 ad=0.157 as=1.931 pd=2.24  ps=14.48

* bias line to VDDA when off
XMPEN  IBIAS EN   VDDA VDDA sky130_fd_pr__pfet_01v8     w=1       l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* CS gate to VSSA when off; 2 rings, a 0.28, L 0.15
XMNEN  LD1  ENB   VSSA VSSA sky130_fd_pr__nfet_01v8     w=3.44    l=0.15 ad=0.157 as=1.931 pd=2.24  ps=14.48

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* 10 uA reference diode. Standard Vt, so every off path holds a standard
* device; W/L 20 because its |Vt| is near 1 V and ss_cold has 1.62 V.
XM8    IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8    w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* Tail, 5 x 10 uA, repeated units for matching to the diode. 50 uA slews
* Cc at 8.7 V/us at tt and 5.9 V/us at ss_cold, where the bias runs at about
* 0.68 of tt. A sixth unit would settle faster but raise gm1 at ss_cold until
* the trim span falls to 20.0 mV.
XM5A   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM5B   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM5C   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM5D   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM5E   TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Input pair and load
* ------------------------------------------------------------------------------
* INN is on the diode side, INP on the CS side. LD1 is the first-stage output,
* LD2 the diode node; current into LD1 lowers OUT.
* Pair W/L 50, 20 fingers of 7.5 um. At 25 uA a side it runs nearer
* moderate inversion than W/L 100 did at 20 uA, so the tail buys slew with
* little more gm, and half the gate area sits behind S3 on OUT. L = 3 holds its
* output conductance at VIN = 0.2 V. N-well at VDDA, whose body effect lifts
* the tail at VIN = 0.2 V.
XM1    LD2  INN   TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=150     l=3    ad=37.5  as=37.5  pd=160   ps=160
XM2    LD1  INP   TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=150     l=3    ad=37.5  as=37.5  pd=160   ps=160

* Load 6 rings each, a 3, L 3. Its output conductance is most of the first
* stage's, so the longer ring holds the gain. At 4.2 uA a ring LD2 stays low
* enough for the pair's Vsd at VIN = 0.2 V, and the mirror pole, which
* depends on that density alone, sits near 40 MHz at ff_hot.
XM3    LD2  LD2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=152.55  l=3    ad=54    as=64.4  pd=72    ps=447.6
XM4    LD1  LD2   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=152.55  l=3    ad=54    as=64.4  pd=72    ps=447.6

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* CS stage 32 rings, a 2.5, L 2.5, 1,694 um2 of gate, at 3.75 uA a ring.
* At VOUT = 0.2 V it is close to leaving saturation and its output
* conductance sets the DC gain, so the ring count is the least that keeps
* 69 dB at ff, 85 C, 1.62 V. Fewer rings take LD1's capacitance down but
* raise Vdsat (see the trade table in the design review).
XM6A   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=169.4   l=2.5  ad=50    as=71.94 pd=80    ps=500.8
XM6B   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=169.4   l=2.5  ad=50    as=71.94 pd=80    ps=500.8
XM6C   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=169.4   l=2.5  ad=50    as=71.94 pd=80    ps=500.8
XM6D   OUT  LD1   VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=169.4   l=2.5  ad=50    as=71.94 pd=80    ps=500.8

* Output source, 12 x 10 uA. The CS stage's gm over LD1 and OUT sets the
* second pole; 120 uA puts it above 30 MHz at ff_hot.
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
XM7K   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58
XM7L   OUT  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8     w=20      l=1    ad=5.8   as=5.8   pd=40.58 ps=40.58

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Cc 5.7 pF. Rz of about 1.5 kohm puts the zero in the left half-plane near
* 25 MHz. Above it Cc is a short and the loop gain levels out near
* gm1 Rz / 2, so Rz is kept low enough that this floor stays about 12 dB
* under unity, which is where the gain margin comes from.
XRZ    LD1  CCT   VSSA sky130_fd_pr__res_high_po w=1 l=4
XCC    CCT  OUT   sky130_fd_pr__cap_mim_m3_1 w=53.4 l=53.4

.ends ossad_opamp
